* obpcell CDL, written from the cell descriptions

.SUBCKT obpcell__inv_1 A Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__inv_1

.SUBCKT obpcell__inv_2 A Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN0_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__inv_2

.SUBCKT obpcell__inv_4 A Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN0_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN0_2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
.ENDS obpcell__inv_4

.SUBCKT obpcell__inv_8 A Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN0_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN0_2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN0_3 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN0_4 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN0_5 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_5 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
.ENDS obpcell__inv_8

.SUBCKT obpcell__buf_1 A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__buf_1

.SUBCKT obpcell__buf_2 A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__buf_2

.SUBCKT obpcell__buf_4 A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.315u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.315u L=0.15u
.ENDS obpcell__buf_4

.SUBCKT obpcell__buf_8 A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN0_1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN1_2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN1_3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN1_4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN1_5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
.ENDS obpcell__buf_8

.SUBCKT obpcell__clkbuf_4 A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.61u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.61u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
MMN1_2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.61u L=0.15u
MMP1_2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.465u L=0.15u
.ENDS obpcell__clkbuf_4

.SUBCKT obpcell__nand2_1 A B Y VGND VNB VPB VPWR
MMN0_0 nn_0 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__nand2_1

.SUBCKT obpcell__nor2_1 A B Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn_0 A Y VPB sky130_fd_pr__pfet_01v8 W=1.4u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8 W=1.4u L=0.15u
.ENDS obpcell__nor2_1

.SUBCKT obpcell__nand3_1 A B C Y VGND VNB VPB VPWR
MMN0_0 nn_0 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 nn_1 B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 VGND C nn_1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP0_1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__nand3_1

.SUBCKT obpcell__nor3_1 A B C Y VGND VNB VPB VPWR
MMN0_0 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 VGND C Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn_0 A Y VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP0_1 pn_1 B pn_0 VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP0_2 VPWR C pn_1 VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__nor3_1

.SUBCKT obpcell__and2_1 A B X VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMP0_1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__and2_1

.SUBCKT obpcell__and3_1 A B C X VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 nn_1 B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_2 VGND C nn_1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMP0_1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMP0_2 VPWR C n1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__and3_1

.SUBCKT obpcell__or2_1 A B X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__or2_1

.SUBCKT obpcell__or3_1 A B C X VGND VNB VPB VPWR
MMN0_0 VGND A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_2 VGND C n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP0_1 pn_1 B pn_0 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP0_2 VPWR C pn_1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__or3_1

.SUBCKT obpcell__and2_2 A B X VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMP0_1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__and2_2

.SUBCKT obpcell__or2_2 A B X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__or2_2

.SUBCKT obpcell__aoi21_1 A1 A2 B1 Y VGND VNB VPB VPWR
MMN0_0 nn0_0 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 Y A1 nn0_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A2 pn_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_2 pn_0 A1 Y VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_3 VPWR B1 pn_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__aoi21_1

.SUBCKT obpcell__oai21_1 A1 A2 B1 Y VGND VNB VPB VPWR
MMN0_0 Y A2 nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 nn_0 A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 VGND B1 nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn0_0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_2 Y A1 pn0_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_3 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__oai21_1

.SUBCKT obpcell__aoi22_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
MMN0_0 nn0_0 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 Y A1 nn0_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 nn1_0 B1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_4 VGND B2 nn1_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A2 pn_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_2 pn_0 A1 Y VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_3 VPWR B1 pn_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_4 pn_0 B2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__aoi22_1

.SUBCKT obpcell__oai22_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
MMN0_0 Y A2 nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 nn_0 A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 VGND B1 nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_4 nn_0 B2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn0_0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_2 Y A1 pn0_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_3 pn1_0 B1 Y VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_4 VPWR B2 pn1_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__oai22_1

.SUBCKT obpcell__nand2_2 A B Y VGND VNB VPB VPWR
MMN0_0 Y A nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 nn_0 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 nn_0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP0_1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP0_2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP0_3 VPWR B Y VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__nand2_2

.SUBCKT obpcell__nor2_2 A B Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A pn_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_1 pn_0 A Y VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_2 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP0_3 pn_0 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__nor2_2

.SUBCKT obpcell__tiehi_1 HI VGND VNB VPB VPWR
MMN0_0 lo_int lo_int VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 HI lo_int VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
.ENDS obpcell__tiehi_1

.SUBCKT obpcell__tielo_1 LO VGND VNB VPB VPWR
MMN0_0 LO hi_int VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 hi_int hi_int VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
.ENDS obpcell__tielo_1

.SUBCKT obpcell__xor2_1 A B X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN1_0 nn0_0_s1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 X A nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 VGND n1 X VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X B pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_2 pn_0_s1 A X VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_3 VPWR n1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__xor2_1

