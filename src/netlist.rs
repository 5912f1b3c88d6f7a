// netlist
