# expect: mixer.fingers: 65 is outside 1 to 64

[mixer]
finger_width = "7u"
length = "150n"
fingers = 65
gate_delay = "9.5ps"
