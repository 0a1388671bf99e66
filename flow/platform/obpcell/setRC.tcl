# Layer and via resistance/capacitance for placement and global-route estimates
# (per-um values for sky130 metal; only estimates: the block is checked by DRC and LVS,
# its timing is not signed off here).
set_layer_rc -layer li1  -capacitance 1.50e-04 -resistance 7.18e-02
set_layer_rc -layer met1 -capacitance 1.72e-04 -resistance 8.93e-04
set_layer_rc -layer met2 -capacitance 1.36e-04 -resistance 8.93e-04
set_layer_rc -layer met3 -capacitance 2.15e-04 -resistance 1.57e-04
set_layer_rc -layer met4 -capacitance 1.48e-04 -resistance 1.57e-04
set_layer_rc -layer met5 -capacitance 1.54e-04 -resistance 1.78e-05
set_layer_rc -via mcon -resistance 9.25e-03
set_layer_rc -via via  -resistance 4.50e-03
set_layer_rc -via via2 -resistance 3.37e-03
set_layer_rc -via via3 -resistance 3.77e-04
set_layer_rc -via via4 -resistance 5.80e-06
set_wire_rc -signal -layer met1
set_wire_rc -clock  -layer met3
