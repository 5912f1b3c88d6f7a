* tones: in-band IIP3 of the series-feedback candidate alone

* Tones at 1.0 and 1.2 MHz from ideal sources at the capacitor nodes, 40 mV
* differential each. The window of 5 us after 1 us of settling holds a whole
* number of periods of every tone and product.
.param tone=20m

xota bb_p bb_n src_p src_n out_p out_n cmc ibias ibias_cm vdd 0 if_ota
xfb src_p src_n out_p out_n 0 if_feedback
xcm out_p out_n vcm cmc ibias_cm vdd 0 if_cmfb

vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ib vdd ibias 20u

* Two tones on each side
vp1 bb_p mid_p dc 0.25 sin(0.25 {tone} 1.0e6)
vp2 mid_p 0 dc 0 sin(0 {tone} 1.2e6)
vn1 bb_n mid_n dc 0.25 sin(0.25 {-tone} 1.0e6)
vn2 mid_n 0 dc 0 sin(0 {-tone} 1.2e6)
clp out_p 0 1p
cln out_n 0 1p

.options reltol=1e-6 abstol=1e-13 vntol=1e-9
.save v(out_p) v(out_n) v(src_p) v(src_n) @m.xota.xtp.msky130_fd_pr__pfet_01v8[id]
.tran 2n 6u 1u 2n

.control
run

* Print the operating point over the window
let input_cm = mean((v(src_p) + v(src_n)) / 2)
let tail = 1e6 * mean(@m.xota.xtp.msky130_fd_pr__pfet_01v8[id])
echo "input_cm_v = $&input_cm"
echo "tail_ua = $&tail"

linearize v(out_p) v(out_n)

* Drop the last sample, so the 2500 left span the window exactly once
let vo = (v(out_p) - v(out_n))[0,2499]
let wt = 2 * pi * 1e6 * time[0,2499]

* Take each component over the window
let low = sqrt(mean(vo * cos(0.8 * wt))^2 + mean(vo * sin(0.8 * wt))^2)
let first = sqrt(mean(vo * cos(wt))^2 + mean(vo * sin(wt))^2)
let second = sqrt(mean(vo * cos(1.2 * wt))^2 + mean(vo * sin(1.2 * wt))^2)
let high = sqrt(mean(vo * cos(1.4 * wt))^2 + mean(vo * sin(1.4 * wt))^2)
let fund = first + second
let im3 = low + high
let im3_dbc = 20 * log10(im3 / fund)
let out_tone_mv = 1000 * fund

* Refer to the source EMF through the kernel loss, into 100 ohm differential
let tone_in = 2 * 0.02
let amp_iip3 = tone_in * 10^(-im3_dbc / 40)
let emf = amp_iip3 / 0.9003163
let iip3_dbm = 10 * log10(emf^2 / 800 / 1e-3)
echo "im3_dbc = $&im3_dbc"
echo "out_tone_mv = $&out_tone_mv"
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
