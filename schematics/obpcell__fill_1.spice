* obpcell__fill_1: filler, no devices. Hand-written LVS reference.
.subckt obpcell__fill_1 VGND VNB VPB VPWR
.ends
