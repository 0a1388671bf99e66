* obpcell__ccal_nand2_1: CCAL nand2, Y = !(A&B). Hand-written LVS reference.
* pull-up: A and B pfets in parallel from VP to Y; pull-down: Y - A - n1 - B - VN in series;
* header M1 (VPC -> VP, gate VPCB), footer M2 (VN -> VPCB, gate VPC).
.subckt obpcell__ccal_nand2_1 A B Y VGND VNB VPB VPC VPCB VPWR
XMPA Y A VP VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VP VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB n1 B VN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM2 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
