# expect: slice.supply: invalid type: floating point `1.8`

[slice]
supply = 1.8
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.25
lo_min = "100MHz"
lo_max = "300MHz"
lo_edge = "50ps"
load = "1pF"
bias_current = "20uA"
