* obpcell__nor3_1_hvt: Y = !(A|B|C). Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
* pull-up: A pfet at the output, then B, then C at VPWR, in series through p1, p2
.subckt obpcell__nor3_1_hvt A B C Y VGND VNB VPB VPWR
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPC p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
