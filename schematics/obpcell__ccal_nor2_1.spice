* obpcell__ccal_nor2_1: CCAL nor2, Y = !(A|B). Hand-written LVS reference.
* pull-up: Y - A - p1 - B - VP in series; pull-down: A and B nfets in parallel from Y to VN;
* header M1 (VPC -> VP, gate VPCB), footer M2 (VN -> VPCB, gate VPC).
.subckt obpcell__ccal_nor2_1 A B Y VGND VNB VPB VPC VPCB VPWR
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB p1 B VP VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A VN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM2 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
