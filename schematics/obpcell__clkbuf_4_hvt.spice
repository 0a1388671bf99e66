* obpcell__clkbuf_4_hvt: X = A for clock trees, an inverter driving a three-finger inverter, pfets 2.4 times the nfets for equal rise and fall. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__clkbuf_4_hvt A X VGND VNB VPB VPWR
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN2a X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN2b X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN2c X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP2a X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.465 l=0.15
XMP2b X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.465 l=0.15
XMP2c X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.465 l=0.15
.ends
