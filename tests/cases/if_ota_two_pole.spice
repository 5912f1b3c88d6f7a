* if_ota stand-in for the loop_gain bench, two transconductance stages into RC loads with values ota_* from the test

.subckt if_ota in_p in_n src_p src_n out_p out_n cmc ibias ibias_cm vdd vss

* First stage, cmc pulling both sides down
bap vss a_p i = ota_gm1 * ((v(in_p) - v(src_p)) - (v(in_n) - v(src_n))) / 2
+ + ota_gm_cm * ((v(in_p) - v(src_p)) + (v(in_n) - v(src_n))) / 2 - ota_gm_cmc * v(cmc)
ban vss a_n i = -ota_gm1 * ((v(in_p) - v(src_p)) - (v(in_n) - v(src_n))) / 2
+ + ota_gm_cm * ((v(in_p) - v(src_p)) + (v(in_n) - v(src_n))) / 2 - ota_gm_cmc * v(cmc)
r1p a_p vss {ota_r1}
r1n a_n vss {ota_r1}
c1p a_p vss {ota_c1}
c1n a_n vss {ota_c1}

* Second stage
bop vss out_p i = ota_gm2 * v(a_p)
bon vss out_n i = ota_gm2 * v(a_n)
r2p out_p vss {ota_r2}
r2n out_n vss {ota_r2}
c2p out_p vss {ota_c2}
c2n out_n vss {ota_c2}

* Input pair sources, each fed 10 uA by its tail, and the pair's own
* conductance, which inputs at vdd cut off as they do in the bench's replica
itp vdd src_p 10u
itn vdd src_n 10u
brsp src_p vss i = v(in_p) < v(vdd) - 0.5 ? v(src_p) / ota_rs : 0
brsn src_n vss i = v(in_n) < v(vdd) - 0.5 ? v(src_n) / ota_rs : 0

* Bias, and a resistor on ibias_cm, which the bench's replica reads
rbias ibias vss 10k
rbias_cm ibias_cm vss 10k
.ends
