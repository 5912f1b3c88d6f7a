# expect: invalid basic string (line 6)

[mixer]
finger_width = "7u
length = "150n"
fingers = 12
gate_delay = "9.5ps"
