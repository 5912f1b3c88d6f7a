# expect: mixer.finger_width: 100.005um is wider than 100um

[mixer]
finger_width = "100.005u"
length = "150n"
fingers = 12
gate_delay = "9.5ps"
