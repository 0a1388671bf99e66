* obpcell__ccal_buf_1: CCAL buffer, Y = A: two CCAL inverters on the same VPC/VPCB, each with
* its own header (M1) and footer (M2) and its own virtual rails (VP0/VN0, VP1/VN1).
* Hand-written LVS reference.
.subckt obpcell__ccal_buf_1 A Y VGND VNB VPB VPC VPCB VPWR
* stage 0: A -> n1
XMP0 n1 A VP0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 n1 A VN0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM10 VP0 VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM20 VN0 VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* stage 1: n1 -> Y
XMP1 Y n1 VP1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 Y n1 VN1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM11 VP1 VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM21 VN1 VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
