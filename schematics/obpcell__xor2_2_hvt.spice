* obpcell__xor2_2_hvt: X = (A&!B)|(!A&B), drive 2: nand2(A, B) onto n1, oai21(A, B, n1) onto xn (the xnor2), a two-finger inverter xn -> X. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__xor2_2_hvt A B X VGND VNB VPB VPWR
* stage 0, nand2: nfets in series n1 - A - m0 - B - VGND; A and B pfets in parallel from n1 to VPWR
XMN0A n1 A m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B m0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0B n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1, oai21: A and B nfets in parallel from xn to m1, the n1 nfet from m1 to VGND;
* pfets xn - A - p1 - B - VPWR in series beside the n1 pfet xn - VPWR
XMN1A xn A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B xn B m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1C m1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1A xn A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP1B p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP1C xn n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* stage 2, inverter of two fingers: xn -> X
XMN2A X xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2B X xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2A X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2B X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
