* finger_width: current density of wide fingers at the 7 um table's VGS

* The caller gives the kit's library line at the corner's process, .temp and
* .param corner after the title, where corner is 0 for tt, 1 for ss_hot and
* 2 for ff_cold. Each VGS was read from the 7 um table of its corner, with ID/W
* interpolated on a log scale as the sizer does. Note that ngspice puts the
* 7 um finger in the kit's 5 to 7 um width bin and the wider fingers in the
* 7 to 1010 um bin.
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
xinput_35 d_input g_input 0 0 sky130_fd_pr__pfet_01v8 w=35 l=0.5

* Bias the second-stage drivers, nfet_01v8 at L = 0.5 um and VDS = 0.9 V
vg_driver g_driver 0 {vgs_driver}
vd_driver d_driver 0 0.9
xdriver_7 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.5
xdriver_14 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.5
xdriver_21 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.5
xdriver_28 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.5
xdriver_35 d_driver g_driver 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.5

* Bias the loads, nfet_01v8 at L = 1 um and VDS = 0.45 V
vg_load g_load 0 {vgs_load}
vd_load d_load 0 0.45
xload_7 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1
xload_14 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1
xload_21 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=21 l=1
xload_28 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=28 l=1
xload_35 d_load g_load 0 0 sky130_fd_pr__nfet_01v8 w=35 l=1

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
foreach width 7 14 21 28 35
  let id = abs(@m.xinput_{$width}.msky130_fd_pr__pfet_01v8[id])
  let gm_id = @m.xinput_{$width}.msky130_fd_pr__pfet_01v8[gm] / id
  let density = id / $width
  let to_narrow = density / base
  let to_table = density / 2.86e-6
  echo "input_w{$width}_density_a_per_um = $&density"
  echo "input_w{$width}_to_7um = $&to_narrow"
  echo "input_w{$width}_to_table = $&to_table"
  echo "input_w{$width}_gm_id_per_v = $&gm_id"
end

* Compare the drivers with 4.4 uA/um
let base = @m.xdriver_7.msky130_fd_pr__nfet_01v8[id] / 7
foreach width 7 14 21 28 35
  let id = @m.xdriver_{$width}.msky130_fd_pr__nfet_01v8[id]
  let gm_id = @m.xdriver_{$width}.msky130_fd_pr__nfet_01v8[gm] / id
  let density = id / $width
  let to_narrow = density / base
  let to_table = density / 4.4e-6
  echo "driver_w{$width}_density_a_per_um = $&density"
  echo "driver_w{$width}_to_7um = $&to_narrow"
  echo "driver_w{$width}_to_table = $&to_table"
  echo "driver_w{$width}_gm_id_per_v = $&gm_id"
end

* Compare the loads with 2.9 uA/um
let base = @m.xload_7.msky130_fd_pr__nfet_01v8[id] / 7
foreach width 7 14 21 28 35
  let id = @m.xload_{$width}.msky130_fd_pr__nfet_01v8[id]
  let gm_id = @m.xload_{$width}.msky130_fd_pr__nfet_01v8[gm] / id
  let density = id / $width
  let to_narrow = density / base
  let to_table = density / 2.9e-6
  echo "load_w{$width}_density_a_per_um = $&density"
  echo "load_w{$width}_to_7um = $&to_narrow"
  echo "load_w{$width}_to_table = $&to_table"
  echo "load_w{$width}_gm_id_per_v = $&gm_id"
end
.endc
.end
