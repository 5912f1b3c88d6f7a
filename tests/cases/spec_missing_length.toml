# expect: mixer: missing field `length`

[mixer]
finger_width = "7u"
fingers = 17
