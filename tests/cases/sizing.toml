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
dummies = 12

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
finger_width = "21um"
fingers = 6
current = "335.682uA"
gm = "3.09483mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xtn"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "21um"
fingers = 6
current = "335.682uA"
gm = "3.09483mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xip"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "29.51um"
fingers = 4
current = "179.44uA"
gm = "2.06002mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xin"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "29.51um"
fingers = 4
current = "179.44uA"
gm = "2.06002mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xlp"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "21.45um"
fingers = 1
current = "60uA"
gm = "748.196uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xln"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "21.45um"
fingers = 1
current = "60uA"
gm = "748.196uS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xsp"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "21.68um"
fingers = 2
current = "119.44uA"
gm = "1.4983mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xsn"
model = "sky130_fd_pr__nfet_01v8"
length = "1um"
finger_width = "21.68um"
fingers = 2
current = "119.44uA"
gm = "1.4983mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xdp"
model = "sky130_fd_pr__nfet_01v8"
length = "500nm"
finger_width = "25.17um"
fingers = 3
current = "332.514uA"
gm = "4.48805mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xdn"
model = "sky130_fd_pr__nfet_01v8"
length = "500nm"
finger_width = "25.17um"
fingers = 3
current = "332.514uA"
gm = "4.48805mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xop"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "21um"
fingers = 3
current = "176.272uA"
gm = "1.62463mS"

[[amplifier.transistor]]
cell = "if_ota"
name = "xon"
model = "sky130_fd_pr__pfet_01v8"
length = "500nm"
finger_width = "21um"
fingers = 3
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
length = "4.66um"
units = 1

[[amplifier.resistor]]
cell = "if_ota"
name = "xrzn"
model = "sky130_fd_pr__res_high_po"
width = "1.41um"
length = "4.66um"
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
width = "14um"
length = "14um"
units = 1

[[amplifier.capacitor]]
cell = "if_ota"
name = "xccn"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "14um"
length = "14um"
units = 1

[[amplifier.capacitor]]
cell = "if_cmfb"
name = "xcsp"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "5.3um"
length = "5.3um"
units = 1

[[amplifier.capacitor]]
cell = "if_cmfb"
name = "xcsn"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "5.3um"
length = "5.3um"
units = 1

[[amplifier.capacitor]]
cell = "if_cmfb"
name = "xcc"
model = "sky130_fd_pr__cap_mim_m3_1"
width = "27um"
length = "27um"
units = 1

[[prediction]]
corner = "tt"

[prediction.figures]
bw_mhz = 37.4639
cm_cmc_crossover_mhz = 13.1688
cm_error_mv = 3.76576
cm_net_crossover_mhz = 115.2
cm_pm_cmc_deg = 83.7461
cm_pm_deg = 76.0186
cm_pm_net_deg = 76.0186
cm_zero_mv = -1.76576
crossover_mhz = 74.2041
current_ma = 1.12374
first_node_ff = 257.534
gain_1mhz_db = 36.7409
gain_5mhz_db = 23.5089
gain_db = 13.0612
gbw_mhz = 818.744
gm_driver_ms = 4.48805
gm_pair_ms = 2.06002
headroom_mv = 152.391
iip3_dbm = 28.0126
input_cm_v = 1.35667
loop_factor = 0.0918334
network_ua = 156.242
nf_db = 18.3026
out_cm_error_mv = 1.76576
output_node_ff = 1082.19
overshoot_pct = 0.0
pair_ua = 179.44
pm_deg = 81.0832
quarter_cc_cm_pm_deg = 17.3163
quarter_cc_pm_deg = 28.1701
rn_ohm = 10734.3
segment_ua = 119.44
sense_mismatch_mv = 2.0
swing_headroom_mv = 152.391
switch_ron_ohm = 8.12102
tail_ua = 335.682
unity_mhz = 532.21

[[prediction]]
corner = "ss_hot"

[prediction.figures]
bw_mhz = 30.5616
cm_cmc_crossover_mhz = 10.4524
cm_error_mv = 5.62542
cm_net_crossover_mhz = 87.7987
cm_pm_cmc_deg = 83.4948
cm_pm_deg = 77.6558
cm_pm_net_deg = 77.6558
cm_zero_mv = -3.62542
crossover_mhz = 59.3304
current_ma = 1.11067
first_node_ff = 249.793
gain_1mhz_db = 34.2775
gain_5mhz_db = 21.5277
gain_db = 13.0249
gbw_mhz = 720.421
gm_driver_ms = 3.25003
gm_pair_ms = 2.04831
headroom_mv = 153.942
iip3_dbm = 22.0325
input_cm_v = 1.24422
loop_factor = 0.0833274
network_ua = 97.7847
nf_db = 18.4359
out_cm_error_mv = 3.62542
output_node_ff = 1090.89
overshoot_pct = 0.0
pair_ua = 232.754
pm_deg = 81.8859
quarter_cc_cm_pm_deg = 20.5747
quarter_cc_pm_deg = 30.0749
rn_ohm = 11057.6
segment_ua = 172.754
sense_mismatch_mv = 2.0
swing_headroom_mv = 87.3845
switch_ron_ohm = 12.7806
tail_ua = 330.538
unity_mhz = 463.331

[[prediction]]
corner = "ff_cold"

[prediction.figures]
bw_mhz = 45.2516
cm_cmc_crossover_mhz = 14.3669
cm_error_mv = 2.0273
cm_net_crossover_mhz = 148.132
cm_pm_cmc_deg = 84.7591
cm_pm_deg = 73.0167
cm_pm_net_deg = 73.0167
cm_zero_mv = -0.0273043
crossover_mhz = 88.3847
current_ma = 1.12701
first_node_ff = 266.531
gain_1mhz_db = 38.4102
gain_5mhz_db = 25.0669
gain_db = 13.0764
gbw_mhz = 855.08
gm_driver_ms = 5.8573
gm_pair_ms = 1.88916
headroom_mv = 152.756
iip3_dbm = 30.6004
input_cm_v = 1.41985
loop_factor = 0.10514
network_ua = 213.512
nf_db = 18.393
out_cm_error_mv = 0.0273043
output_node_ff = 1074.52
overshoot_pct = 0.0
pair_ua = 122.651
pm_deg = 79.8255
quarter_cc_cm_pm_deg = 13.3737
quarter_cc_pm_deg = 26.3956
rn_ohm = 10978.3
segment_ua = 62.6506
sense_mismatch_mv = 2.0
swing_headroom_mv = 152.756
switch_ron_ohm = 4.78838
tail_ua = 336.163
unity_mhz = 557.844
