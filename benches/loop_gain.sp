* loop_gain: differential and common-mode loop gain of the series-feedback amplifier

* Each loop is broken with a 0 V source and a current source, Tian's two
* injections, combined as Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2), which
* is exact whatever the impedances at the break. The differential break lies
* between the OTA's outputs (x) and the network (y), with the 1 pF load on
* the OTA's side; the common-mode break lies at cmc between if_cmfb (x) and
* if_ota (y). if_cmfb is fed from the OTA's ibias_cm alone.
xota bb_p bb_n src_p src_n out_p out_n cmc_y ibias ibias_cm vdd 0 if_ota
xfb src_p src_n fb_p fb_n 0 if_feedback
xcm out_p out_n vcm cmc_x ibias_cm vdd 0 if_cmfb

vsup vdd 0 {vdd}
vref vcm 0 {vcm_level}
ib vdd ibias 20u

* Probes
vzp fb_p out_p dc 0 ac 0
vzn fb_n out_n dc 0 ac 0
izp 0 fb_p dc 0 ac 0
izn 0 fb_n dc 0 ac 0
vzc cmc_y cmc_x dc 0 ac 0
izc 0 cmc_y dc 0 ac 0

* Tail current from a replica of the OTA on its own 20 uA bias. Its pair is
* cut off and its sources, cmc and ibias_cm are held at the levels of xota,
* so the replica's tail feeds vtail alone. A device probe of xota.xtp would
* fail on an extracted netlist, because sign-off renumbers its devices.
xrep vdd vdd rep_src_p rep_src_n rep_out_p rep_out_n rep_cmc ibias_rep rep_ibias_cm vdd 0 if_ota
ibr vdd ibias_rep 20u
vtail rep_src_p rep_hold_p 0
ehp rep_hold_p 0 src_p 0 1
ehn rep_src_n 0 src_n 0 1
ehc rep_cmc 0 cmc_y 0 1
ehb rep_ibias_cm 0 ibias_cm 0 1

* Holds cmc in the network's own common-mode loop, so that loop is measured
* alone; 1 fF leaves the other runs as they are
chold cmc_y 0 1f

.param cload=1p

* Capacitor nodes: the sized baseband capacitor and the mixer's equivalent
* source of 110 ohm to 0.25 V, so every node has its DC path
vbp bias_p 0 0.25
vbn bias_n 0 0.25
rbp bias_p bb_p 110
rbn bias_n bb_n 110
xcbp bb_p 0 bb_cap
xcbn bb_n 0 bb_cap
clp out_p 0 {cload}
cln out_n 0 {cload}

* The sizer's predictions at this run's corner, told apart by its supply
.param pick_ss = {vdd < 1.7}
.param pick_ff = {vdd > 1.9}
.csparam pm_predicted = {pick_ss ? pm_deg_predicted_ss_hot : pick_ff ? pm_deg_predicted_ff_cold : pm_deg_predicted_tt}
.csparam cm_pm_predicted = {pick_ss ? cm_pm_deg_predicted_ss_hot : pick_ff ? cm_pm_deg_predicted_ff_cold : cm_pm_deg_predicted_tt}
.csparam gain_5mhz_predicted = {pick_ss ? gain_5mhz_db_predicted_ss_hot : pick_ff ? gain_5mhz_db_predicted_ff_cold : gain_5mhz_db_predicted_tt}
.csparam input_cm_predicted = {pick_ss ? input_cm_v_predicted_ss_hot : pick_ff ? input_cm_v_predicted_ff_cold : input_cm_v_predicted_tt}
.csparam tail_predicted = {pick_ss ? tail_ua_predicted_ss_hot : pick_ff ? tail_ua_predicted_ff_cold : tail_ua_predicted_tt}

.control
op
let input_cm = (v(src_p) + v(src_n)) / 2
let tail = 1e6 * i(vtail)
let input_cm_error = 1000 * abs(input_cm - input_cm_predicted)
echo "input_cm_v = $&input_cm"
echo "input_cm_predicted_v = $&input_cm_predicted"
echo "input_cm_error_mv = $&input_cm_error"
echo "tail_ua = $&tail"
echo "tail_predicted_ua = $&tail_predicted"

* Differential: voltage run, then current run; every sweep starts at 10 Hz,
* below the pole at cmc, so the loop there shows its DC gain
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 50 10 2g
let tv_dm = -(v(out_p) - v(out_n)) / (v(fb_p) - v(fb_n))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 50 10 2g
let ix = (-i(vzp) + i(vzn)) / 2
let ti_dm = -ix / (ix + 1)

