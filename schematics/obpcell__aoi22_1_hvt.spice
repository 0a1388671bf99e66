* obpcell__aoi22_1_hvt: Y = !((A1&A2)|(B1&B2)). Low-leakage flavour: every pull-up is pfet_01v8_hvt. Hand-written LVS reference.
* pull-down: A1-A2 in series (through n1) beside B1-B2 in series (through n2), Y to VGND
* pull-up: A1 || A2 from Y to p1, then B1 || B2 from p1 to VPWR
.subckt obpcell__aoi22_1_hvt A1 A2 B1 B2 Y VGND VNB VPB VPWR
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPA2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPB1 p1 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPB2 p1 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends
