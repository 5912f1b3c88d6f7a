# expect: mixer.length: 152nm is off the 5 nm layout grid

[mixer]
finger_width = "7u"
length = "152n"
fingers = 12
gate_delay = "9.5ps"
