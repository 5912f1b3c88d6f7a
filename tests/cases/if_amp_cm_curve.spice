* if_amp stand-in for the common_mode bench, its output common mode a known curve of the differential output with values amp_* from the test

.subckt if_amp bb_p bb_n out_p out_n vcm ibias vdd vss

* Differential output with offset, an uneven square term and cubic compression
bin input vss v = v(bb_p) - v(bb_n)
bdiff diff vss v = amp_offset + amp_gain * v(input) + amp_square * v(input) * v(input) - amp_cube * v(input) * v(input) * v(input)

* Common mode of vcm + a + b vd + c vd^2
bcm cm vss v = v(vcm) + amp_cm_a + amp_cm_b * v(diff) + amp_cm_c * v(diff) * v(diff)
bp out_p vss v = v(cm) + v(diff) / 2
bn out_n vss v = v(cm) - v(diff) / 2

* Input pair sources follow the inputs
esp src_p vss bb_p vss 1
esn src_n vss bb_n vss 1
rbias ibias vss 10k
.ends
