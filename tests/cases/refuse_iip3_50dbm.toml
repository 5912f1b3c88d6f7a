# expect: iip3
# 50 dBm is 100 W from the 50 ohm source, 20 dB above the 30.5 dBm that the
# best corner (ff_cold) predicts.

[rows]
gain = { min = "10dB", max = "16dB" }
bandwidth = { min = "10MHz" }
iip3 = { min = "50dBm" }
phase_margin = { min = "55deg" }
cm_error = { max = "30mV" }
ota_current = { max = "3mA" }
switch_ron = { max = "14ohm" }
mixer_loss = { max = "1dB", stretch = true }
cm_loop_margin = { min = "45deg" }
cm_step_overshoot = { max = "20%" }
startup = { max = "30mV" }
loop_gain_5mhz = { min = "15dB", stretch = true }
noise_figure = { max = "6.5dB", stretch = true }
