# expect: mixer.finger_width: expected a length (such as 7u or 150n), got "5kohm", which is a resistance

[mixer]
finger_width = "5kohm"
length = "150n"
fingers = 12
gate_delay = "9.5ps"
