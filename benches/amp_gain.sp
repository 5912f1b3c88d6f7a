* amp_gain: closed-loop differential gain of the series-feedback amplifier at 1 MHz

* The gain is read from the capacitor nodes (bb_p, bb_n) to the outputs
* (out_p, out_n), with 1 pF on each output and no mixer loss, which is how
* the sizer defines amp_gain_db. The ratio is taken to the node voltages
* themselves, so the source and the capacitors ahead of them drop out.
*
* On the schematics one tt run takes 0.42 to 0.81 CPU-s, 0.65 CPU-s on
* average over ten runs on an idle machine.
xamp bb_p bb_n out_p out_n vcm ibias vdd 0 if_amp

vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ib vdd ibias 20u

* Capacitor nodes, driven in antiphase through the mixer's equivalent source
vbp bias_p 0 dc 0.25 ac 0.5
vbn bias_n 0 dc 0.25 ac 0.5 180
rbp bias_p bb_p 110
rbn bias_n bb_n 110
xcbp bb_p 0 bb_cap
xcbn bb_n 0 bb_cap
clp out_p 0 1p
cln out_n 0 1p

* The sizer's prediction at this run's corner, told apart by its supply
.param pick_ss = {vdd < 1.7}
.param pick_ff = {vdd > 1.9}
.csparam gain_predicted = {pick_ss ? amp_gain_db_predicted_ss_hot : pick_ff ? amp_gain_db_predicted_ff_cold : amp_gain_db_predicted_tt}

.control
op
let input_cm = (v(bb_p) + v(bb_n)) / 2
let output_cm = (v(out_p) + v(out_n)) / 2
let source_cm = (v(xamp.src_p) + v(xamp.src_n)) / 2
echo "bb_cm_v = $&input_cm"
echo "input_cm_v = $&source_cm"
echo "out_cm_v = $&output_cm"

* Gain and phase at 1 MHz, from the nodes to the outputs
ac lin 1 1e6 1e6
let gain = (v(out_p) - v(out_n)) / (v(bb_p) - v(bb_n))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
let error_db = abs(gain_db - gain_predicted)
echo "amp_gain_db = $&gain_db"
echo "amp_gain_predicted_db = $&gain_predicted"
echo "gain_error_db = $&error_db"
echo "amp_phase_deg = $&phase_deg"
.endc
.end
