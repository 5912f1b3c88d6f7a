# expect: rows.gain.stretch: gain is a binding row in the limits

[rows]
gain = { min = "10dB", max = "16dB", stretch = true }
bandwidth = { min = "10MHz" }
iip3 = { min = "3dBm" }
phase_margin = { min = "55deg" }
cm_error = { max = "30mV" }
ota_current = { max = "3mA" }
