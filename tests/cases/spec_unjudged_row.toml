# expect: rows.iq_mismatch: cannot judge iq_mismatch

[rows]
gain = { min = "10dB", max = "16dB" }
bandwidth = { min = "10MHz" }
iip3 = { min = "3dBm" }
phase_margin = { min = "55deg" }
cm_error = { max = "30mV" }
ota_current = { max = "3mA" }
iq_mismatch = { max = "0.1dB", stretch = true }
