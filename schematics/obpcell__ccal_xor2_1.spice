* obpcell__ccal_xor2_1: CCAL xor2, Y = (A&!B)|(!A&B): a CCAL nor2(A, B) onto n1, then a CCAL
* aoi21 with A1=A, A2=B, B1=n1; each stage has its own header/footer and virtual rails
* (VP0/VN0, VP1/VN1), all on the same VPC/VPCB. Every device 0.42 um; the second stage's pfets (header
* included) hvt. Hand-written LVS reference.
.subckt obpcell__ccal_xor2_1 A B Y VGND VNB VPB VPC VPCB VPWR
* stage 0, nor2: n1 - A - p0 - B - VP0 in series; A and B nfets in parallel from n1 to VN0
XMP0A n1 A p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0B p0 B VP0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0A n1 A VN0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B n1 B VN0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM10 VP0 VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM20 VN0 VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 1, aoi21: A and B pfets in parallel from Y to p1, the n1 pfet from p1 to VP1;
* Y - A - m1 - B - VN1 in series beside the n1 nfet from Y to VN1
XMP1A Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1B Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1C p1 n1 VP1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1A Y A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B m1 B VN1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1C Y n1 VN1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11 VP1 VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM21 VN1 VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
