# expect: slice.supply
# A supply just under the 1.8 V of the typical corner.

[slice]
supply = "1.79V"
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.25
lo_min = "100MHz"
lo_max = "300MHz"
lo_edge = "50ps"
load = "1pF"
bias_current = "20uA"
