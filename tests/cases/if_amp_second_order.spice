* if_amp stand-in for the cm_step bench, its output common mode following vcm through a unity-gain Sallen-Key low-pass with values step_* from the test

.subckt if_amp bb_p bb_n out_p out_n vcm ibias vdd vss

* Equal resistors, so the damping is sqrt(step_c2 / step_c1)
r1 vcm n1 {step_r}
r2 n1 n2 {step_r}
c1 n1 cm {step_c1}
c2 n2 vss {step_c2}
ecm cm vss n2 vss 1

ep out_p vss cm vss 1
en out_n vss cm vss 1
esp src_p vss bb_p vss 1
esn src_n vss bb_n vss 1
rbias ibias vss 10k
.ends
