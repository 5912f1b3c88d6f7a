# expect: mixer.finger_width: 6.999um is off the 5 nm layout grid

[mixer]
finger_width = "6.999u"
length = "150n"
fingers = 12
gate_delay = "9.5ps"
