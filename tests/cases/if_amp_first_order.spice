* if_amp stand-in for the cm_step bench, its output common mode following vcm through one RC pole with values step_* from the test

.subckt if_amp bb_p bb_n out_p out_n vcm ibias vdd vss
r1 vcm n1 {step_r}
c1 n1 vss {step_c1}
ecm cm vss n1 vss 1

ep out_p vss cm vss 1
en out_n vss cm vss 1
esp src_p vss bb_p vss 1
esn src_n vss bb_n vss 1
rbias ibias vss 10k
.ends
