* obpcell__ccal_xor2_c2: Y = A^B, candidate c2: nor2/nand2 -> aoi21/oai21, each level a split-level core on VPC/VPCB behind a clocked transmission gate.
* Hand-written CCAL test netlist (candidate A of ccal-study.md: M1 pfet VPC->VP gate VPCB, M2 nfet VN->VPCB
* gate VPC; the CMOS pull-up on VP, the pull-down on VN); n 0.42, p 0.84 um, L 0.15 um, every pfet
* pfet_01v8_hvt (the svt pfets lose the 150 mV hold margin at ss_100C_1v60); diffusion 0.29 um each side.
* A stand-in until the Magic-extracted netlists of the cell build exist.
.subckt obpcell__ccal_xor2_c2 A B Y VGND VNB VPB VPC VPCB VPWR
XP0A p0 A VPC VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP0B x0 B p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN0A x0 A VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0B x0 B VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN0 n1 VPC x0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; output gate: on in the evaluation half only
XTP0 n1 VPCB x0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1A x1 A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1B x1 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1C p1 n1 VPC VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1A x1 A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B m1 B VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1C x1 n1 VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN1 Y VPC x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; output gate: on in the evaluation half only
XTP1 Y VPCB x1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
