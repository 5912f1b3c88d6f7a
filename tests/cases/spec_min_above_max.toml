# expect: rows.gain: min 16 is above max 10

[rows]
gain = { min = "16dB", max = "10dB" }
bandwidth = { min = "10MHz" }
iip3 = { min = "3dBm" }
phase_margin = { min = "55deg" }
cm_error = { max = "30mV" }
ota_current = { max = "3mA" }
