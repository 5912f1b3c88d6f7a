* static_noise: static noise figure of the series-feedback candidate

* One switch pair held on: the 50 ohm source on each side and the tt
* on-resistance of the 18-finger switch from the tables (7.17 ohm) into the
* capacitor nodes. Rs and Ron below set the DSB figure: the kernel command's
* noise factor (1 + Ron/Rs) / sinc^2(D) with the extracted Ron, plus the
* amplifier's input noise resistance over 4 Rs sinc^2(D).
.csparam rs=50
.csparam ron_static=7.17
.csparam ron=8.59
.csparam sinc=0.9003163

xota bb_p bb_n src_p src_n out_p out_n cmc ibias ibias_cm vdd 0 if_ota
xfb src_p src_n out_p out_n 0 if_feedback
xcm out_p out_n vcm cmc ibias_cm vdd 0 if_cmfb

vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ib vdd ibias 20u

* Source, switches and capacitors
vsrc emf_p mid dc 0 ac 1
vmid mid 0 0.25
rsp emf_p rf_p 50
rsn mid rf_n 50
rswp rf_p bb_p 7.17
rswn rf_n bb_n 7.17
cbp bb_p 0 {bb_capacitance}
cbn bb_n 0 {bb_capacitance}
clp out_p 0 1p
cln out_n 0 1p

.control
op
let input_cm = (v(src_p) + v(src_n)) / 2
let tail = 1e6 * @m.xota.xtp.msky130_fd_pr__pfet_01v8[id]
echo "input_cm_v = $&input_cm"
echo "tail_ua = $&tail"

noise v(out_p, out_n) vsrc lin 1 1e6 1e6
setplot noise1
let kt4 = 4 * 1.380649e-23 * 300.15
let input_v2 = inoise_spectrum^2
let amplifier_v2 = input_v2 - kt4 * 2 * (rs + ron_static)
let rn = amplifier_v2 / kt4
let factor = (1 + ron / rs + rn / (4 * rs)) / sinc^2
let nf = 10 * log10(factor)
let static_nf = 10 * log10(input_v2 / (kt4 * 2 * rs))
let rn_ohm = rn
let nf_db = nf
let static_nf_db = static_nf
echo "rn_ohm = $&rn_ohm"
echo "static_nf_db = $&static_nf_db"
echo "nf_db = $&nf_db"
.endc
.end
