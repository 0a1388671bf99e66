* obpcell__nand2_2_hvt: Y = !(A&B). Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
* two fingers per input: two A nfets from Y to n1, two B nfets from n1 to VGND;
* four pfets from Y to VPWR, two on A and two on B
.subckt obpcell__nand2_2_hvt A B Y VGND VNB VPB VPWR
XMNA0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
