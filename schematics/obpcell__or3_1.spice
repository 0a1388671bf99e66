* obpcell__or3_1: X = A|B|C, a nor3 onto n1 driving an inverter. Hand-written LVS reference.
* nor3 pull-up: A pfet at n1, then B, then C at VPWR, in series through p1, p2
.subckt obpcell__or3_1 A B C X VGND VNB VPB VPWR
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA n1 A p1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPB p1 B p2 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPC p2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNX X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
