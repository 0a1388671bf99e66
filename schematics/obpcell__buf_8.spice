* obpcell__buf_8: X = A, a two-finger inverter driving a six-finger inverter, wide fingers. Hand-written LVS reference.
.subckt obpcell__buf_8 A X VGND VNB VPB VPWR
XMN1a n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMN1b n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMP1a n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.465 l=0.15
XMP1b n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.465 l=0.15
XMN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMN2c X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMN2d X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMN2e X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMN2f X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XMP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.465 l=0.15
XMP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.465 l=0.15
XMP2c X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.465 l=0.15
XMP2d X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.465 l=0.15
XMP2e X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.465 l=0.15
XMP2f X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.465 l=0.15
.ends
