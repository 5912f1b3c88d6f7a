* start_from_vdd: series-feedback candidate from outputs at VDD, LO stopped for 1 us

* The capacitor nodes see only their capacitors until the LO starts at 1 us,
* when a switch in the bench connects the mixer's equivalent source. They
* start at 0 V, as junction leakage leaves them after a long stop.
xota bb_p bb_n src_p src_n out_p out_n cmc ibias ibias_cm vdd 0 if_ota
xfb src_p src_n out_p out_n 0 if_feedback
xcm out_p out_n vcm cmc ibias_cm vdd 0 if_cmfb

vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ib vdd ibias 20u

vbp bias_p 0 0.25
vbn bias_n 0 0.25
slop bias_p lo_p lo 0 lo_switch
slon bias_n lo_n lo 0 lo_switch
vlo lo 0 pwl(0 0 1u 0 1.001u 1)
rbp lo_p bb_p 110
rbn lo_n bb_n 110
cbp bb_p 0 {bb_capacitance}
cbn bb_n 0 {bb_capacitance}
clp out_p 0 1p
cln out_n 0 1p
.model lo_switch sw vt=0.5 vh=0.1 ron=1m roff=1t

.ic v(out_p)={vdd} v(out_n)={vdd} v(bb_p)=0 v(bb_n)=0
.save all @m.xota.xtp.msky130_fd_pr__pfet_01v8[id]
.tran 1n 3u 0 1n uic

.control
run
let cm = (v(out_p) + v(out_n)) / 2 - v(vcm)
let input_cm = (v(src_p) + v(src_n)) / 2
let tail = 1e6 * @m.xota.xtp.msky130_fd_pr__pfet_01v8[id]
meas tran held_cm find input_cm at=0.99u
meas tran held_tail find tail at=0.99u
meas tran held_out_cm find cm at=0.99u
meas tran final_cm find cm at=3u
let outside = abs(cm) - 30m
meas tran settled when outside=0 fall=last
let out_cm_error_mv = 1000 * abs(final_cm)
let held_out_cm_mv = 1000 * held_out_cm
echo "input_cm_v = $&held_cm"
echo "tail_ua = $&held_tail"
echo "held_out_cm_mv = $&held_out_cm_mv"
let settle_ns = 1e9 * settled
echo "settle_ns = $&settle_ns"
echo "out_cm_error_mv = $&out_cm_error_mv"
.endc
.end
