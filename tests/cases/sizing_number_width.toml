# expect: mixer.finger_width: invalid type: floating point `0.000007`, expected a length (such as 7u or 150n) as a string

[mixer]
finger_width = 7e-6
length = "150n"
fingers = 12
gate_delay = "9.5ps"
