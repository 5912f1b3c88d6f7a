# expect: amplifier: unknown field `amplifier`, expected `mixer`

[mixer]
finger_width = "7u"
length = "150n"
fingers = 17

[amplifier]
gain = "12dB"
