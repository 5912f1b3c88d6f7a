* if_amp stand-in for the amp_gain bench, a differential gain closed_gain behind one RC pole, with values closed_* from the test

.subckt if_amp bb_p bb_n out_p out_n vcm ibias vdd vss
ein gain vss bb_p bb_n {closed_gain}
r1 gain pole {closed_r}
c1 pole vss {closed_c}

* Each output takes half the difference about vcm
ep out_p vcm pole vss 0.5
en out_n vcm pole vss -0.5
rbias ibias vss 10k

* Pair sources, unequal so the bench must take their mean
vsp src_p vss 1.2
vsn src_n vss 1.3
.ends
