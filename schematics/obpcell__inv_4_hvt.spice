* obpcell__inv_4_hvt: Y = !A, three wide fingers each side. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__inv_4_hvt A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.465 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.465 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.465 l=0.15
.ends
