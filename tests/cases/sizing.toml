# Written by algorn size from specs/if_slice.toml; regenerate it rather than edit it

spec = "specs/if_slice.toml"

[mixer]
finger_width = "11.08um"
length = "150nm"
fingers = 12
gate_delay = "9.9995ps"

[mixer.ron]
ff_cold = "4.78838ohm"
ss_hot = "12.7806ohm"
tt = "8.12102ohm"

[bb_cap]
unit_width = "30um"
unit_length = "30um"
units = 16
capacitance = "29.0887pF"

[amplifier]
vcm = "910mV"
dummies = 14

[[amplifier.transistor]]
cell = "if_ota"
name = "xnb"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "7.15um"
fingers = 1
current = "20uA"
gm = "250.728uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xnp"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "28.6um"
fingers = 1
current = "80uA"
gm = "998.315uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xpb"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "28um"
fingers = 1
current = "80uA"
gm = "735.115uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xpcm"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "3.5um"
fingers = 1
current = "10uA"
gm = "91.8893uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xtp"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "28um"
fingers = 5
current = "372.978uA"
gm = "3.43867mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xtn"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "28um"
fingers = 5
current = "372.978uA"
gm = "3.43867mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xip"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "28.51um"
fingers = 5
current = "216.732uA"
gm = "2.48801mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xin"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "28.51um"
fingers = 5
current = "216.732uA"
gm = "2.48801mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xlp"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "21.45um"
fingers = 1
current = "60uA"
gm = "748.062uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xln"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "21.45um"
fingers = 1
current = "60uA"
gm = "748.062uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xsp"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "28.43um"
fingers = 2
current = "156.732uA"
gm = "1.96525mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xsn"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "28.43um"
fingers = 2
current = "156.732uA"
gm = "1.96525mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xdp"
model = "sky130_fd_pr__nfet_01v8"
length = "500nm"
finger_width = "23.69um"
fingers = 3
current = "312.932uA"
gm = "4.22389mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xdn"
model = "sky130_fd_pr__nfet_01v8"
length = "500nm"
finger_width = "23.69um"
fingers = 3
current = "312.932uA"
gm = "4.22389mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xop"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "28um"
fingers = 2
current = "156.686uA"
gm = "1.44411mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xon"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "28um"
fingers = 2
current = "156.686uA"
gm = "1.44411mS"

[[amplifier.transistor]]
cell = "if_cmfb"
name = "xeb"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "6.19um"
fingers = 1
current = "10uA"
gm = "150.925uS"

[[amplifier.transistor]]
cell = "if_cmfb"
name = "xet"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "6.19um"
fingers = 1
current = "10uA"
gm = "148.752uS"

[[amplifier.transistor]]
cell = "if_cmfb"
name = "xes"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "6.19um"
fingers = 1
current = "5uA"
gm = "89.9848uS"

[[amplifier.transistor]]
cell = "if_cmfb"
name = "xer"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "6.19um"
fingers = 1
current = "5uA"
gm = "89.9848uS"

[[amplifier.transistor]]
cell = "if_cmfb"
name = "xmd"
model = "sky130_fd_pr__pfet_01v8"
length = "1um"
finger_width = "6.19um"
fingers = 1
current = "5uA"
gm = "56.9677uS"

[[amplifier.transistor]]
cell = "if_cmfb"
name = "xmo"
model = "sky130_fd_pr__pfet_01v8"
length = "1um"
finger_width = "6.19um"
fingers = 1
current = "5uA"
gm = "56.9677uS"

[[amplifier.resistor]]
cell = "if_ota"
name = "xrnb"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "42.22um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrnp"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "9.65um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrzp"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "7.2um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrzn"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "7.2um"
units = 1

[[amplifier.resistor]]
cell = "if_feedback"
name = "xrfp1"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "5um"
units = 1

[[amplifier.resistor]]
cell = "if_feedback"
name = "xrfp2"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "5um"
units = 1

[[amplifier.resistor]]
cell = "if_feedback"
name = "xrfn1"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "5um"
units = 1

[[amplifier.resistor]]
cell = "if_feedback"
name = "xrfn2"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "5um"
units = 1

[[amplifier.resistor]]
cell = "if_feedback"
name = "xrg"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "5um"
units = 1

[[amplifier.resistor]]
cell = "if_cmfb"
name = "xrsp"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "98.1um"
units = 1

[[amplifier.resistor]]
cell = "if_cmfb"
name = "xrsn"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "98.1um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrlp"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "13.27um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrln"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "13.27um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrsp"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "2.91um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrsn"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "2.91um"
units = 1

[[amplifier.capacitor]]
cell = "if_ota"
name = "xccp"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "12um"
length = "12um"
units = 1

[[amplifier.capacitor]]
cell = "if_ota"
name = "xccn"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "12um"
length = "12um"
units = 1

[[amplifier.capacitor]]
cell = "if_cmfb"
name = "xcsp"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "4.8um"
length = "4.8um"
units = 1

[[amplifier.capacitor]]
cell = "if_cmfb"
name = "xcsn"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "4.8um"
length = "4.8um"
units = 1

[[amplifier.capacitor]]
cell = "if_cmfb"
name = "xcc"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "25um"
length = "25um"
units = 1

