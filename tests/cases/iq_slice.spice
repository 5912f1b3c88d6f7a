* iq_slice, written by algorn emit from tests/cases/sizing.toml

.subckt iq_slice rf_p rf_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vcm ibias_i ibias_q vdd vss
xmix rf_p rf_n lo_0 lo_90 lo_180 lo_270 bb_0 bb_90 bb_180 bb_270 vss iq_mixer
xc0 bb_0 vss bb_cap
xc90 bb_90 vss bb_cap
xc180 bb_180 vss bb_cap
xc270 bb_270 vss bb_cap
xamp_i bb_0 bb_180 i_p i_n vcm ibias_i vdd vss if_amp
xamp_q bb_90 bb_270 q_p q_n vcm ibias_q vdd vss if_amp
.ends
