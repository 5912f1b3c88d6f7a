# expect: mixer.finger_width: 400nm is narrower than the 420nm minimum

[mixer]
finger_width = "0.4u"
length = "150n"
fingers = 12
gate_delay = "9.5ps"
