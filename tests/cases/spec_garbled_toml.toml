# expect: (line 4)

[mixer]
finger_width = "7u
length = "150n"
fingers = 17
