* obpcell__ccal_xor2_a2ls: Y = A^B, candidate a2ls: nor2/nand2 -> aoi21/oai21, each level its own header/footer.
* Hand-written CCAL test netlist (candidate A of ccal-study.md: M1 pfet VPC->VP gate VPCB, M2 nfet VN->VPCB
* gate VPC; the CMOS pull-up on VP, the pull-down on VN); n 0.42, p 0.84 um, L 0.15 um, every pfet
* pfet_01v8_hvt (the svt pfets lose the 150 mV hold margin at ss_100C_1v60); diffusion 0.29 um each side.
* A stand-in until the Magic-extracted netlists of the cell build exist.
.subckt obpcell__ccal_xor2_a2ls A B Y VGND VNB VPB VPC VPCB VPWR
XM1 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; header: VPC -> VP while VPC - VPCB > |Vtp|
XM2 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; footer: VN -> VPCB while VPC - VPCB > Vtn
XM1b VP2 VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; header: VPC -> VP while VPC - VPCB > |Vtp|
XM2b VN2 VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; footer: VN -> VPCB while VPC - VPCB > Vtn
XP0A p0 A VP VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP0B n1 B p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN0A n1 A VN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0B n1 B VN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1A Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1B Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1C p1 n1 VP2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1A Y A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B m1 B VN2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1C Y n1 VN2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
