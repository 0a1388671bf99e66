* obpcell__and2_1_hvt: X = A&B, a nand2 onto n1 driving an inverter. Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
* nand2 pull-down: the A nfet at n1, the B nfet at VGND, in series through m1
.subckt obpcell__and2_1_hvt A B X VGND VNB VPB VPWR
XMNA n1 A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPB n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNX X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
