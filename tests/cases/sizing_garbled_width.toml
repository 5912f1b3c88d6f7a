# expect: mixer.finger_width: expected a length (such as 7u or 150n), got "6x5u"

[mixer]
finger_width = "6x5u"
length = "150n"
fingers = 12
gate_delay = "9.5ps"
