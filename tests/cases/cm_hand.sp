* cm_hand: error amplifier and common-mode plant of the emitted if_amp

* The caller gives the same lines after the title as for unity_hand.sp. The
* capacitor nodes are held at the source level, as in the common_mode bench
* at zero input, where the 110 ohm sources carry no current. Conductances are
* printed in uS.
*
* xes takes the sense node and drives cmc, and xer and the diode xmd form the
* reference side. Each pair of matched devices sits at two drain voltages, so
* the gds of both is printed.
xamp bb_p bb_n out_p out_n vcm ibias vdd 0 if_amp

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
ib vdd ibias {ibias}
vbp bb_p 0 {source_level}
vbn bb_n 0 {source_level}
clp out_p 0 {load}
cln out_n 0 {load}

.control
set num_threads=1
op

* Print the levels of the error amplifier's two drains
let cmc = v(xamp.cmc)
let mirror = v(xamp.xcmfb.mir)
echo "cmc_v = $&cmc"
echo "mirror_v = $&mirror"

* Print the error pair and the mirror
foreach dev xes xer
  let gm = 1e6 * @m.xamp.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gds = 1e6 * @m.xamp.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8[gds]
  echo "gm_{$dev}_us = $&gm"
  echo "gds_{$dev}_us = $&gds"
end
foreach dev xmo xmd
  let gds = 1e6 * @m.xamp.xcmfb.{$dev}.msky130_fd_pr__pfet_01v8[gds]
  echo "gds_{$dev}_us = $&gds"
end

* Print the path from cmc to the outputs, through the segment, its resistor,
* the pair, the tail and Rf
let gm = 1e6 * @m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[gm]
let gmbs = 1e6 * @m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[gmbs]
let gds = 1e6 * @m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[gds]
echo "gm_xsp_us = $&gm"
echo "gmbs_xsp_us = $&gmbs"
echo "gds_xsp_us = $&gds"
let rs = @r.xamp.xota.xrsp.rbody[resistance] + @r.xamp.xota.xrsp.rhead[resistance]
echo "xrsp_ohm = $&rs"
let gm = 1e6 * @m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[gm]
let gds = 1e6 * @m.xamp.xota.xtp.msky130_fd_pr__pfet_01v8[gds]
echo "gm_xip_us = $&gm"
echo "gds_xtp_us = $&gds"
let rf = @r.xamp.xfb.xrfp1.rbody[resistance] + @r.xamp.xfb.xrfp1.rhead[resistance] + @r.xamp.xfb.xrfp2.rbody[resistance] + @r.xamp.xfb.xrfp2.rhead[resistance]
echo "rf_ohm = $&rf"

* Split the segments' gates on cmc by terminal
* ngspice gives cgs, cgd and cgb as derivatives of the gate charge, so each
* capacitance to a terminal is its overlap less the intrinsic value.
let xcc = 1e15 * @c.xamp.xcmfb.xcc.c1[capacitance]
echo "xcc_ff = $&xcc"
let gate_source = 1e15 * (@m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[cgso] - @m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[cgs])
let gate_body = 1e15 * (@m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[cgbo] - @m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[cgb])
let gate_drain = 1e15 * (@m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[cgdo] - @m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8[cgd])
echo "xsp_gate_source_ff = $&gate_source"
echo "xsp_gate_body_ff = $&gate_body"
echo "xsp_gate_drain_ff = $&gate_drain"
let drains = 1e15 * (@m.xamp.xcmfb.xes.msky130_fd_pr__nfet_01v8[cdd] + @m.xamp.xcmfb.xes.msky130_fd_pr__nfet_01v8[cgdo] + @m.xamp.xcmfb.xes.msky130_fd_pr__nfet_01v8[capbd] + @m.xamp.xcmfb.xmo.msky130_fd_pr__pfet_01v8[cdd] + @m.xamp.xcmfb.xmo.msky130_fd_pr__pfet_01v8[cgdo] + @m.xamp.xcmfb.xmo.msky130_fd_pr__pfet_01v8[capbd])
echo "cmc_drains_ff = $&drains"
.endc
.end
