* body_effect: threshold of nfet_01v8 with its source above its body

* The caller gives the kit's library line at the corner's process and .temp
* after the title. The device is the error pair's finger, 6.19 um at
* L = 1 um, biased 12 mV over threshold with VDS = 0.9 V.
xm d g s 0 sky130_fd_pr__nfet_01v8 w=6.19 l=1
vd d 0 0.9
vg g 0 0.6
vs s 0 0

.control
foreach vsb 0 0.1 0.2 0.3 0.4
  alter vs dc = $vsb
  alter vd dc = 0.9 + $vsb
  alter vg dc = 0.6 + $vsb
  op
  let vth = @m.xm.msky130_fd_pr__nfet_01v8[vth]
  let name = $vsb * 10
  echo "vth_$&name = $&vth"
end
.endc
.end
