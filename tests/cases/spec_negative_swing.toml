# expect: targets.swing: -0.4 is not above zero

[targets]
switch_ron = "13.5ohm"
mixer_pole = "35MHz"
gain = "13dB"
swing = "-0.4V"
swing_margin = "75mV"
amplifier_current = "1.2mA"
loop_gain_1mhz = "28dB"
phase_margin = "62deg"
