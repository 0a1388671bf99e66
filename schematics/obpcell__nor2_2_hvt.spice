* obpcell__nor2_2_hvt: Y = !(A|B). Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
* two fingers per input: four nfets from Y to VGND, two on A and two on B;
* two A pfets from Y to p1, two B pfets from p1 to VPWR
.subckt obpcell__nor2_2_hvt A B Y VGND VNB VPB VPWR
XMNA0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA0 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPA1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPB0 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPB1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends
