# expect: slice.supply
# A 1.2 V supply, which no corner of the limits file runs at. The sizing
# would follow the limits file's 1.8 V corners without a word.

[slice]
supply = "1.2V"
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.25
lo_min = "100MHz"
lo_max = "300MHz"
lo_edge = "50ps"
load = "1pF"
bias_current = "20uA"
