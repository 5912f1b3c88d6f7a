# expect: rows.iip3: no min or max

[rows]
gain = { min = "10dB", max = "16dB" }
bandwidth = { min = "10MHz" }
iip3 = {}
phase_margin = { min = "55deg" }
cm_error = { max = "30mV" }
ota_current = { max = "3mA" }
