# expect: slice.lo_max: 90MHz is below lo_min 100MHz

[slice]
supply = "1.8V"
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.25
lo_min = "100MHz"
lo_max = "90MHz"
lo_edge = "50ps"
load = "1pF"
bias_current = "20uA"
