* obpcell__nor2_1: Y = !(A|B). Hand-written LVS reference.
* pull-up: the A pfet at the output, the B pfet at VPWR, in series through p1
.subckt obpcell__nor2_1 A B Y VGND VNB VPB VPWR
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
.ends
