* obpcell__ha_1_hvt: half adder, SUM = A^B, COUT = A&B: nor2(A, B) onto n2, aoi21(A, B, n2) onto SUM, nor2(SUM, n2) onto COUT. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__ha_1_hvt A B COUT SUM VGND VNB VPB VPWR
* stage 0, nor2: A and B nfets in parallel from n2 to VGND; pfets in series VPWR - B - p0 - A - n2
XMN0A n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A n2 A p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP0B p0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* stage 1, aoi21: SUM - A - m1 - B - VGND in series beside the n2 nfet SUM - VGND;
* A and B pfets in parallel from SUM to p1, the n2 pfet from p1 to VPWR
XMN1A SUM A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1B m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1C SUM n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1A SUM A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP1B SUM B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP1C p1 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
* stage 2, nor2: SUM and n2 nfets in parallel from COUT to VGND; pfets in series VPWR - n2 - p2 - SUM - COUT
XMN2A COUT SUM VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2B COUT n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2A COUT SUM p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP2B p2 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends
