* obpcell__nand3_1_hvt: Y = !(A&B&C). Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
* pull-down: A nfet at the output, then B, then C at VGND, in series through n1, n2
.subckt obpcell__nand3_1_hvt A B C Y VGND VNB VPB VPWR
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
