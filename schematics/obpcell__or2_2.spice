* obpcell__or2_2: X = A|B, a nor2 onto n1 driving a two-finger inverter. Hand-written LVS reference.
* nor2 pull-up: the A pfet at n1, the B pfet at VPWR, in series through p1
.subckt obpcell__or2_2 A B X VGND VNB VPB VPWR
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA n1 A p1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNXa X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXb X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPXa X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPXb X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
