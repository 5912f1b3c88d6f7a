* if_cmfb, written by algorn emit from tests/cases/sizing.toml

.subckt if_cmfb out_p out_n vcm cmc ibias_cm vdd vss
xrsp out_p sense vss sky130_fd_pr__res_high_po w=1.41 l=98.1 mult=1 m=1
xrsn out_n sense vss sky130_fd_pr__res_high_po w=1.41 l=98.1 mult=1 m=1
xcsp out_p sense sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1 m=1
xcsn out_n sense sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1 m=1
xeb ibias_cm ibias_cm vss vss sky130_fd_pr__nfet_01v8 w=6.19 l=1 mult=1 m=1
xet tail ibias_cm vss vss sky130_fd_pr__nfet_01v8 w=6.19 l=1 mult=1 m=1
xes cmc sense tail vss sky130_fd_pr__nfet_01v8 w=6.19 l=1 mult=1 m=1
xer mir vcm tail vss sky130_fd_pr__nfet_01v8 w=6.19 l=1 mult=1 m=1
xmd mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=6.19 l=1 mult=1 m=1
xmo cmc mir vdd vdd sky130_fd_pr__pfet_01v8 w=6.19 l=1 mult=1 m=1
xcc cmc vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 mult=1 m=1
.ends
