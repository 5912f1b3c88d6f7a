* op: operating point of the series-feedback candidate



xota bb_p bb_n src_p src_n out_p out_n cmc ibias ibias_cm vdd 0 if_ota
xfb src_p src_n out_p out_n 0 if_feedback
xcm sense_p out_n vcm cmc ibias_cm vdd 0 if_cmfb

* Series resistor in the sense branch of out_p, for the mismatch estimate
rmis out_p sense_p 1m

* Supply, bias and reference
vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ib vdd ibias 20u

* Capacitor nodes: the mixer's equivalent source
vbp bias_p 0 0.25
vbn bias_n 0 0.25
rbp bias_p bb_p 110
rbn bias_n bb_n 110
cbp bb_p 0 {bb_capacitance}
cbn bb_n 0 {bb_capacitance}

* Output load
clp out_p 0 1p
cln out_n 0 1p

.control
op

* Currents and levels at zero output
let cm_zero = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm))
* The bias source hangs on vdd, so the supply current already holds ibias
let supply = -1000 * i(vsup)
let input_cm = (v(src_p) + v(src_n)) / 2
let tail = 1e6 * @m.xota.xtp.msky130_fd_pr__pfet_01v8[id]
let pair = 1e6 * @m.xota.xip.msky130_fd_pr__pfet_01v8[id]
let network = tail - pair
let offset = 1000 * (v(out_p) - v(out_n))
echo "cm_zero_mv = $&cm_zero"
echo "offset_mv = $&offset"
set cm_zero = "$&cm_zero"
echo "current_ma = $&supply"
echo "input_cm_v = $&input_cm"
echo "tail_ua = $&tail"
echo "pair_ua = $&pair"
echo "network_ua = $&network"

* Print the saturation margin of every transistor
let least = 1e3
foreach dev xnb xnp xlp xln xsp xsn xdp xdn
  let vds = abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = 1000 * (vds - vdsat)
  echo "vds_{$dev}_v = $&vds"
  echo "vdsat_{$dev}_v = $&vdsat"
  echo "headroom_{$dev}_mv = $&margin"
  let least = min(least, margin)
end
foreach dev xpb xpcm xtp xtn xip xin xop xon
  let vds = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = 1000 * (vds - vdsat)
  echo "vds_{$dev}_v = $&vds"
  echo "vdsat_{$dev}_v = $&vdsat"
  echo "headroom_{$dev}_mv = $&margin"
  let least = min(least, margin)
end
foreach dev xeb xet xes xer
  let vds = abs(@m.xcm.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xcm.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = 1000 * (vds - vdsat)
  echo "vds_{$dev}_v = $&vds"
  echo "vdsat_{$dev}_v = $&vdsat"
  echo "headroom_{$dev}_mv = $&margin"
  let least = min(least, margin)
end
foreach dev xmd xmo
  let vds = abs(@m.xcm.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xcm.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = 1000 * (vds - vdsat)
  echo "vds_{$dev}_v = $&vds"
  echo "vdsat_{$dev}_v = $&vdsat"
  echo "headroom_{$dev}_mv = $&margin"
  let least = min(least, margin)
end
echo "headroom_mv = $&least"

* Drive the outputs to plus and minus 0.8 V differential
alter vbp dc = 0.329
alter vbn dc = 0.171
op
let cm_plus = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm))
let out_plus = v(out_p) - v(out_n)
echo "out_plus_v = $&out_plus"

* Keep every transistor in saturation at the swing as well
let least = 1e3
foreach dev xnb xnp xlp xln xsp xsn xdp xdn
  let margin = 1000 * (abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  let least = min(least, margin)
end
foreach dev xpb xpcm xtp xtn xip xin xop xon
  let margin = 1000 * (abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  let least = min(least, margin)
end
foreach dev xeb xet xes xer
  let margin = 1000 * (abs(@m.xcm.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcm.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  let least = min(least, margin)
end
foreach dev xmd xmo
  let margin = 1000 * (abs(@m.xcm.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcm.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  let least = min(least, margin)
end
set swing_plus = "$&least"
set cm_plus = "$&cm_plus"

* Lengthen one sense branch by 1 % at the same point
alter rmis = 236
op
let mismatch = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm)) - $cm_plus
echo "sense_mismatch_mv = $&mismatch"

alter rmis = 1m
alter vbp dc = 0.171
alter vbn dc = 0.329
op
let cm_minus = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm))
let out_minus = v(out_p) - v(out_n)
echo "out_minus_v = $&out_minus"

* Take the least margin over both swings
let least = 1e3
foreach dev xnb xnp xlp xln xsp xsn xdp xdn
  let margin = 1000 * (abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  let least = min(least, margin)
end
foreach dev xpb xpcm xtp xtn xip xin xop xon
  let margin = 1000 * (abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  let least = min(least, margin)
end
foreach dev xeb xet xes xer
  let margin = 1000 * (abs(@m.xcm.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcm.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  let least = min(least, margin)
end
foreach dev xmd xmo
  let margin = 1000 * (abs(@m.xcm.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcm.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  let least = min(least, margin)
end
let least = min(least, $swing_plus)
echo "swing_headroom_mv = $&least"
echo "cm_plus_mv = $cm_plus"
echo "cm_minus_mv = $&cm_minus"
let worst = max(abs(cm_minus), max(abs($cm_plus), abs($cm_zero)))
echo "cm_error_mv = $&worst"
.endc
.end
