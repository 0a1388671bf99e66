* obpcell__mux2_1: X = S ? A1 : A0: an inverter S -> sb, aoi22(A0&sb | A1&S) onto n1, an inverter n1 -> X. Hand-written LVS reference.
.subckt obpcell__mux2_1 A0 A1 S X VGND VNB VPB VPWR
* stage 0, inverter: S -> sb
XMN0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 1, aoi22: n1 - A0 - m1 - sb - VGND and n1 - A1 - m2 - S - VGND in series;
* the A0 and sb pfets in parallel from n1 to p1, the A1 and S pfets in parallel from p1 to VPWR
XMN1A0 n1 A0 m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1SB m1 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1A1 n1 A1 m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1S m2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1A0 n1 A0 p1 VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMP1SB n1 sb p1 VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMP1A1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMP1S p1 S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
* stage 2, inverter: n1 -> X
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
