# expect: mixer.length: expected a length (such as 7u or 150n), got ""

[mixer]
finger_width = "7u"
length = ""
fingers = 12
gate_delay = "9.5ps"
