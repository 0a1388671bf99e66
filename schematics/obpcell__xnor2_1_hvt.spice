* obpcell__xnor2_1_hvt: Y = (A&B)|(!A&!B): nand2(A, B) onto n1, then oai21 with A1=A, A2=B, B1=n1. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__xnor2_1_hvt A B Y VGND VNB VPB VPWR
* stage 0, nand2: nfets in series n1 - A - m0 - B - VGND; A and B pfets in parallel from n1 to VPWR
XMN0A n1 A m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B m0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0B n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1, oai21: A and B nfets in parallel from Y to m1, the n1 nfet from m1 to VGND;
* pfets Y - A - p1 - B - VPWR in series beside the n1 pfet Y - VPWR
XMN1A Y A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1B Y B m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1C m1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1A Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP1B p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP1C Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends
