# expect: slice.lo_edge
# LO edges of 2 ns, which leave no pulse at 200 MHz or 300 MHz.

[slice]
supply = "1.8V"
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.25
lo_min = "100MHz"
lo_max = "300MHz"
lo_edge = "2ns"
load = "1pF"
bias_current = "20uA"