* Common mode at the outputs: the network's own loop, cmc held
alter chold = 1
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 0
ac dec 50 10 2g
let tv_net = -(v(out_p) + v(out_n)) / (v(fb_p) + v(fb_n))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 0
ac dec 50 10 2g
let ix = (-i(vzp) - i(vzn)) / 2
let ti_net = -ix / (ix + 1)

* Common mode at cmc: the error amplifier's loop, the network's loop closed
alter chold = 1f
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 50 10 2g
let tv_cmc = -v(cmc_x) / v(cmc_y)
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 50 10 2g
let ix = -i(vzc)
let ti_cmc = -ix / (ix + 1)

* Combine and read the margins
let t_dm = (ac1.tv_dm * ac2.ti_dm - 1) / (ac1.tv_dm + ac2.ti_dm + 2)
let t_net = (ac3.tv_net * ac4.ti_net - 1) / (ac3.tv_net + ac4.ti_net + 2)
let t_cmc = (ac5.tv_cmc * ti_cmc - 1) / (ac5.tv_cmc + ti_cmc + 2)
let dm_db = db(t_dm)
let dm_deg = 180 / pi * cph(t_dm)
let tv_db = db(ac1.tv_dm)
let tv_deg = 180 / pi * cph(ac1.tv_dm)
let net_db = db(t_net)
let net_deg = 180 / pi * cph(t_net)
let cmc_db = db(t_cmc)
let cmc_deg = 180 / pi * cph(t_cmc)
meas ac g1 find dm_db at=1e6
meas ac g5 find dm_db at=5e6
meas ac crossover when dm_db=0 fall=1
meas ac dm_phase find dm_deg when dm_db=0 fall=1
meas ac tv_crossover when tv_db=0 fall=1
meas ac tv_phase find tv_deg when tv_db=0 fall=1
meas ac net_crossover when net_db=0 fall=1
meas ac net_phase find net_deg when net_db=0 fall=1
meas ac cmc_crossover when cmc_db=0 fall=1
meas ac cmc_phase find cmc_deg when cmc_db=0 fall=1
meas ac cmc_dc_db find cmc_db at=10
meas ac cmc_100khz_db find cmc_db at=100e3
let cmc_3db = cmc_dc_db - 3
meas ac cmc_pole when cmc_db=$&cmc_3db fall=1

* A margin is 180 degrees plus the phase at crossover, the phase taken in
* (-360, 0]; the common-mode margin is the lower of the two loops'
let pm = 180 + dm_phase - 360 * ceil(dm_phase / 360)
let pm_tv = 180 + tv_phase - 360 * ceil(tv_phase / 360)
let pm_net = 180 + net_phase - 360 * ceil(net_phase / 360)
let pm_cmc = 180 + cmc_phase - 360 * ceil(cmc_phase / 360)
let cm_pm = min(pm_net, pm_cmc)
let crossover_mhz = crossover / 1e6
let tv_crossover_mhz = tv_crossover / 1e6
let net_crossover_mhz = net_crossover / 1e6
let cmc_crossover_mhz = cmc_crossover / 1e6
echo "gain_1mhz_db = $&g1"
echo "gain_5mhz_db = $&g5"
echo "gain_5mhz_predicted_db = $&gain_5mhz_predicted"
echo "pm_deg = $&pm"
echo "pm_predicted_deg = $&pm_predicted"
echo "crossover_mhz = $&crossover_mhz"
echo "pm_voltage_injection_deg = $&pm_tv"
echo "crossover_voltage_injection_mhz = $&tv_crossover_mhz"
echo "cm_pm_deg = $&cm_pm"
echo "cm_pm_predicted_deg = $&cm_pm_predicted"
echo "cm_pm_net_deg = $&pm_net"
echo "cm_net_crossover_mhz = $&net_crossover_mhz"
echo "cm_pm_cmc_deg = $&pm_cmc"
echo "cm_cmc_crossover_mhz = $&cmc_crossover_mhz"
echo "cm_cmc_dc_db = $&cmc_dc_db"
echo "cm_cmc_gain_100khz_db = $&cmc_100khz_db"
let cmc_pole_khz = cmc_pole / 1e3
echo "cm_cmc_pole_khz = $&cmc_pole_khz"
.endc
.end
