# expect: mixer.colour: unknown field `colour`

[mixer]
finger_width = "7u"
length = "150n"
fingers = 17
colour = "red"
