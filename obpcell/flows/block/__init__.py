"""The routed test block: netlist, OpenROAD flow, GDS merge, DRC and LVS of the result."""
