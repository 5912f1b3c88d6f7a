* closed_loop: gain and bandwidth of the series-feedback candidate

* Mixer pole of algorn kernel at each corner, from the configuration's
* parameter file, picked by the corner's supply
.csparam fkernel={vdd < 1.7 ? fkernel_ss_hot : (vdd > 1.9 ? fkernel_ff_cold : fkernel_tt)}
.csparam kernel_loss_db=0.91
.csparam fbench={1 / (2 * 3.14159265 * 110 * bb_capacitance)}

xota bb_p bb_n src_p src_n out_p out_n cmc ibias ibias_cm vdd 0 if_ota
xfb src_p src_n out_p out_n 0 if_feedback
xcm out_p out_n vcm cmc ibias_cm vdd 0 if_cmfb

vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ib vdd ibias 20u

* Capacitor nodes driven differentially behind the mixer's equivalent source
vbp bias_p 0 dc 0.25 ac 0.5
vbn bias_n 0 dc 0.25 ac 0.5 180
rbp bias_p bb_p 110
rbn bias_n bb_n 110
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

ac dec 100 100k 1g

* Swap the bench's RC pole for the kernel's
let amp = db(v(out_p) - v(out_n))
let hdb = db((v(out_p) - v(out_n)) * (1 + j(frequency / fbench)) / (1 + j(frequency / fkernel)))
meas ac amp_db find amp at=1e6
meas ac ref_db find hdb at=1e6
let rel = hdb - ref_db + 3
meas ac bw when rel=0 fall=1
let gain = amp_db - kernel_loss_db
let bw_mhz = bw / 1e6
echo "amp_gain_1mhz_db = $&amp_db"
echo "gain_db = $&gain"
echo "bw_mhz = $&bw_mhz"
.endc
.end
