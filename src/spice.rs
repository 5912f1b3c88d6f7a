// spice
