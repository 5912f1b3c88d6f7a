* amplifier: operating point and small-signal response of the emitted if_amp

* The capacitor nodes are driven by ideal sources at the source level, so
* the bench adds no pole of its own; the kernel pole is applied afterwards.
xamp bb_p bb_n out_p out_n vcm ibias vdd 0 if_amp

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
ib vdd ibias {ibias}
vbp bb_p 0 dc {source_level} ac 0.5
vbn bb_n 0 dc {source_level} ac 0.5 180
clp out_p 0 {load}
cln out_n 0 {load}

.control
op

* Supply, levels and tail
let supply = -1000 * i(vsup)
let input_cm = (v(xamp.src_p) + v(xamp.src_n)) / 2
let tail = 1e6 * @m.xamp.xota.xtp.msky130_fd_pr__pfet_01v8[id]
let common_bias = 1e6 * @m.xamp.xota.xpcm.msky130_fd_pr__pfet_01v8[id]
echo "current_ma = $&supply"
echo "input_cm_v = $&input_cm"
echo "tail_ua = $&tail"
echo "ibias_cm_ua = $&common_bias"

* Level of cmc and the error amplifier's tail margin
let cmc = v(xamp.cmc)
let error_vds = @m.xamp.xcmfb.xet.msky130_fd_pr__nfet_01v8[vds]
let error_vdsat = @m.xamp.xcmfb.xet.msky130_fd_pr__nfet_01v8[vdsat]
let error_margin = 1000 * (error_vds - error_vdsat)
echo "cmc_v = $&cmc"
echo "error_tail_margin_mv = $&error_margin"

* Transconductance of the pair and the second stage
foreach dev xip xin xop xon
  let gm = 1000 * @m.xamp.xota.{$dev}.msky130_fd_pr__pfet_01v8[gm]
  echo "gm_{$dev}_ms = $&gm"
end
foreach dev xdp xdn
  let gm = 1000 * @m.xamp.xota.{$dev}.msky130_fd_pr__nfet_01v8[gm]
  echo "gm_{$dev}_ms = $&gm"
end

ac dec 200 100k 10g

* The OTA's own gain, from the pair's gate-source voltage to the outputs
let vout = v(out_p) - v(out_n)
let vgs = v(bb_p) - v(bb_n) - v(xamp.src_p) + v(xamp.src_n)
let ota_db = db(vout / vgs)
meas ac unity when ota_db=0 fall=1

* Closed loop alone, then behind the kernel pole
let amp_db = db(vout)
let kernel_db = db(vout / (1 + j(frequency / fkernel)))
meas ac amp_gain_db find amp_db at=1e6
meas ac kernel_ref_db find kernel_db at=1e6
let amp_rel = amp_db - amp_gain_db + 3
let kernel_rel = kernel_db - kernel_ref_db + 3
meas ac amp_bw when amp_rel=0 fall=1
meas ac bw when kernel_rel=0 fall=1

let unity_mhz = unity / 1e6
let amp_bw_mhz = amp_bw / 1e6
let bw_mhz = bw / 1e6
echo "unity_mhz = $&unity_mhz"
echo "amp_bw_mhz = $&amp_bw_mhz"
echo "bw_mhz = $&bw_mhz"
echo "amp_gain_db = $&amp_gain_db"
.endc
.end
