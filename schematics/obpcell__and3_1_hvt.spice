* obpcell__and3_1_hvt: X = A&B&C, a nand3 onto n1 driving an inverter. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
* nand3 pull-down: A nfet at n1, then B, then C at VGND, in series through m1, m2
.subckt obpcell__and3_1_hvt A B C X VGND VNB VPB VPWR
XMNA n1 A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB m1 B m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPB n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPC n1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNX X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
