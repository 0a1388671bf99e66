* obpcell__tap_2: well and substrate taps, no devices. Hand-written LVS reference.
.subckt obpcell__tap_2 VGND VPWR
.ends
