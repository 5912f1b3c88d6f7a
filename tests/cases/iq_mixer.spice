* iq_mixer, written by algorn emit from tests/cases/sizing.toml

.subckt iq_mixer rf_p rf_n lo_0 lo_90 lo_180 lo_270 bb_0 bb_90 bb_180 bb_270 vss
xp0 bb_0 lo_0 rf_p vss sky130_fd_pr__nfet_01v8 w=11.08 l=0.15 mult=12 m=12
xp90 bb_90 lo_90 rf_p vss sky130_fd_pr__nfet_01v8 w=11.08 l=0.15 mult=12 m=12
xp180 bb_180 lo_180 rf_p vss sky130_fd_pr__nfet_01v8 w=11.08 l=0.15 mult=12 m=12
xp270 bb_270 lo_270 rf_p vss sky130_fd_pr__nfet_01v8 w=11.08 l=0.15 mult=12 m=12
xn0 bb_180 lo_0 rf_n vss sky130_fd_pr__nfet_01v8 w=11.08 l=0.15 mult=12 m=12
xn90 bb_270 lo_90 rf_n vss sky130_fd_pr__nfet_01v8 w=11.08 l=0.15 mult=12 m=12
xn180 bb_0 lo_180 rf_n vss sky130_fd_pr__nfet_01v8 w=11.08 l=0.15 mult=12 m=12
xn270 bb_90 lo_270 rf_n vss sky130_fd_pr__nfet_01v8 w=11.08 l=0.15 mult=12 m=12
.ends
