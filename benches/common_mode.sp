* common_mode: output common-mode error of the series-feedback amplifier

* Operating points at zero and at plus and minus 0.8 V differential output,
* each the largest deviation of the output common mode from vcm. The capacitor
* nodes see the mixer's equivalent source, 110 ohm to 0.25 V, moved apart to
* drive the outputs; the capacitors carry no current at DC and are left out.
xamp bb_p bb_n out_p out_n vcm ibias vdd 0 if_amp

vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ib vdd ibias 20u

vbp bias_p 0 0.25
vbn bias_n 0 0.25
rbp bias_p bb_p 110
rbn bias_n bb_n 110

* The sizer's prediction at this run's corner, told apart by its supply
.param pick_ss = {vdd < 1.7}
.param pick_ff = {vdd > 1.9}
.csparam cm_error_predicted = {pick_ss ? cm_error_mv_predicted_ss_hot : pick_ff ? cm_error_mv_predicted_ff_cold : cm_error_mv_predicted_tt}
.csparam input_cm_predicted = {pick_ss ? input_cm_v_predicted_ss_hot : pick_ff ? input_cm_v_predicted_ff_cold : input_cm_v_predicted_tt}
.csparam target = 0.8
.csparam first_step = 0.16

.control
* Zero input: the offset of this sample and the common mode
op
let cm_zero = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm))
let out_zero = v(out_p) - v(out_n)
let input_cm = (v(xamp.src_p) + v(xamp.src_n)) / 2
echo "cm_zero_mv = $&cm_zero"
let offset = 1000 * out_zero
echo "offset_mv = $&offset"
echo "input_cm_v = $&input_cm"
echo "input_cm_predicted_v = $&input_cm_predicted"
set out_zero = "$&out_zero"
set cm_zero = "$&cm_zero"

* Find the input of each swing by two secant steps from a first try on its
* own side of zero input; each op starts a new plot, so figures pass between
* them as variables
foreach side 1 -1
  let x1 = $side * first_step
  set x1 = "$&x1"
  alter vbp dc = 0.25 + $x1 / 2
  alter vbn dc = 0.25 - $x1 / 2
  op
  let y1 = v(out_p) - v(out_n)
  let x2 = $x1 + ($side * target - y1) * $x1 / (y1 - $out_zero)
  set y1 = "$&y1"
  set x2 = "$&x2"
  alter vbp dc = 0.25 + $x2 / 2
  alter vbn dc = 0.25 - $x2 / 2
  op
  let y2 = v(out_p) - v(out_n)
  let x3 = $x2 + ($side * target - y2) * ($x2 - $x1) / (y2 - $y1)
  set input_{$side} = "$&x3"
end

* Solve each swing
alter vbp dc = 0.25 + $input_1 / 2
alter vbn dc = 0.25 - $input_1 / 2
op
let cm_plus = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm))
let out_plus = v(out_p) - v(out_n)
echo "out_plus_v = $&out_plus"
echo "cm_plus_mv = $&cm_plus"
set cm_plus = "$&cm_plus"

alter vbp dc = 0.25 + $input_-1 / 2
alter vbn dc = 0.25 - $input_-1 / 2
op
let cm_minus = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm))
let out_minus = v(out_p) - v(out_n)
echo "out_minus_v = $&out_minus"
echo "cm_minus_mv = $&cm_minus"

* The largest deviation over the three points
let worst = max(abs($cm_zero), max(abs($cm_plus), abs(cm_minus)))
echo "cm_error_mv = $&worst"
echo "cm_error_predicted_mv = $&cm_error_predicted"
.endc
.end
