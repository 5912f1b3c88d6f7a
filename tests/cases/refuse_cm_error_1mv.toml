# expect: cm_error
# The common-mode loop leaves 2.3 to 5.5 mV over the corners, so 1 mV is
# under half the least corner's error.

[rows]
gain = { min = "10dB", max = "16dB" }
bandwidth = { min = "10MHz" }
iip3 = { min = "3dBm" }
phase_margin = { min = "55deg" }
cm_error = { max = "1mV" }
ota_current = { max = "3mA" }
switch_ron = { max = "14ohm" }
mixer_loss = { max = "1dB", stretch = true }
cm_loop_margin = { min = "45deg" }
cm_step_overshoot = { max = "20%" }
startup = { max = "30mV" }
loop_gain_5mhz = { min = "15dB", stretch = true }
noise_figure = { max = "6.5dB", stretch = true }
