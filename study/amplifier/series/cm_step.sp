* cm_step: output common mode after a 50 mV step on vcm, series-feedback candidate

xota bb_p bb_n src_p src_n out_p out_n cmc ibias ibias_cm vdd 0 if_ota
xfb src_p src_n out_p out_n 0 if_feedback
xcm out_p out_n vcm cmc ibias_cm vdd 0 if_cmfb

vsup vdd 0 {vdd}
vref vcm 0 pwl(0 {vcm_level} 1u {vcm_level} 1.001u {vcm_level + 0.05})
ib vdd ibias 20u

vbp bias_p 0 0.25
vbn bias_n 0 0.25
rbp bias_p bb_p 110
rbn bias_n bb_n 110
cbp bb_p 0 {bb_capacitance}
cbn bb_n 0 {bb_capacitance}
clp out_p 0 1p
cln out_n 0 1p

.tran 0.2n 2u 0 0.2n

.control
run
let cm = (v(out_p) + v(out_n)) / 2
meas tran before find cm at=0.99u
meas tran after find cm at=2u
meas tran peak max cm from=1u to=2u
let step = after - before
let overshoot = 100 * (peak - after) / step
let overshoot_pct = max(overshoot, 0)
let band = 0.02 * step
let error = abs(cm - after) - band
meas tran settle when error=0 fall=last from=1u to=2u
let settle_ns = 1e9 * (settle - 1u)
let step_mv = 1000 * step
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
.endc
.end
