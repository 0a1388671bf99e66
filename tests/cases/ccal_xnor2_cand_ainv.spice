* obpcell__ccal_xnor2_ainv: Y = !(A^B), candidate ainv: inverters give Ab, Bb, then one complex gate, one header/footer.
* Hand-written CCAL test netlist (candidate A of ccal-study.md: M1 pfet VPC->VP gate VPCB, M2 nfet VN->VPCB
* gate VPC; the CMOS pull-up on VP, the pull-down on VN); n 0.42, p 0.84 um, L 0.15 um, every pfet
* pfet_01v8_hvt (the svt pfets lose the 150 mV hold margin at ss_100C_1v60); diffusion 0.29 um each side.
* A stand-in until the Magic-extracted netlists of the cell build exist.
.subckt obpcell__ccal_xnor2_ainv A B Y VGND VNB VPB VPC VPCB VPWR
XM1 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; header: VPC -> VP while VPC - VPCB > |Vtp|
XM2 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; footer: VN -> VPCB while VPC - VPCB > Vtn
XPIA Ab A VP VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIA Ab A VN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIB Bb B VP VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIB Bb B VN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1A p1 A VP VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1B p1 Bb VP VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2A Y Ab p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2B Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1A Y A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B m1 Bb VN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2A Y Ab m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2B m2 B VN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