.SUBCKT obpcell__xnor2_1 A B Y VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMP0_1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMN1_0 Y B nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 nn_0_s1 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 VGND n1 nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 pn0_0_s1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_2 Y A pn0_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_3 VPWR n1 Y VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__xnor2_1

.SUBCKT obpcell__mux2_1 A0 A1 S X VGND VNB VPB VPWR
MMN0_0 sb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMN1_0 nn0_0_s1 sb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 n1 A0 nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 nn1_0_s1 A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_4 VGND S nn1_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 n1 sb pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_2 pn_0_s1 A0 n1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_3 VPWR A1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_4 pn_0_s1 S VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__mux2_1

.SUBCKT obpcell__maj3_1 A B C X VGND VNB VPB VPWR
MMN0_0 nn_0 A t1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 t1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMP0_1 VPWR B t1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMN1_0 t2 B nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_2 nn_0_s1 A t2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_3 VGND C nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP1_0 pn0_0_s1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP1_2 t2 A pn0_0_s1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP1_3 VPWR C t2 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN2_0 nn_0_s2 t1 X VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN2_1 VGND t2 nn_0_s2 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 X t1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMP2_1 VPWR t2 X VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__maj3_1

.SUBCKT obpcell__ha_1 A B COUT SUM VGND VNB VPB VPWR
MMN0_0 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n2 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN1_0 nn0_0_s1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 SUM A nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 VGND n2 SUM VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 SUM B pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_2 pn_0_s1 A SUM VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_3 VPWR n2 pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMN2_0 COUT SUM VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN2_1 VGND n2 COUT VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 pn_0_s2 SUM COUT VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP2_1 VPWR n2 pn_0_s2 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__ha_1

.SUBCKT obpcell__fa_1 A B CIN COUT SUM VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8 W=0.55u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8 W=0.55u L=0.15u
MMN1_0 nn0_0_s1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_2 p A nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_3 VGND n1 p VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP1_0 p B pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP1_2 pn_0_s1 A p VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP1_3 VPWR n1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN2_0 g p VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN2_1 VGND n1 g VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP2_0 pn_0_s2 p g VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP2_1 VPWR n1 pn_0_s2 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN3_0 nn0_0_s3 CIN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN3_2 cb p nn0_0_s3 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN3_3 VGND g cb VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP3_0 cb CIN pn_0_s3 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP3_2 pn_0_s3 p cb VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP3_3 VPWR g pn_0_s3 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN4_0 COUT cb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP4_0 COUT cb VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN5_0 n2 p VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN5_1 VGND CIN n2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP5_0 pn_0_s5 p n2 VPB sky130_fd_pr__pfet_01v8 W=0.55u L=0.15u
MMP5_1 VPWR CIN pn_0_s5 VPB sky130_fd_pr__pfet_01v8 W=0.55u L=0.15u
MMN6_0 nn0_0_s6 CIN VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN6_2 SUM p nn0_0_s6 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN6_3 VGND n2 SUM VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP6_0 SUM CIN pn_0_s6 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP6_2 pn_0_s6 p SUM VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP6_3 VPWR n2 pn_0_s6 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
.ENDS obpcell__fa_1

.SUBCKT obpcell__xor2_2 A B X VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMP0_1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMN1_0 xn B nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_2 nn_0_s1 A xn VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_3 VGND n1 nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP1_0 pn0_0_s1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP1_2 xn A pn0_0_s1 VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMP1_3 VPWR n1 xn VPB sky130_fd_pr__pfet_01v8 W=0.65u L=0.15u
MMN2_0 X xn VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 X xn VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN2_1 X xn VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_1 X xn VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__xor2_2

.SUBCKT obpcell__mux2_2 A0 A1 S X VGND VNB VPB VPWR
MMN0_0 sb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MMN1_0 nn0_0_s1 sb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 n1 A0 nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 nn1_0_s1 A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_4 VGND S nn1_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 n1 sb pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_2 pn_0_s1 A0 n1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_3 VPWR A1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMP1_4 pn_0_s1 S VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3u L=0.15u
MMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MMN2_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u
.ENDS obpcell__mux2_2

.SUBCKT obpcell__tap_2 VGND VPWR
.ENDS obpcell__tap_2

.SUBCKT obpcell__fill_1 VGND VNB VPB VPWR
.ENDS obpcell__fill_1

.SUBCKT obpcell__fill_2 VGND VNB VPB VPWR
.ENDS obpcell__fill_2

.SUBCKT obpcell__decap_7 VGND VNB VPB VPWR
MMN0_0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=1u L=0.5u
MMN0_1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=1u L=0.5u
.ENDS obpcell__decap_7

.SUBCKT obpcell__inv_1_hvt A Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__inv_1_hvt

