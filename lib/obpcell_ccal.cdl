* obpcell CDL, written from the cell descriptions

.SUBCKT obpcell__ccal_inv_1 A Y VGND VNB VPB VPC VPCB VPWR
MMN0_0 VN A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 VP A Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMH0 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMF0 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
.ENDS obpcell__ccal_inv_1

.SUBCKT obpcell__ccal_buf_1 A Y VGND VNB VPB VPC VPCB VPWR
MMN0_0 VN A n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 VP A n1 VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMH0 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMF0 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_0 VN_s1 n1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 VP_s1 n1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMH1 VP_s1 VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMF1 VN_s1 VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
.ENDS obpcell__ccal_buf_1

.SUBCKT obpcell__ccal_nand2_1 A B Y VGND VNB VPB VPC VPCB VPWR
MMN0_0 nn_0 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 VN B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VP VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_1 VP B Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMH0 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMF0 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
.ENDS obpcell__ccal_nand2_1

.SUBCKT obpcell__ccal_nor2_1 A B Y VGND VNB VPB VPC VPCB VPWR
MMN0_0 Y A VN VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 VN B Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn_0 A Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_1 VP B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMH0 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMF0 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
.ENDS obpcell__ccal_nor2_1

.SUBCKT obpcell__ccal_xor2_1 A B Y VGND VNB VPB VPC VPCB VPWR
MMN0_0 n1 A VN VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VN B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_1 VP B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMH0 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMF0 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_0 nn0_0_s1 B VN_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_2 Y A nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_3 VN_s1 n1 Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP1_0 Y B pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP1_2 pn_0_s1 A Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP1_3 VP_s1 n1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMH1 VP_s1 VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMF1 VN_s1 VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
.ENDS obpcell__ccal_xor2_1

.SUBCKT obpcell__ccal_xnor2_1 A B Y VGND VNB VPB VPC VPCB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VN B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VP VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_1 VP B n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMH0 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMF0 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_0 Y B nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_2 nn_0_s1 A Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_3 VN_s1 n1 nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP1_0 pn0_0_s1 B VP_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP1_2 Y A pn0_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP1_3 VP_s1 n1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMH1 VP_s1 VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMF1 VN_s1 VPC VPCB VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
.ENDS obpcell__ccal_xnor2_1
