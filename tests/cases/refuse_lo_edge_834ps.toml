# expect: slice.lo_edge
# LO edges just longer than the 833 ps quarter period at 300 MHz.

[slice]
supply = "1.8V"
source_resistance = "50ohm"
source_level = "0.25V"
duty = 0.25
lo_min = "100MHz"
lo_max = "300MHz"
lo_edge = "834ps"
load = "1pF"
bias_current = "20uA"
