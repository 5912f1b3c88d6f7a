* noise_hand: input noise resistance of the emitted if_amp at 1 MHz, by part

* The caller gives the same lines after the title as for unity_hand.sp. One
* switch pair is held on between the 50 ohm source on each side and the
* baseband capacitors, as in the study's static_noise bench. The source and
* switch noise is taken off again, so rn_ohm is the amplifier's own, and
* neither the 6.79 ohm switch (the bare 12 x 11.08 um switch at tt) nor the
* 29.09 pF capacitors change it by more than a fraction of a percent.
*
* Each rn_* figure is one group's share of rn_ohm, input-referred, in ohm of
* 4kT noise resistance. The _thermal figures of the transistors are their
* channel noise and the _flicker figures their 1/f noise at 1 MHz.
.param rs=50 rswitch=6.79
.csparam rs={rs}
.csparam rswitch={rswitch}

xamp bb_p bb_n out_p out_n vcm ibias vdd 0 if_amp

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
ib vdd ibias {ibias}

* Source, switches and capacitors
vsrc emf_p mid dc 0 ac 1
vmid mid 0 {source_level}
rsp emf_p rf_p {rs}
rsn mid rf_n {rs}
rswp rf_p bb_p {rswitch}
rswn rf_n bb_n {rswitch}
cbp bb_p 0 29.09p
cbn bb_n 0 29.09p
clp out_p 0 {load}
cln out_n 0 {load}

.control
set num_threads=1
op

* Tail and network
let tail_gm = 1e3 * @m.xamp.xota.xtp.msky130_fd_pr__pfet_01v8[gm]
let rf = @r.xamp.xfb.xrfp1.rbody[resistance] + @r.xamp.xfb.xrfp1.rhead[resistance] + @r.xamp.xfb.xrfp2.rbody[resistance] + @r.xamp.xfb.xrfp2.rhead[resistance]
let rg = @r.xamp.xfb.xrg.rbody[resistance] + @r.xamp.xfb.xrg.rhead[resistance]
echo "tail_gm_ms = $&tail_gm"
echo "rf_ohm = $&rf"
echo "rg_ohm = $&rg"

noise v(out_p, out_n) vsrc lin 1 1e6 1e6 1
setplot noise1

* Whole amplifier, less the source and switches
let kt4 = 4 * 1.380649e-23 * 300.15
let rn = inoise_spectrum^2 / kt4 - 2 * (rs + rswitch)
echo "rn_ohm = $&rn"

* Each group referred to the input
let scale = (inoise_spectrum / onoise_spectrum)^2 / kt4
let tails = scale * ("onoise.m.xamp.xota.xtp.msky130_fd_pr__pfet_01v8.id"^2 + "onoise.m.xamp.xota.xtn.msky130_fd_pr__pfet_01v8.id"^2)
let tails_flicker = scale * ("onoise.m.xamp.xota.xtp.msky130_fd_pr__pfet_01v8.1overf"^2 + "onoise.m.xamp.xota.xtn.msky130_fd_pr__pfet_01v8.1overf"^2)
let pair = scale * ("onoise.m.xamp.xota.xip.msky130_fd_pr__pfet_01v8.id"^2 + "onoise.m.xamp.xota.xin.msky130_fd_pr__pfet_01v8.id"^2)
let pair_flicker = scale * ("onoise.m.xamp.xota.xip.msky130_fd_pr__pfet_01v8.1overf"^2 + "onoise.m.xamp.xota.xin.msky130_fd_pr__pfet_01v8.1overf"^2)
let loads = scale * ("onoise.m.xamp.xota.xlp.msky130_fd_pr__nfet_01v8.id"^2 + "onoise.m.xamp.xota.xln.msky130_fd_pr__nfet_01v8.id"^2 + "onoise.m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8.id"^2 + "onoise.m.xamp.xota.xsn.msky130_fd_pr__nfet_01v8.id"^2)
let loads_flicker = scale * ("onoise.m.xamp.xota.xlp.msky130_fd_pr__nfet_01v8.1overf"^2 + "onoise.m.xamp.xota.xln.msky130_fd_pr__nfet_01v8.1overf"^2 + "onoise.m.xamp.xota.xsp.msky130_fd_pr__nfet_01v8.1overf"^2 + "onoise.m.xamp.xota.xsn.msky130_fd_pr__nfet_01v8.1overf"^2)
let load_resistors = 0
foreach name xrlp xrln xrsp xrsn
  let load_resistors = load_resistors + scale * ("onoise_r.xamp.xota.{$name}.rbody"^2 + "onoise_r.xamp.xota.{$name}.rhead"^2)
end
let network = 0
foreach name xrg xrfp1 xrfp2 xrfn1 xrfn2
  let network = network + scale * ("onoise_r.xamp.xfb.{$name}.rbody"^2 + "onoise_r.xamp.xfb.{$name}.rhead"^2)
end
echo "rn_tails_thermal_ohm = $&tails"
echo "rn_tails_flicker_ohm = $&tails_flicker"
echo "rn_pair_thermal_ohm = $&pair"
echo "rn_pair_flicker_ohm = $&pair_flicker"
echo "rn_loads_thermal_ohm = $&loads"
echo "rn_loads_flicker_ohm = $&loads_flicker"
echo "rn_load_resistors_ohm = $&load_resistors"
echo "rn_network_ohm = $&network"
.endc
.end
