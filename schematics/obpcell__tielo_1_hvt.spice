* obpcell__tielo_1_hvt: LO = 0. The pfet is diode-connected and holds the nfet gate high. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__tielo_1_hvt LO VGND VNB VPB VPWR
XMP hi hi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
