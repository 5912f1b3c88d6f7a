# expect: rows.cm_error: missing; every binding row is required

[rows]
gain = { min = "10dB", max = "16dB" }
bandwidth = { min = "10MHz" }
iip3 = { min = "3dBm" }
phase_margin = { min = "55deg" }
ota_current = { max = "3mA" }
