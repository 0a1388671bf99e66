* obpcell__oai21_1_hvt: Y = !((A1|A2)&B1). Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
* pull-down: A1 and A2 nfets in parallel from Y to n1, the B1 nfet from n1 to VGND
* pull-up: A1 and A2 pfets in series (through p1) beside the B1 pfet, Y to VPWR
.subckt obpcell__oai21_1_hvt A1 A2 B1 Y VGND VNB VPB VPWR
XMNB1 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends
