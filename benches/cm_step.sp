* cm_step: output common mode of the series-feedback amplifier after a 50 mV step on vcm

* vcm steps up by 50 mV in 1 ns at 100 ns. The overshoot is the peak of the
* output common mode past its level at the end, over the step; the settling
* time is the last time it leaves a 2 % band about that level.
*
* On the schematics one tt run takes about 1 CPU-s, of which the transient
* takes 0.4 CPU-s per simulated us.
xamp bb_p bb_n out_p out_n vcm ibias vdd 0 if_amp

vsup vdd 0 {vdd}
vref vcm 0 pwl(0 {vcm_level} 100n {vcm_level} 101n {vcm_level + 0.05})
ib vdd ibias 20u

* Capacitor nodes and output load
vbp bias_p 0 0.25
vbn bias_n 0 0.25
rbp bias_p bb_p 110
rbn bias_n bb_n 110
xcbp bb_p 0 bb_cap
xcbn bb_n 0 bb_cap
clp out_p 0 1p
cln out_n 0 1p

* The sizer's prediction at this run's corner, told apart by its supply
.param pick_ss = {vdd < 1.7}
.param pick_ff = {vdd > 1.9}
.csparam overshoot_predicted = {pick_ss ? overshoot_pct_predicted_ss_hot : pick_ff ? overshoot_pct_predicted_ff_cold : overshoot_pct_predicted_tt}

.save v(out_p) v(out_n) v(vcm)
.tran 0.2n 600n 0 0.2n

.control
run
let cm = (v(out_p) + v(out_n)) / 2
meas tran before find cm at=99n
meas tran peak max cm from=100n to=600n

* The level at the end is the run's last point; a run that stopped short
* prints no figure, and the row fails as not measured
let last = length(time) - 1
let end_ns = 1e9 * time[last]
echo "end_ns = $&end_ns"
if end_ns < 599.9
  echo "cm_step: the transient stopped at $&end_ns ns"
else
  let after = cm[last]
  let step = after - before
  let overshoot = 100 * (peak - after) / step
  let overshoot_pct = max(overshoot, 0)
  let band = 0.02 * step
  let outside = abs(cm - after) - band
  meas tran settle when outside=0 fall=last from=100n to=600n
  let settle_ns = 1e9 * settle - 100
  let step_mv = 1000 * step
  echo "step_mv = $&step_mv"
  echo "overshoot_pct = $&overshoot_pct"
  echo "overshoot_predicted_pct = $&overshoot_predicted"
  echo "settle_ns = $&settle_ns"
end
.endc
.end
