* switch: on-resistance of each iq_mixer switch

* Four copies of the mixer, one for each LO phase held high. In copy k the
* switches rf_p to bb_k and rf_n to bb_(k+180) conduct, and each is measured
* pin to pin from the 1 mV between its bb source and its rf source.
.param vrf=0.25
.param vtest=1m

.subckt phase_fixture params: lo0=0 lo90=0 lo180=0 lo270=0
xdut rf_p rf_n lo_0 lo_90 lo_180 lo_270 bb_0 bb_90 bb_180 bb_270 0 iq_mixer
vrfp rf_p 0 {vrf}
vrfn rf_n 0 {vrf}
vlo0 lo_0 0 {lo0}
vlo90 lo_90 0 {lo90}
vlo180 lo_180 0 {lo180}
vlo270 lo_270 0 {lo270}
vbb0 bb_0 0 {vrf+vtest}
vbb90 bb_90 0 {vrf+vtest}
vbb180 bb_180 0 {vrf+vtest}
vbb270 bb_270 0 {vrf+vtest}
.ends

* The sizer's prediction at this run's corner, told apart by its supply;
* algorn emit writes ron_predicted_CORNER into the include that sign-off
* reads
.param ron_predicted = {vdd < 1.7 ? ron_predicted_ss_hot : vdd > 1.9 ? ron_predicted_ff_cold : ron_predicted_tt}
vpredicted predicted 0 {ron_predicted}

x0 phase_fixture lo0={vdd} lo90=0 lo180=0 lo270=0
x90 phase_fixture lo0=0 lo90={vdd} lo180=0 lo270=0
x180 phase_fixture lo0=0 lo90=0 lo180={vdd} lo270=0
x270 phase_fixture lo0=0 lo90=0 lo180=0 lo270={vdd}

.control
op

* Name each switch by its rf input and LO phase
let ron_p0 = 1m / abs(i(v.x0.vbb0))
let ron_n0 = 1m / abs(i(v.x0.vbb180))
let ron_p90 = 1m / abs(i(v.x90.vbb90))
let ron_n90 = 1m / abs(i(v.x90.vbb270))
let ron_p180 = 1m / abs(i(v.x180.vbb180))
let ron_n180 = 1m / abs(i(v.x180.vbb0))
let ron_p270 = 1m / abs(i(v.x270.vbb270))
let ron_n270 = 1m / abs(i(v.x270.vbb90))
compose rons values ron_p0 ron_n0 ron_p90 ron_n90 ron_p180 ron_n180 ron_p270 ron_n270

* Reduce to the largest and the spread
let ron_max = vecmax(rons)
let ron_min = vecmin(rons)
let spread = 100 * (ron_max - ron_min) / mean(rons)
echo "ron_ohm = $&ron_max"
echo "ron_spread_pct = $&spread"
echo "ron_least_ohm = $&ron_min"

* Compare the largest with the prediction; the row bounds its size
let predicted = v(predicted)
let error = 100 * (ron_max - predicted) / predicted
let error_size = abs(error)
echo "ron_predicted_ohm = $&predicted"
echo "ron_sizing_signed_pct = $&error"
echo "ron_sizing_error_pct = $&error_size"
echo "ron_p0_ohm = $&ron_p0"
echo "ron_n0_ohm = $&ron_n0"
echo "ron_p90_ohm = $&ron_p90"
echo "ron_n90_ohm = $&ron_n90"
echo "ron_p180_ohm = $&ron_p180"
echo "ron_n180_ohm = $&ron_n180"
echo "ron_p270_ohm = $&ron_p270"
echo "ron_n270_ohm = $&ron_n270"
.endc
.end
