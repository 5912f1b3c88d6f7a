* startup: the slice from outputs at VDD, the LO stopped for 1 us

* Supply, bias and vcm are up from the start; the LO is stopped, all four
* phases low, until 1 us, when lo_0 rises and the phases run at 200 MHz. The
* outputs start at VDD and the baseband capacitor nodes at 0 V, where junction
* leakage leaves them after a long stop. The read is at 1.3 us: the largest
* deviation of the I and Q output common modes from vcm.
*
* On the schematics one tt run takes about 4 CPU-s, of which the transient
* takes 1.2 CPU-s per simulated us.
xdut rf_p rf_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vcm ibias_i ibias_q vdd 0 iq_slice

vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ibi vdd ibias_i 20u
ibq vdd ibias_q 20u

* Source: 50 ohm each side to the 0.25 V common mode, no signal
vsp src_p 0 0.25
vsn src_n 0 0.25
rsp src_p rf_p 50
rsn src_n rf_n 50

* LO phases as in the mixer bench, from 1 us: each phase keeps to its own
* quarter period with 50 ps edges, so two phases never conduct together
.param flo=200e6
.param tlo={1/flo}
.param tedge=50p
.param tflat={tlo/4 - 2*tedge}
.param tstart=1u
vlo0 lo_0 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tflat} {tlo})
vlo90 lo_90 0 pulse(0 {vdd} {tstart + tlo/4} {tedge} {tedge} {tflat} {tlo})
vlo180 lo_180 0 pulse(0 {vdd} {tstart + tlo/2} {tedge} {tedge} {tflat} {tlo})
vlo270 lo_270 0 pulse(0 {vdd} {tstart + 3*tlo/4} {tedge} {tedge} {tflat} {tlo})

* Output load
clip i_p 0 1p
clin i_n 0 1p
clqp q_p 0 1p
clqn q_n 0 1p

* The sizer's prediction at this run's corner, told apart by its supply
.param pick_ss = {vdd < 1.7}
.param pick_ff = {vdd > 1.9}
.csparam out_cm_error_predicted = {pick_ss ? out_cm_error_mv_predicted_ss_hot : pick_ff ? out_cm_error_mv_predicted_ff_cold : out_cm_error_mv_predicted_tt}

* Print and largest step; 20 ps stops ngspice at an LO edge with a timestep
* too small, so the reference run takes 25 ps
.param tmax=1n

* Held during the operating point, then let go at t = 0
.ic v(i_p)={vdd} v(i_n)={vdd} v(q_p)={vdd} v(q_n)={vdd}
.ic v(xdut.bb_0)=0 v(xdut.bb_90)=0 v(xdut.bb_180)=0 v(xdut.bb_270)=0
.save v(i_p) v(i_n) v(q_p) v(q_n) v(vcm)
.tran {tmax} 1.3u 0 {tmax}

.control
run
let cm_i = 1000 * ((v(i_p) + v(i_n)) / 2 - v(vcm))
let cm_q = 1000 * ((v(q_p) + v(q_n)) / 2 - v(vcm))
meas tran held_i find cm_i at=0.99u
meas tran held_q find cm_q at=0.99u
* The run ends at 1.3 us, so its last point is the read; a run that stopped
* short prints no figure, and the row fails as not measured
let last = length(time) - 1
let read_at_us = 1e6 * time[last]
echo "read_at_us = $&read_at_us"
if read_at_us < 1.2999
  echo "startup: the transient stopped at $&read_at_us us, before the read"
else
  let end_i = cm_i[last]
  let end_q = cm_q[last]
  let worst = max(abs(end_i), abs(end_q))
  echo "held_i_cm_mv = $&held_i"
  echo "held_q_cm_mv = $&held_q"
  echo "i_cm_error_mv = $&end_i"
  echo "q_cm_error_mv = $&end_q"
  echo "out_cm_error_mv = $&worst"
  echo "out_cm_error_predicted_mv = $&out_cm_error_predicted"

  * The same over the last LO period, which takes out the LO ripple
  meas tran mean_i avg cm_i from=1.295u to=1.3u
  meas tran mean_q avg cm_q from=1.295u to=1.3u
  let worst_mean = max(abs(mean_i), abs(mean_q))
  echo "out_cm_mean_error_mv = $&worst_mean"
end
.endc
.end
