* gate_rc: poly RC of one switch finger, split into 20 segments

* The caller gives the kit's library line, .temp and .param vdd after the
* title. The gate poly is 0.15 um long and has the sheet resistance of the
* kit's Magic extraction, so rpoly is in ohm per um of finger width. cgate is
* the largest cgg/W of the 0.15 um nfet tables at VGS = VDD - 0.25 V and
* VDS = 0.1 V, which is ff_cold's.
.param rsheet=48.2
.param rpoly={rsheet/0.15}
.param cgate=1.536e-15
.param vrail=0.25
.param tstep=10p

* One finger in 20 segments joined along the gate
* Half a segment of poly lies between each end and the first gate, so the
* line holds the finger's whole resistance.
.subckt segmented near far rail params: width=14
rnear near g1 {rpoly*width/40}
xs1 rail g1 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r1 g1 g2 {rpoly*width/20}
xs2 rail g2 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r2 g2 g3 {rpoly*width/20}
xs3 rail g3 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r3 g3 g4 {rpoly*width/20}
xs4 rail g4 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r4 g4 g5 {rpoly*width/20}
xs5 rail g5 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r5 g5 g6 {rpoly*width/20}
xs6 rail g6 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r6 g6 g7 {rpoly*width/20}
xs7 rail g7 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r7 g7 g8 {rpoly*width/20}
xs8 rail g8 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r8 g8 g9 {rpoly*width/20}
xs9 rail g9 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r9 g9 g10 {rpoly*width/20}
xs10 rail g10 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r10 g10 g11 {rpoly*width/20}
xs11 rail g11 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r11 g11 g12 {rpoly*width/20}
xs12 rail g12 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r12 g12 g13 {rpoly*width/20}
xs13 rail g13 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r13 g13 g14 {rpoly*width/20}
xs14 rail g14 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r14 g14 g15 {rpoly*width/20}
xs15 rail g15 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r15 g15 g16 {rpoly*width/20}
xs16 rail g16 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r16 g16 g17 {rpoly*width/20}
xs17 rail g17 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r17 g17 g18 {rpoly*width/20}
xs18 rail g18 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r18 g18 g19 {rpoly*width/20}
xs19 rail g19 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
r19 g19 g20 {rpoly*width/20}
xs20 rail g20 rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15
rfar g20 far {rpoly*width/40}
.ends

* The same segments tied together behind one resistor
* Segments of W/20 fall in the kit's narrow width bins and hold about 1 % less
* gate charge than a whole finger, so the lumped node is built from them too.
.subckt lumped drive rail params: width=14 r=1k
rlump drive gate {r}
xall rail gate rail 0 sky130_fd_pr__nfet_01v8 w={width/20} l=0.15 m=20
.ends

* Source and drain of every segment sit on the rail, the body at ground
vrail rail 0 {vrail}

* Drive each finger from both ends and from one end
vboth_12p75 gboth_12p75 0 pulse(0 {vdd} {tstep} 0.1p 0.1p 1n 2n)
xboth_12p75 gboth_12p75 gboth_12p75 rail segmented width=12.75
vone_12p75 gone_12p75 0 pulse(0 {vdd} {tstep} 0.1p 0.1p 1n 2n)
xone_12p75 gone_12p75 open_12p75 rail segmented width=12.75
vboth_14 gboth_14 0 pulse(0 {vdd} {tstep} 0.1p 0.1p 1n 2n)
xboth_14 gboth_14 gboth_14 rail segmented width=14
vone_14 gone_14 0 pulse(0 {vdd} {tstep} 0.1p 0.1p 1n 2n)
xone_14 gone_14 open_14 rail segmented width=14

* Drive lumped nodes through each line's Elmore resistance, rW/8 and rW/2
vlboth_12p75 lboth_12p75 0 pulse(0 {vdd} {tstep} 0.1p 0.1p 1n 2n)
xlboth_12p75 lboth_12p75 rail lumped width=12.75 r={rpoly*12.75/8}
vlone_12p75 lone_12p75 0 pulse(0 {vdd} {tstep} 0.1p 0.1p 1n 2n)
xlone_12p75 lone_12p75 rail lumped width=12.75 r={rpoly*12.75/2}
vlboth_14 lboth_14 0 pulse(0 {vdd} {tstep} 0.1p 0.1p 1n 2n)
xlboth_14 lboth_14 rail lumped width=14 r={rpoly*14/8}
vlone_14 lone_14 0 pulse(0 {vdd} {tstep} 0.1p 0.1p 1n 2n)
xlone_14 lone_14 rail lumped width=14 r={rpoly*14/2}

.csparam vdd={vdd}
.csparam rpoly={rpoly}
.csparam cgate={cgate}

.control
set num_threads=1
tran 0.02p 400p 0 0.02p

* Print the hand figures
let rc = rpoly * cgate
echo "rpoly_ohm_per_um = $&rpoly"
echo "cgate_f_per_um = $&cgate"
let widest = sqrt(8 * 10p / rc)
echo "both_widest_um = $&widest"
let widest = sqrt(2 * 10p / rc)
echo "one_widest_um = $&widest"

* Time each finger's slowest gate from the step
let half = vdd / 2
let most = (1 - exp(-1)) * vdd
foreach width 12p75 14
  let w = 14
  if $width eq 12p75
    let w = 12.75
  end
  let hand = rc * w * w / 8
  echo "both_w{$width}_hand_s = $&hand"
  let hand = rc * w * w / 2
  echo "one_w{$width}_hand_s = $&hand"

  meas tran t50 trig v(gboth_{$width}) val=$&half rise=1 targ v(xboth_{$width}.g10) val=$&half rise=1
  meas tran t63 trig v(gboth_{$width}) val=$&half rise=1 targ v(xboth_{$width}.g10) val=$&most rise=1
  echo "both_w{$width}_t50_s = $&t50"
  echo "both_w{$width}_t63_s = $&t63"
  meas tran t50 trig v(gone_{$width}) val=$&half rise=1 targ v(xone_{$width}.g20) val=$&half rise=1
  meas tran t63 trig v(gone_{$width}) val=$&half rise=1 targ v(xone_{$width}.g20) val=$&most rise=1
  echo "one_w{$width}_t50_s = $&t50"
  echo "one_w{$width}_t63_s = $&t63"

  meas tran t50 trig v(lboth_{$width}) val=$&half rise=1 targ v(xlboth_{$width}.gate) val=$&half rise=1
  meas tran t63 trig v(lboth_{$width}) val=$&half rise=1 targ v(xlboth_{$width}.gate) val=$&most rise=1
  echo "lumped_both_w{$width}_t50_s = $&t50"
  echo "lumped_both_w{$width}_t63_s = $&t63"
  meas tran t50 trig v(lone_{$width}) val=$&half rise=1 targ v(xlone_{$width}.gate) val=$&half rise=1
  meas tran t63 trig v(lone_{$width}) val=$&half rise=1 targ v(xlone_{$width}.gate) val=$&most rise=1
  echo "lumped_one_w{$width}_t50_s = $&t50"
  echo "lumped_one_w{$width}_t63_s = $&t63"

  * Measure the step's gate charge per um of width
  meas tran charge integ i(vlone_{$width}) from=0 to=400p
  let step_c = -charge / (vdd * w)
  echo "w{$width}_step_c_f_per_um = $&step_c"
end
.endc
.end
