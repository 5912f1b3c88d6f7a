# expect: slice: missing field `load`

[slice]
supply = "1.8V"
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.25
lo_min = "100MHz"
lo_max = "300MHz"
lo_edge = "50ps"
bias_current = "20uA"
