# expect: mixer: missing field `length`

[mixer]
finger_width = "7u"
fingers = 12
gate_delay = "9.5ps"