[[prediction]]
corner = "tt"

[prediction.figures]
amp_bw_mhz = 101.208
amp_gain_db = 13.9233
bridge_ff = 17.389
bw_mhz = 37.9302
cm_cmc_crossover_mhz = 16.5441
cm_error_mv = 4.16888
cm_net_crossover_mhz = 144.869
cm_pm_cmc_deg = 83.7037
cm_pm_deg = 81.5337
cm_pm_net_deg = 81.5337
cm_zero_mv = -2.16888
cmc_v = 0.908337
crossover_mhz = 93.7109
current_ma = 1.17916
error_tail_margin_mv = 99.5419
first_node_ff = 231.81
gain_1mhz_db = 37.8786
gain_5mhz_db = 25.1107
gain_db = 13.0567
gbw_mhz = 1341.19
gm_driver_ms = 4.22389
gm_pair_ms = 2.48801
headroom_mv = 99.5419
iip3_dbm = 27.2706
input_cm_v = 1.35669
kernel_loss_db = 0.866535
kernel_pole_mhz = 44.2624
loop_factor = 0.0825568
network_ua = 156.246
nf_db = 18.0753
out_cm_error_mv = 2.16888
output_node_ff = 1052.83
overshoot_pct = 0.0
pair_ua = 216.732
pm_deg = 86.9657
quarter_cc_cm_pm_deg = 30.3084
quarter_cc_pm_deg = 43.9767
rn_ohm = 10175.2
segment_ua = 156.732
sense_mismatch_mv = 2.0
source_node_ff = 391.107
source_pole_mhz = 1724.17
swing_headroom_mv = 99.5419
switch_ron_ohm = 8.12102
tail_ua = 372.978
unity_mhz = 919.761

[[prediction]]
corner = "ss_hot"

[prediction.figures]
amp_bw_mhz = 77.3994
amp_gain_db = 13.8869
bridge_ff = 16.8001
bw_mhz = 30.725
cm_cmc_crossover_mhz = 13.1806
cm_error_mv = 6.09735
cm_net_crossover_mhz = 107.188
cm_pm_cmc_deg = 83.2236
cm_pm_deg = 83.2236
cm_pm_net_deg = 83.9294
cm_zero_mv = -4.09735
cmc_v = 1.0317
crossover_mhz = 72.4951
current_ma = 1.16644
error_tail_margin_mv = 94.9732
first_node_ff = 225.076
gain_1mhz_db = 35.0008
gain_5mhz_db = 22.84
gain_db = 13.0179
gbw_mhz = 1150.32
gm_driver_ms = 3.02112
gm_pair_ms = 2.41668
headroom_mv = 94.9732
iip3_dbm = 20.779
input_cm_v = 1.24023
kernel_loss_db = 0.869056
kernel_pole_mhz = 36.5142
loop_factor = 0.0754154
network_ua = 96.6174
nf_db = 18.34
out_cm_error_mv = 4.09735
output_node_ff = 1060.73
overshoot_pct = 0.0
pair_ua = 271.24
pm_deg = 87.955
quarter_cc_cm_pm_deg = 34.3973
quarter_cc_pm_deg = 45.9498
rn_ohm = 10810.4
segment_ua = 211.24
sense_mismatch_mv = 2.0
source_node_ff = 387.37
source_pole_mhz = 1593.97
swing_headroom_mv = 77.9232
switch_ron_ohm = 12.7806
tail_ua = 367.858
unity_mhz = 761.865

[[prediction]]
corner = "ff_cold"

[prediction.figures]
amp_bw_mhz = 128.951
amp_gain_db = 13.9364
bridge_ff = 18.0089
bw_mhz = 46.1955
cm_cmc_crossover_mhz = 18.6872
cm_error_mv = 2.41366
cm_net_crossover_mhz = 188.339
cm_pm_cmc_deg = 84.5663
cm_pm_deg = 76.8159
cm_pm_net_deg = 76.8159
cm_zero_mv = -0.413663
cmc_v = 0.802181
crossover_mhz = 114.802
current_ma = 1.18193
error_tail_margin_mv = 104.236
first_node_ff = 239.835
gain_1mhz_db = 39.8279
gain_5mhz_db = 26.9496
gain_db = 13.073
gbw_mhz = 1468.15
gm_driver_ms = 5.56174
gm_pair_ms = 2.38619
headroom_mv = 104.236
iip3_dbm = 30.4674
input_cm_v = 1.42406
kernel_loss_db = 0.863413
kernel_pole_mhz = 53.1062
loop_factor = 0.0934753
network_ua = 215.276
nf_db = 17.926
out_cm_error_mv = 0.413663
output_node_ff = 1045.82
overshoot_pct = 0.0
pair_ua = 158.056
pm_deg = 84.9816
quarter_cc_cm_pm_deg = 25.2372
quarter_cc_pm_deg = 42.3099
rn_ohm = 9836.78
segment_ua = 98.0564
sense_mismatch_mv = 2.0
source_node_ff = 400.46
source_pole_mhz = 1780.51
swing_headroom_mv = 104.236
switch_ron_ohm = 4.78838
tail_ua = 373.332
unity_mhz = 1020.03
