* if_amp, written by algorn emit from tests/cases/sizing.toml

.subckt if_amp bb_p bb_n out_p out_n vcm ibias vdd vss
xota bb_p bb_n src_p src_n out_p out_n cmc ibias ibias_cm vdd vss if_ota
xcmfb out_p out_n vcm cmc ibias_cm vdd vss if_cmfb
xfb src_p src_n out_p out_n vss if_feedback
.ends
