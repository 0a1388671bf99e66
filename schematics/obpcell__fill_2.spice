* obpcell__fill_2: filler, no devices. Hand-written LVS reference.
.subckt obpcell__fill_2 VGND VNB VPB VPWR
.ends
