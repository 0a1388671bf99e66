* obpcell__tiehi_1_hvt: HI = 1. The nfet is diode-connected and holds the pfet gate low. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__tiehi_1_hvt HI VGND VNB VPB VPWR
XMN lo lo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
