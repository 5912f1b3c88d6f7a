# expect: slice.duty: 0.2501 is outside (0, 0.25]

[slice]
supply = "1.8V"
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.2501
lo_min = "100MHz"
lo_max = "300MHz"
lo_edge = "50ps"
load = "1pF"
bias_current = "20uA"
