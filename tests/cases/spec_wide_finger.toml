# expect: mixer.finger_width: 7.5um is wider than 7um

[mixer]
finger_width = "7.5u"
length = "150n"
fingers = 17
