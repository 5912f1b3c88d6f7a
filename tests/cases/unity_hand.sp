* unity_hand: small-signal values of the emitted if_amp for the hand checks

* The caller gives the kit's models, .temp, the .param line of vdd, vcm,
* ibias, source_level and load, and the .include lines of the emitted
* if_ota, if_cmfb, if_feedback and if_amp after the title, as algorn verify
* writes them at the head of DIR/verify/tt/run.sp.
*
* The kit's BSIM4 instances report cgg, cgd and cdd without the overlap
* capacitances, which come as cgso, cgdo and cgbo, and the drain junction as
* capbd. ngspice's sign convention makes cgd the derivative of the gate
* charge with the drain voltage, so the gate-drain capacitance is cgdo - cgd.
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

* Pair and driver
let pair = 1e6 * abs(@m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[id])
let gm1 = 1e3 * @m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[gm]
let gm2 = 1e3 * @m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[gm]
echo "pair_ua = $&pair"
echo "gm1_ms = $&gm1"
echo "gm2_ms = $&gm2"

* Compensation branch
let cc = 1e15 * @c.xamp.xota.xccp.c1[capacitance]
let rz = @r.xamp.xota.xrzp.rbody[resistance] + @r.xamp.xota.xrzp.rhead[resistance]
echo "cc_ff = $&cc"
echo "rz_ohm = $&rz"

* Driver's gate, less the bridge to its drain
let bridge = 1e15 * (@m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[cgdo] - @m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[cgd])
let gate = 1e15 * (@m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[cgg] + @m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[cgso] + @m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[cgdo] + @m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[cgbo]) - bridge
echo "bridge_ff = $&bridge"
echo "driver_gate_ff = $&gate"

* Drains on the first-stage node
let drain = 1e15 * (@m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[cdd] + @m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[cgdo] + @m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[capbd])
let junction = 1e15 * @m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[capbd]
echo "drain_xip_ff = $&drain"
echo "junction_xip_ff = $&junction"
let first = gate + drain
foreach dev xlp xsp
  let drain = 1e15 * (@m.xamp.xota.{$dev}.msky130_fd_pr__nfet_01v8[cdd] + @m.xamp.xota.{$dev}.msky130_fd_pr__nfet_01v8[cgdo] + @m.xamp.xota.{$dev}.msky130_fd_pr__nfet_01v8[capbd])
  let junction = 1e15 * @m.xamp.xota.{$dev}.msky130_fd_pr__nfet_01v8[capbd]
  echo "drain_{$dev}_ff = $&drain"
  echo "junction_{$dev}_ff = $&junction"
  let first = first + drain
end
echo "c1_ff = $&first"

* Output node: load, sense capacitor and the two drains
let sense = 1e15 * @c.xamp.xcmfb.xcsp.c1[capacitance]
let driver = 1e15 * (@m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[cdd] + @m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[cgdo] + @m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[capbd]) - bridge
let source = 1e15 * (@m.xamp.xota.xop.msky130_fd_pr__pfet_01v8[cdd] + @m.xamp.xota.xop.msky130_fd_pr__pfet_01v8[cgdo] + @m.xamp.xota.xop.msky130_fd_pr__pfet_01v8[capbd])
let output = 1e15 * @clp[capacitance] + sense + driver + source
echo "sense_ff = $&sense"
echo "drain_xdp_ff = $&driver"
echo "drain_xop_ff = $&source"
echo "c2_ff = $&output"

* Pair's source node: its gate, the tail's gate-drain and drain junction
let pair_gate = 1e15 * (@m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[cgg] + @m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[cgso] + @m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[cgdo] + @m.xamp.xota.xip.msky130_fd_pr__pfet_01v8[cgbo])
let tail_drain = 1e15 * (@m.xamp.xota.xtp.msky130_fd_pr__pfet_01v8[cgdo] - @m.xamp.xota.xtp.msky130_fd_pr__pfet_01v8[cgd])
let tail_junction = 1e15 * @m.xamp.xota.xtp.msky130_fd_pr__pfet_01v8[capbd]
echo "pair_gate_ff = $&pair_gate"
echo "tail_drain_ff = $&tail_drain"
echo "tail_junction_ff = $&tail_junction"

* Print the output conductances on the three nodes
foreach dev xip xtp xop
  let gds = 1e3 * @m.xamp.xota.{$dev}.msky130_fd_pr__pfet_01v8[gds]
  echo "gds_{$dev}_ms = $&gds"
end
let gds = 1e3 * @m.xamp.xota.xdp.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xdp_ms = $&gds"
foreach dev xlp xsp
  let gm = 1e3 * @m.xamp.xota.{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gmbs = 1e3 * @m.xamp.xota.{$dev}.msky130_fd_pr__nfet_01v8[gmbs]
  let gds = 1e3 * @m.xamp.xota.{$dev}.msky130_fd_pr__nfet_01v8[gds]
  echo "gm_{$dev}_ms = $&gm"
  echo "gmbs_{$dev}_ms = $&gmbs"
  echo "gds_{$dev}_ms = $&gds"
end

* Print the loads' source resistors, the network and the sense resistor
foreach name xrlp xrsp
  let r = @r.xamp.xota.{$name}.rbody[resistance] + @r.xamp.xota.{$name}.rhead[resistance]
  echo "{$name}_ohm = $&r"
end
let rf = @r.xamp.xfb.xrfp1.rbody[resistance] + @r.xamp.xfb.xrfp1.rhead[resistance] + @r.xamp.xfb.xrfp2.rbody[resistance] + @r.xamp.xfb.xrfp2.rhead[resistance]
let rg = @r.xamp.xfb.xrg.rbody[resistance] + @r.xamp.xfb.xrg.rhead[resistance]
let sense = @r.xamp.xcmfb.xrsp.rbody[resistance] + @r.xamp.xcmfb.xrsp.rhead[resistance]
echo "rf_ohm = $&rf"
echo "rg_ohm = $&rg"
echo "sense_ohm = $&sense"
.endc
.end
