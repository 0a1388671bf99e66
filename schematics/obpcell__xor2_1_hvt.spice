* obpcell__xor2_1_hvt: X = (A&!B)|(!A&B): nor2(A, B) onto n1, then aoi21 with A1=A, A2=B, B1=n1. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__xor2_1_hvt A B X VGND VNB VPB VPWR
* stage 0, nor2: A and B nfets in parallel from n1 to VGND; pfets in series VPWR - B - p0 - A - n1
XMN0A n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A n1 A p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP0B p0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* stage 1, aoi21: X - A - m1 - B - VGND in series beside the n1 nfet X - VGND;
* A and B pfets in parallel from X to p1, the n1 pfet from p1 to VPWR
XMN1A X A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1B m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1C X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1A X A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP1B X B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP1C p1 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends
