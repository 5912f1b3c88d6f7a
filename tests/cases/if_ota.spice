* if_ota, written by algorn emit from tests/cases/sizing.toml

.subckt if_ota in_p in_n src_p src_n out_p out_n cmc ibias ibias_cm vdd vss
xnb ibias ibias nbs vss sky130_fd_pr__nfet_01v8 w=7.15 l=1 mult=1 m=1
xrnb nbs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.22 mult=1 m=1
xnp pbias ibias nps vss sky130_fd_pr__nfet_01v8 w=21.45 l=1 mult=1 m=1
xrnp nps vss vss sky130_fd_pr__res_high_po w=1.41 l=13.27 mult=1 m=1
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.5 mult=1 m=1
xpcm ibias_cm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 mult=1 m=1
xtp src_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=0.5 mult=2 m=2
xtn src_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=0.5 mult=2 m=2
xip d1_p in_p src_p src_p sky130_fd_pr__pfet_01v8 w=59.02 l=0.5 mult=2 m=2
xin d1_n in_n src_n src_n sky130_fd_pr__pfet_01v8 w=59.02 l=0.5 mult=2 m=2
xlp d1_p ibias lfp vss sky130_fd_pr__nfet_01v8 w=10.73 l=1 mult=2 m=2
xln d1_n ibias lfn vss sky130_fd_pr__nfet_01v8 w=10.73 l=1 mult=2 m=2
xrlp lfp vss vss sky130_fd_pr__res_high_po w=1.41 l=13.27 mult=1 m=1
xrln lfn vss vss sky130_fd_pr__res_high_po w=1.41 l=13.27 mult=1 m=1
xsp d1_p cmc lsp vss sky130_fd_pr__nfet_01v8 w=21.68 l=1 mult=2 m=2
xsn d1_n cmc lsn vss sky130_fd_pr__nfet_01v8 w=21.68 l=1 mult=2 m=2
xrsp lsp vss vss sky130_fd_pr__res_high_po w=1.41 l=3.83 mult=1 m=1
xrsn lsn vss vss sky130_fd_pr__res_high_po w=1.41 l=3.83 mult=1 m=1
xdp out_p d1_p vss vss sky130_fd_pr__nfet_01v8 w=37.75 l=0.5 mult=2 m=2
xdn out_n d1_n vss vss sky130_fd_pr__nfet_01v8 w=37.75 l=0.5 mult=2 m=2
xop out_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.5 mult=2 m=2
xon out_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.5 mult=2 m=2
xrzp d1_p zp vss sky130_fd_pr__res_high_po w=1.41 l=6.82 mult=1 m=1
xrzn d1_n zn vss sky130_fd_pr__res_high_po w=1.41 l=6.82 mult=1 m=1
xccp zp out_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1 m=1
xccn zn out_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1 m=1
.ends
