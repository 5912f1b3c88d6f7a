# expect: ota_current
# Each second-stage source carries 1.5 times the 88 uA that swings 1 pF by
# 0.4 V at 35 MHz, so the four of the slice draw 0.53 mA before any first stage.

[rows]
gain = { min = "10dB", max = "16dB" }
bandwidth = { min = "10MHz" }
iip3 = { min = "3dBm" }
phase_margin = { min = "55deg" }
cm_error = { max = "30mV" }
ota_current = { max = "0.3mA" }
switch_ron = { max = "14ohm" }
mixer_loss = { max = "1dB", stretch = true }
cm_loop_margin = { min = "45deg" }
cm_step_overshoot = { max = "20%" }
startup = { max = "30mV" }
loop_gain_5mhz = { min = "15dB", stretch = true }
noise_figure = { max = "6.5dB", stretch = true }
