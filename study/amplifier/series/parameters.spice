* Bench parameters of the study's own cells

.param vcm_level=0.92
.param bb_capacitance=33p

* Mixer pole of algorn kernel --rs 50 --duty 0.25 --c 33p with the extracted
* switch's Ron of 8.59, 13.52 and 5.08 ohm
.param fkernel_tt=41.2e6
.param fkernel_ss_hot=38.0e6
.param fkernel_ff_cold=43.84e6
