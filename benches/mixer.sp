* mixer: conversion loss of iq_mixer into ideal baseband capacitors

* LO at 200 MHz. Each phase keeps to its own quarter period: a 50 ps rise,
* a flat top and a 50 ps fall, so the 50 % width is T/4 - 50 ps and two
* adjacent phases never conduct together. lo_0 is high at t = 0.
.param flo=200e6
.param tlo={1/flo}
.param tedge=50p
.param tflat={tlo/4 - 2*tedge}
.param fif=1e6
.param vcm=0.25
.param erf=20m
.param cbb=33p
.param tsettle=50n
.csparam erf_v={erf}
.csparam fif_v={fif}

xdut rf_p rf_n lo_0 lo_90 lo_180 lo_270 bb_0 bb_90 bb_180 bb_270 0 iq_mixer

* Source: differential EMF erf, 50 ohm each side, common mode at vcm
vsp src_p 0 sin({vcm} {erf/2} {flo+fif} 0 0 0)
vsn src_n 0 sin({vcm} {erf/2} {flo+fif} 0 0 180)
rsp src_p rf_p 50
rsn src_n rf_n 50

* LO phases
vlo0 lo_0 0 pulse({vdd} 0 {tlo/4 - 2*tedge} {tedge} {tedge} {3*tlo/4} {tlo})
vlo90 lo_90 0 pulse(0 {vdd} {tlo/4 - tedge} {tedge} {tedge} {tflat} {tlo})
vlo180 lo_180 0 pulse(0 {vdd} {tlo/2 - tedge} {tedge} {tedge} {tflat} {tlo})
vlo270 lo_270 0 pulse(0 {vdd} {3*tlo/4 - tedge} {tedge} {tedge} {tflat} {tlo})

* Baseband capacitors, started at the source common mode
c0 bb_0 0 {cbb}
c90 bb_90 0 {cbb}
c180 bb_180 0 {cbb}
c270 bb_270 0 {cbb}
.ic v(bb_0)=0.25 v(bb_90)=0.25 v(bb_180)=0.25 v(bb_270)=0.25

* Settle 50 ns (about 13 kernel time constants), then keep exactly one IF
* period. KLU and a saved pair of nodes keep the extracted
* run short, because the extracted cell holds several thousand resistors.
.options klu
.save v(bb_0) v(bb_180)
.tran 50p {tsettle + 1/fif} {tsettle} 50p

.control
run

* Take the IF component of the differential I voltage over the window
linearize v(bb_0) v(bb_180)
let vi = v(bb_0) - v(bb_180)
let wt = 2 * pi * fif_v * time
let re = 2 * mean(vi * cos(wt))
let im = 2 * mean(vi * sin(wt))
let amp = sqrt(re^2 + im^2)
let loss = 20 * log10(erf_v / amp)
echo "loss_db = $&loss"
let amp_mv = 1000 * amp
echo "i_amplitude_mv = $&amp_mv"
.endc
.end
