* obpcell__ccal_inv_1_svt: Y = !A, every pfet pfet_01v8 (svt): the flavour comparison of the candidate stage.
.subckt obpcell__ccal_inv_1_svt A Y VGND VNB VPB VPC VPCB VPWR
XM1 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; header: VPC -> VP while VPC - VPCB > |Vtp|
XM2 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; footer: VN -> VPCB while VPC - VPCB > Vtn
XP Y A VP VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
