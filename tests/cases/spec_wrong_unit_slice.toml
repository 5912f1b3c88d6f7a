# expect: slice.load: expected a capacitance (such as 65p or 65pF), got "1pohm", which is a resistance

[slice]
supply = "1.8V"
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.25
lo_min = "100MHz"
lo_max = "300MHz"
lo_edge = "50ps"
load = "1pohm"
bias_current = "20uA"
