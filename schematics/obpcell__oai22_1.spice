* obpcell__oai22_1: Y = !((A1|A2)&(B1|B2)). Hand-written LVS reference.
* pull-down: A1 || A2 from Y to n1, then B1 || B2 from n1 to VGND
* pull-up: A1-A2 in series (through p1) beside B1-B2 in series (through p2), Y to VPWR
.subckt obpcell__oai22_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 n1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMPB1 Y B1 p2 VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMPB2 p2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends
