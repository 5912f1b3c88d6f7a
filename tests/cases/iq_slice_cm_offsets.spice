* iq_slice stand-in for the startup bench, its I and Q output common modes settling to vcm plus slice_i_offset and slice_q_offset from the test

.subckt iq_slice rf_p rf_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vcm ibias_i ibias_q vdd vss

* Each output settles through 10 kohm into the bench's 1 pF load
bi target_i vss v = v(vcm) + slice_i_offset
bq target_q vss v = v(vcm) + slice_q_offset
rip target_i i_p 10k
rin target_i i_n 10k
rqp target_q q_p 10k
rqn target_q q_n 10k

* Capacitor nodes and bias inputs
r0 bb_0 vss 10k
r90 bb_90 vss 10k
r180 bb_180 vss 10k
r270 bb_270 vss 10k
rbias_i ibias_i vss 10k
rbias_q ibias_q vss 10k
.ends