.SUBCKT obpcell__inv_2_hvt A Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN0_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__inv_2_hvt

.SUBCKT obpcell__inv_4_hvt A Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN0_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN0_2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
.ENDS obpcell__inv_4_hvt

.SUBCKT obpcell__inv_8_hvt A Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN0_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN0_2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN0_3 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN0_4 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN0_5 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
.ENDS obpcell__inv_8_hvt

.SUBCKT obpcell__buf_1_hvt A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__buf_1_hvt

.SUBCKT obpcell__buf_2_hvt A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__buf_2_hvt

.SUBCKT obpcell__buf_4_hvt A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.315u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.315u L=0.15u
.ENDS obpcell__buf_4_hvt

.SUBCKT obpcell__buf_8_hvt A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN0_1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP0_1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN1_2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN1_3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN1_4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN1_5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.965u L=0.15u
MMP1_5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
.ENDS obpcell__buf_8_hvt

.SUBCKT obpcell__clkbuf_4_hvt A X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.61u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.61u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
MMN1_2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.61u L=0.15u
MMP1_2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.465u L=0.15u
.ENDS obpcell__clkbuf_4_hvt

.SUBCKT obpcell__nand2_1_hvt A B Y VGND VNB VPB VPWR
MMN0_0 nn_0 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__nand2_1_hvt

.SUBCKT obpcell__nor2_1_hvt A B Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn_0 A Y VPB sky130_fd_pr__pfet_01v8_hvt W=1.4u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.4u L=0.15u
.ENDS obpcell__nor2_1_hvt

.SUBCKT obpcell__nand3_1_hvt A B C Y VGND VNB VPB VPWR
MMN0_0 nn_0 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 nn_1 B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 VGND C nn_1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__nand3_1_hvt

.SUBCKT obpcell__nor3_1_hvt A B C Y VGND VNB VPB VPWR
MMN0_0 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 VGND C Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn_0 A Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_1 pn_1 B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_2 VPWR C pn_1 VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__nor3_1_hvt

.SUBCKT obpcell__and2_1_hvt A B X VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__and2_1_hvt

.SUBCKT obpcell__and3_1_hvt A B C X VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 nn_1 B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_2 VGND C nn_1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_2 VPWR C n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__and3_1_hvt

.SUBCKT obpcell__or2_1_hvt A B X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__or2_1_hvt

.SUBCKT obpcell__or3_1_hvt A B C X VGND VNB VPB VPWR
MMN0_0 VGND A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_2 VGND C n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP0_1 pn_1 B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP0_2 VPWR C pn_1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__or3_1_hvt

.SUBCKT obpcell__and2_2_hvt A B X VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__and2_2_hvt

.SUBCKT obpcell__or2_2_hvt A B X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN1_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN1_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__or2_2_hvt

.SUBCKT obpcell__aoi21_1_hvt A1 A2 B1 Y VGND VNB VPB VPWR
MMN0_0 nn0_0 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 Y A1 nn0_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A2 pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_2 pn_0 A1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_3 VPWR B1 pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__aoi21_1_hvt

.SUBCKT obpcell__oai21_1_hvt A1 A2 B1 Y VGND VNB VPB VPWR
MMN0_0 Y A2 nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 nn_0 A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 VGND B1 nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn0_0 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_2 Y A1 pn0_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_3 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__oai21_1_hvt

.SUBCKT obpcell__aoi22_1_hvt A1 A2 B1 B2 Y VGND VNB VPB VPWR
MMN0_0 nn0_0 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 Y A1 nn0_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 nn1_0 B1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_4 VGND B2 nn1_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A2 pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_2 pn_0 A1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_3 VPWR B1 pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_4 pn_0 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__aoi22_1_hvt

.SUBCKT obpcell__oai22_1_hvt A1 A2 B1 B2 Y VGND VNB VPB VPWR
MMN0_0 Y A2 nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 nn_0 A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 VGND B1 nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_4 nn_0 B2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 pn0_0 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_2 Y A1 pn0_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_3 pn1_0 B1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_4 VPWR B2 pn1_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__oai22_1_hvt

.SUBCKT obpcell__nand2_2_hvt A B Y VGND VNB VPB VPWR
MMN0_0 Y A nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 nn_0 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 nn_0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP0_3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__nand2_2_hvt

.SUBCKT obpcell__nor2_2_hvt A B Y VGND VNB VPB VPWR
MMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_1 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_2 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN0_3 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP0_0 Y A pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_1 pn_0 A Y VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_2 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP0_3 pn_0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__nor2_2_hvt

.SUBCKT obpcell__tiehi_1_hvt HI VGND VNB VPB VPWR
MMN0_0 lo_int lo_int VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 HI lo_int VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS obpcell__tiehi_1_hvt

