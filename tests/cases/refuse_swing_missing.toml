# expect: targets.swing
# The output swing, from which vcm and the second-stage sources are sized,
# is left out.

[targets]
switch_ron = "13.5ohm"
mixer_pole = "35MHz"
gain = "13dB"
swing_margin = "75mV"
amplifier_current = "1.2mA"
loop_gain_1mhz = "28dB"
phase_margin = "62deg"
