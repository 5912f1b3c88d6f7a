# expect: mixer.length: 130nm is shorter than the 150nm minimum

[mixer]
finger_width = "7u"
length = "0.13u"
fingers = 12
gate_delay = "9.5ps"
