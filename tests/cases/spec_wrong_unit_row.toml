# expect: rows.bandwidth.min: expected a frequency (such as 200M or 200MHz), got "10mV", which is a voltage

[rows]
gain = { min = "10dB", max = "16dB" }
bandwidth = { min = "10mV" }
iip3 = { min = "3dBm" }
phase_margin = { min = "55deg" }
cm_error = { max = "30mV" }
ota_current = { max = "3mA" }
