* if_feedback, written by algorn emit from tests/cases/sizing.toml

.subckt if_feedback src_p src_n out_p out_n vss
xrfp1 out_p rfp1 vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=1 m=1
xrfp2 rfp1 src_p vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=1 m=1
xrfn1 out_n rfn1 vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=1 m=1
xrfn2 rfn1 src_n vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=1 m=1
xrg src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=1 m=1
.ends
