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

* Input pair sources
rsp src_p vss {ota_rs}
rsn src_n vss {ota_rs}

* Bias and a 10 uA tail device for the bench's tail read
rbias ibias vss 10k
xtp tail tail vdd vdd sky130_fd_pr__pfet_01v8
itail tail vss 10u
.ends

* The kit is not loaded with this fixture, so the tail device is a level-1
* stand-in under the kit's name
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b tail_pmos w=10u l=1u
.ends
.model tail_pmos pmos level=1 vto=-0.5 kp=100u
