# expect: targets.swing: expected a voltage (such as 250m or 0.25V), got "0.4.1V"

[targets]
switch_ron = "13.5ohm"
mixer_pole = "35MHz"
gain = "13dB"
swing = "0.4.1V"
swing_margin = "75mV"
amplifier_current = "1.2mA"
loop_gain_1mhz = "28dB"
phase_margin = "62deg"