.SUBCKT obpcell__tielo_1_hvt LO VGND VNB VPB VPWR
MMN0_0 LO hi_int VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 hi_int hi_int VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS obpcell__tielo_1_hvt

.SUBCKT obpcell__xor2_1_hvt A B X VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN1_0 nn0_0_s1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 X A nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 VGND n1 X VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 X B pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_2 pn_0_s1 A X VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_3 VPWR n1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__xor2_1_hvt

.SUBCKT obpcell__xnor2_1_hvt A B Y VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMN1_0 Y B nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 nn_0_s1 A Y VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 VGND n1 nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 pn0_0_s1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_2 Y A pn0_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_3 VPWR n1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__xnor2_1_hvt

.SUBCKT obpcell__mux2_1_hvt A0 A1 S X VGND VNB VPB VPWR
MMN0_0 sb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMN1_0 nn0_0_s1 sb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 n1 A0 nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 nn1_0_s1 A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_4 VGND S nn1_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 n1 sb pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_2 pn_0_s1 A0 n1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_3 VPWR A1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_4 pn_0_s1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__mux2_1_hvt

.SUBCKT obpcell__maj3_1_hvt A B C X VGND VNB VPB VPWR
MMN0_0 nn_0 A t1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_1 VPWR B t1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMN1_0 t2 B nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_2 nn_0_s1 A t2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_3 VGND C nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP1_0 pn0_0_s1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP1_2 t2 A pn0_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP1_3 VPWR C t2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN2_0 nn_0_s2 t1 X VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN2_1 VGND t2 nn_0_s2 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 X t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMP2_1 VPWR t2 X VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__maj3_1_hvt

.SUBCKT obpcell__ha_1_hvt A B COUT SUM VGND VNB VPB VPWR
MMN0_0 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN1_0 nn0_0_s1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 SUM A nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 VGND n2 SUM VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 SUM B pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_2 pn_0_s1 A SUM VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_3 VPWR n2 pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMN2_0 COUT SUM VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN2_1 VGND n2 COUT VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 pn_0_s2 SUM COUT VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP2_1 VPWR n2 pn_0_s2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__ha_1_hvt

.SUBCKT obpcell__fa_1_hvt A B CIN COUT SUM VGND VNB VPB VPWR
MMN0_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 pn_0 A n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.55u L=0.15u
MMP0_1 VPWR B pn_0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.55u L=0.15u
MMN1_0 nn0_0_s1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_2 p A nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_3 VGND n1 p VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP1_0 p B pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP1_2 pn_0_s1 A p VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP1_3 VPWR n1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN2_0 g p VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN2_1 VGND n1 g VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP2_0 pn_0_s2 p g VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP2_1 VPWR n1 pn_0_s2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN3_0 nn0_0_s3 CIN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN3_2 cb p nn0_0_s3 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN3_3 VGND g cb VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP3_0 cb CIN pn_0_s3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP3_2 pn_0_s3 p cb VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP3_3 VPWR g pn_0_s3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN4_0 COUT cb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP4_0 COUT cb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN5_0 n2 p VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN5_1 VGND CIN n2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP5_0 pn_0_s5 p n2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.55u L=0.15u
MMP5_1 VPWR CIN pn_0_s5 VPB sky130_fd_pr__pfet_01v8_hvt W=0.55u L=0.15u
MMN6_0 nn0_0_s6 CIN VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN6_2 SUM p nn0_0_s6 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN6_3 VGND n2 SUM VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP6_0 SUM CIN pn_0_s6 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP6_2 pn_0_s6 p SUM VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP6_3 VPWR n2 pn_0_s6 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
.ENDS obpcell__fa_1_hvt

.SUBCKT obpcell__xor2_2_hvt A B X VGND VNB VPB VPWR
MMN0_0 nn_0 A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN0_1 VGND B nn_0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMP0_1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMN1_0 xn B nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_2 nn_0_s1 A xn VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMN1_3 VGND n1 nn_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP1_0 pn0_0_s1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP1_2 xn A pn0_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMP1_3 VPWR n1 xn VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MMN2_0 X xn VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN2_1 X xn VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_1 X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__xor2_2_hvt

.SUBCKT obpcell__mux2_2_hvt A0 A1 S X VGND VNB VPB VPWR
MMN0_0 sb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMP0_0 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MMN1_0 nn0_0_s1 sb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_2 n1 A0 nn0_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_3 nn1_0_s1 A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMN1_4 VGND S nn1_0_s1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP1_0 n1 sb pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_2 pn_0_s1 A0 n1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_3 VPWR A1 pn_0_s1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMP1_4 pn_0_s1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.3u L=0.15u
MMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
MMN2_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MMP2_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1u L=0.15u
.ENDS obpcell__mux2_2_hvt
