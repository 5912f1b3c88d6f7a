* bb_cap, written by algorn emit from tests/cases/sizing.toml

.subckt bb_cap top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=16 m=16
.ends
