* obpcell__maj3_1: X = (A&B)|(A&C)|(B&C): nand2(A, B) onto t1, oai21(A, B, C) onto t2, nand2(t1, t2) onto X. Hand-written LVS reference.
.subckt obpcell__maj3_1 A B C X VGND VNB VPB VPWR
* stage 0, nand2: nfets in series t1 - A - m0 - B - VGND; A and B pfets in parallel from t1 to VPWR
XMN0A t1 A m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B m0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A t1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP0B t1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 1, oai21: A and B nfets in parallel from t2 to m1, the C nfet from m1 to VGND;
* pfets t2 - A - p1 - B - VPWR in series beside the C pfet t2 - VPWR
XMN1A t2 A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B t2 B m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1C m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1A t2 A p1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP1B p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP1C t2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* stage 2, nand2: nfets in series X - t1 - m2 - t2 - VGND; t1 and t2 pfets in parallel from X to VPWR
XMN2A X t1 m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2B m2 t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2A X t1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2B X t2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
