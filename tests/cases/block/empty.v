// Case: an empty netlist; fails
