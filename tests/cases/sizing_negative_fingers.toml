# expect: mixer.fingers: invalid value: integer `-1`

[mixer]
finger_width = "7u"
length = "150n"
fingers = -1
gate_delay = "9.5ps"
