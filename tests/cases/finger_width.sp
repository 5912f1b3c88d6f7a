* finger_width: current density of wide fingers at the 7 um table's VGS

* The caller gives the kit's library line at the corner's process, .temp and
* .param corner after the title, where corner is 0 for tt, 1 for ss_hot and
* 2 for ff_cold. Each VGS was read from the 7 um table of its corner, with ID/W
* interpolated on a log scale as the sizer does. Note that ngspice puts the
* 7 um finger in the kit's 5 to 7 um width bin and the wider fingers in the
* 7 to 1010 um bin. A finger's label is its width with the point written as
* an underscore (59_02 for 59.02 um), and each width is read back from its
* device.
.param vgs_input={corner == 1 ? 1.04094 : corner == 2 ? 1.25184 : 1.17103}
.param vgs_driver={corner == 1 ? 0.71868 : corner == 2 ? 0.74657 : 0.73454}
.param vgs_load={corner == 1 ? 0.71022 : corner == 2 ? 0.73859 : 0.72751}

* Bias the input pair and tail fingers, pfet_01v8 at L = 0.5 um and |VDS| = 0.45 V
vg_input g_input 0 {-vgs_input}
vd_input d_input 0 -0.45
xinput_7 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=7 l=0.5
xinput_14 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=14 l=0.5
xinput_21 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=21 l=0.5
xinput_28 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=28 l=0.5
xinput_31_5 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=31.5 l=0.5
xinput_35 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=35 l=0.5
xinput_37_75 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=37.75 l=0.5
xinput_42 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=42 l=0.5
xinput_49 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=49 l=0.5
xinput_56 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=56 l=0.5
xinput_59_02 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=59.02 l=0.5
xinput_63 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=63 l=0.5

* Bias the second-stage drivers, nfet_01v8 at L = 0.5 um and VDS = 0.9 V
vg_driver g_driver 0 {vgs_driver}
vd_driver d_driver 0 0.9
xdriver_7 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.5
xdriver_14 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.5
xdriver_21 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.5
xdriver_28 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.5
xdriver_31_5 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=31.5 l=0.5
xdriver_35 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.5
xdriver_37_75 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=37.75 l=0.5
xdriver_42 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=42 l=0.5
xdriver_49 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=49 l=0.5
xdriver_56 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=56 l=0.5
xdriver_59_02 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=59.02 l=0.5
xdriver_63 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=63 l=0.5

* Bias the loads, nfet_01v8 at L = 1 um and VDS = 0.45 V
vg_load g_load 0 {vgs_load}
vd_load d_load 0 0.45
xload_7 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1
xload_14 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1
xload_21 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=21 l=1
xload_28 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=28 l=1
xload_35 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=35 l=1

* Mirror a 21 um diode at 60 uA into the tails' and sources' fingers, pfet_01v8
* at L = 0.5 um and |VDS| = 0.45 V
ibias_mirror g_mirror 0 60u
xdiode_21 g_mirror g_mirror 0 0 sky130_fd_pr__pfet_01v8 w=21 l=0.5
vd_mirror d_mirror 0 -0.45
vtail_63 d_mirror d_tail_63 0
xtail_63 d_tail_63 g_mirror 0 0 sky130_fd_pr__pfet_01v8 w=63 l=0.5 m=2
vtail_21 d_mirror d_tail_21 0
xtail_21 d_tail_21 g_mirror 0 0 sky130_fd_pr__pfet_01v8 w=21 l=0.5 m=6
vsource_31_5 d_mirror d_source_31_5 0
xsource_31_5 d_source_31_5 g_mirror 0 0 sky130_fd_pr__pfet_01v8 w=31.5 l=0.5 m=2
vsource_21 d_mirror d_source_21 0
xsource_21 d_source_21 g_mirror 0 0 sky130_fd_pr__pfet_01v8 w=21 l=0.5 m=3

.control
set num_threads=1
op

* Print the bias of each group
let vgs = abs(v(g_input))
echo "input_vgs_v = $&vgs"
let vgs = v(g_driver)
echo "driver_vgs_v = $&vgs"
let vgs = v(g_load)
echo "load_vgs_v = $&vgs"

* Compare each input finger with the 7 um one and with 2.86 uA/um
let base = abs(@m.xinput_7.msky130_fd_pr__pfet_01v8[id]) / 7
foreach finger 7 14 21 28 31_5 35 37_75 42 49 56 59_02 63
  let width = 1e6 * @m.xinput_{$finger}.msky130_fd_pr__pfet_01v8[w]
  let id = abs(@m.xinput_{$finger}.msky130_fd_pr__pfet_01v8[id])
  let gm_id = @m.xinput_{$finger}.msky130_fd_pr__pfet_01v8[gm] / id
  let density = id / width
  let to_narrow = density / base
  let to_table = density / 2.86e-6
  echo "input_w{$finger}_width_um = $&width"
  echo "input_w{$finger}_density_a_per_um = $&density"
  echo "input_w{$finger}_to_7um = $&to_narrow"
  echo "input_w{$finger}_to_table = $&to_table"
  echo "input_w{$finger}_gm_id_per_v = $&gm_id"
end

* Compare the drivers with 4.4 uA/um
let base = @m.xdriver_7.msky130_fd_pr__nfet_01v8[id] / 7
foreach finger 7 14 21 28 31_5 35 37_75 42 49 56 59_02 63
  let width = 1e6 * @m.xdriver_{$finger}.msky130_fd_pr__nfet_01v8[w]
  let id = @m.xdriver_{$finger}.msky130_fd_pr__nfet_01v8[id]
  let gm_id = @m.xdriver_{$finger}.msky130_fd_pr__nfet_01v8[gm] / id
  let density = id / width
  let to_narrow = density / base
  let to_table = density / 4.4e-6
  echo "driver_w{$finger}_width_um = $&width"
  echo "driver_w{$finger}_density_a_per_um = $&density"
  echo "driver_w{$finger}_to_7um = $&to_narrow"
  echo "driver_w{$finger}_to_table = $&to_table"
  echo "driver_w{$finger}_gm_id_per_v = $&gm_id"
end

* Compare the loads with 2.9 uA/um
let base = @m.xload_7.msky130_fd_pr__nfet_01v8[id] / 7
foreach finger 7 14 21 28 35
  let width = 1e6 * @m.xload_{$finger}.msky130_fd_pr__nfet_01v8[w]
  let id = @m.xload_{$finger}.msky130_fd_pr__nfet_01v8[id]
  let gm_id = @m.xload_{$finger}.msky130_fd_pr__nfet_01v8[gm] / id
  let density = id / width
  let to_narrow = density / base
  let to_table = density / 2.9e-6
  echo "load_w{$finger}_width_um = $&width"
  echo "load_w{$finger}_density_a_per_um = $&density"
  echo "load_w{$finger}_to_7um = $&to_narrow"
  echo "load_w{$finger}_to_table = $&to_table"
  echo "load_w{$finger}_gm_id_per_v = $&gm_id"
end
* Compare two 63 um tails with six 21 um ones, and two 31.5 um sources with three
let ratio = i(vtail_63) / i(vtail_21)
echo "mirror_tail_63_to_21 = $&ratio"
let ratio = i(vsource_31_5) / i(vsource_21)
echo "mirror_source_31_5_to_21 = $&ratio"
let vgs = abs(v(g_mirror))
echo "mirror_vgs_v = $&vgs"
.endc
.end
