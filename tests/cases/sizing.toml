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
finger_width = "21.45um"
fingers = 1
current = "60uA"
gm = "748.736uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xpb"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "21um"
fingers = 1
current = "60uA"
gm = "551.336uS"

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
finger_width = "63um"
fingers = 2
current = "335.682uA"
gm = "3.09483mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xtn"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "63um"
fingers = 2
current = "335.682uA"
gm = "3.09483mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xip"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "59.02um"
fingers = 2
current = "179.44uA"
gm = "2.06002mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xin"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "59.02um"
fingers = 2
current = "179.44uA"
gm = "2.06002mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xlp"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "10.73um"
fingers = 2
current = "60.028uA"
gm = "748.545uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xln"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "10.73um"
fingers = 2
current = "60.028uA"
gm = "748.545uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xsp"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "21.68um"
fingers = 2
current = "119.412uA"
gm = "1.49808mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xsn"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "21.68um"
fingers = 2
current = "119.412uA"
gm = "1.49808mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xdp"
model = "sky130_fd_pr__nfet_01v8"
length = "500nm"
finger_width = "37.75um"
fingers = 2
current = "332.514uA"
gm = "4.48785mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xdn"
model = "sky130_fd_pr__nfet_01v8"
length = "500nm"
finger_width = "37.75um"
fingers = 2
current = "332.514uA"
gm = "4.48785mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xop"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "31.5um"
fingers = 2
current = "176.272uA"
gm = "1.62463mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xon"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "31.5um"
fingers = 2
current = "176.272uA"
gm = "1.62463mS"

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
length = "13.27um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrzp"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "6.82um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrzn"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "6.82um"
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
length = "3.83um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrsn"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "3.83um"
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
width = "24um"
length = "24um"
units = 1

[[prediction]]
corner = "tt"

[prediction.figures]
amp_bw_mhz = 91.6085
amp_gain_db = 13.9277
bridge_ff = 18.4729
bw_mhz = 37.107
cm_cmc_crossover_mhz = 15.6017
cm_error_mv = 4.06161
cm_net_crossover_mhz = 140.635
cm_pm_cmc_deg = 83.937
cm_pm_deg = 82.0671
cm_pm_net_deg = 82.0671
cm_zero_mv = -2.06161
cmc_v = 0.895696
crossover_mhz = 86.0084
current_ma = 1.12374
error_tail_margin_mv = 99.5419
first_node_ff = 239.034
gain_1mhz_db = 37.5113
gain_5mhz_db = 24.4419
gain_db = 13.0611
gbw_mhz = 1110.47
gm_driver_ms = 4.48785
gm_pair_ms = 2.06002
headroom_mv = 99.5419
iip3_dbm = 28.4142
input_cm_v = 1.35667
kernel_loss_db = 0.866535
kernel_pole_mhz = 44.2624
loop_factor = 0.0918334
network_ua = 156.242
nf_db = 18.3026
out_cm_error_mv = 2.06161
output_node_ff = 1053.31
overshoot_pct = 0.0
pair_ua = 179.44
pm_deg = 87.4804
quarter_cc_cm_pm_deg = 31.5479
quarter_cc_pm_deg = 46.9265
rn_ohm = 10734.3
segment_ua = 119.412
sense_mismatch_mv = 2.0
source_node_ff = 324.682
source_pole_mhz = 1867.11
swing_headroom_mv = 99.5419
switch_ron_ohm = 8.12102
tail_ua = 335.682
unity_mhz = 841.931

[[prediction]]
corner = "ss_hot"

[prediction.figures]
amp_bw_mhz = 71.5945
amp_gain_db = 13.8938
bridge_ff = 17.8475
bw_mhz = 30.1626
cm_cmc_crossover_mhz = 12.4416
cm_error_mv = 6.17874
cm_net_crossover_mhz = 105.336
cm_pm_cmc_deg = 83.5477
cm_pm_deg = 83.5477
cm_pm_net_deg = 84.5352
cm_zero_mv = -4.17874
cmc_v = 1.04027
crossover_mhz = 67.981
current_ma = 1.11067
error_tail_margin_mv = 94.9732
first_node_ff = 231.92
gain_1mhz_db = 34.8814
gain_5mhz_db = 22.3511
gain_db = 13.0247
gbw_mhz = 974.975
gm_driver_ms = 3.2499
gm_pair_ms = 2.04831
headroom_mv = 94.9732
iip3_dbm = 22.3517
input_cm_v = 1.24422
kernel_loss_db = 0.869056
kernel_pole_mhz = 36.5142
loop_factor = 0.0833274
network_ua = 97.7847
nf_db = 18.4359
out_cm_error_mv = 4.17874
output_node_ff = 1061.23
overshoot_pct = 0.0
pair_ua = 232.754
pm_deg = 88.4704
quarter_cc_cm_pm_deg = 35.5294
quarter_cc_pm_deg = 48.4148
rn_ohm = 11057.6
segment_ua = 172.726
sense_mismatch_mv = 2.0
source_node_ff = 323.88
source_pole_mhz = 1725.42
swing_headroom_mv = 73.9422
switch_ron_ohm = 12.7806
tail_ua = 330.538
unity_mhz = 712.977

[[prediction]]
corner = "ff_cold"

[prediction.figures]
amp_bw_mhz = 111.828
amp_gain_db = 13.9398
bridge_ff = 19.1313
bw_mhz = 44.802
cm_cmc_crossover_mhz = 16.9257
cm_error_mv = 2.15526
cm_net_crossover_mhz = 179.898
cm_pm_cmc_deg = 84.9238
cm_pm_deg = 77.3965
cm_pm_net_deg = 77.3965
cm_zero_mv = -0.155261
cmc_v = 0.770509
crossover_mhz = 101.692
current_ma = 1.12701
error_tail_margin_mv = 104.236
first_node_ff = 247.372
gain_1mhz_db = 39.1799
gain_5mhz_db = 25.9726
gain_db = 13.0764
gbw_mhz = 1162.34
gm_driver_ms = 5.85703
gm_pair_ms = 1.88916
headroom_mv = 104.236
iip3_dbm = 31.0003
input_cm_v = 1.41985
kernel_loss_db = 0.863413
kernel_pole_mhz = 53.1062
loop_factor = 0.10514
network_ua = 213.512
nf_db = 18.3929
out_cm_error_mv = 0.155261
output_node_ff = 1046.3
overshoot_pct = 0.0
pair_ua = 122.651
pm_deg = 85.7617
quarter_cc_cm_pm_deg = 26.5262
quarter_cc_pm_deg = 46.1406
rn_ohm = 10978.2
segment_ua = 62.6226
sense_mismatch_mv = 2.0
source_node_ff = 330.902
source_pole_mhz = 1915.73
swing_headroom_mv = 104.236
switch_ron_ohm = 4.78838
tail_ua = 336.163
unity_mhz = 900.128
