* obpcell__fa_1_hvt: full adder, COUT = (A&B)|(CIN&(A|B)), SUM = A^B^CIN: nor2(A, B) onto n1, aoi21(A, B, n1) onto p
* (= A^B), nor2(p, n1) onto g (= A&B), aoi21(p, CIN, g) onto cb, inverter cb onto COUT, nor2(p, CIN) onto n2,
* aoi21(p, CIN, n2) onto SUM (= p^CIN). Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
.subckt obpcell__fa_1_hvt A B CIN COUT SUM VGND VNB VPB VPWR
* stage 0, nor2: A and B nfets in parallel from n1 to VGND; pfets in series n1 - A - q0 - B - VPWR
XMN0A n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A n1 A q0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP0B q0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* stage 1, aoi21: p - A - m1 - B - VGND beside the n1 nfet p - VGND; A and B pfets in parallel
* from p to q1, the n1 pfet from q1 to VPWR
XMN1A p A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1C p n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1A p A q1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP1B p B q1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP1C q1 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* stage 2, nor2: p and n1 nfets in parallel from g to VGND; pfets in series g - p - q2 - n1 - VPWR
XMN2A g p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B g n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A g p q2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP2B q2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* stage 3, aoi21: cb - p - m3 - CIN - VGND beside the g nfet cb - VGND; p and CIN pfets in parallel
* from cb to q3, the g pfet from q3 to VPWR
XMN3A cb p m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B m3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3C cb g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A cb p q3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP3B cb CIN q3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP3C q3 g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* stage 4, inverter cb onto COUT
XMN4 COUT cb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 COUT cb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* stage 5, nor2: p and CIN nfets in parallel from n2 to VGND; pfets in series n2 - p - q5 - CIN - VPWR
XMN5A n2 p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5B n2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5A n2 p q5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP5B q5 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* stage 6, aoi21: SUM - p - m6 - CIN - VGND beside the n2 nfet SUM - VGND; p and CIN pfets in parallel
* from SUM to q6, the n2 pfet from q6 to VPWR
XMN6A SUM p m6 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6B m6 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6C SUM n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6A SUM p q6 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP6B SUM CIN q6 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP6C q6 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends
