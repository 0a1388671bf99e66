* obpcell__dfrtp_1: positive-edge D flip-flop with active-low asynchronous reset, Q = IQ; RESET_B low
* forces n4, n2 and qb high (qs low, Q low). The six-NAND core with RESET_B as a third input of the
* n4, n2 and qb stages, and an inverter from qb onto Q. Hand-written LVS reference.
.subckt obpcell__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR
* stage 0, nand3(n2, CLK, n4) onto n3: nfets n3 - n2 - a0 - CLK - a1 - n4 - VGND; pfets in parallel
XMN0A n3 n2 a0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B a0 CLK a1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0C a1 n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP0B n3 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP0C n3 n4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 1, nand3(n3, D, RESET_B) onto n4: nfets n4 - n3 - b0 - D - b1 - RESET_B - VGND; pfets in parallel
XMN1A n4 n3 b0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B b0 D b1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1C b1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1A n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1B n4 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1C n4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 2, nand2(n4, n2) onto n1: nfets n1 - n4 - c0 - n2 - VGND; pfets in parallel
XMN2A n1 n4 c0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B c0 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2B n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 3, nand3(n1, CLK, RESET_B) onto n2: nfets n2 - n1 - d0 - CLK - d1 - RESET_B - VGND; pfets in parallel
XMN3A n2 n1 d0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B d0 CLK d1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3C d1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3B n2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3C n2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 4, nand2(n2, qb) onto qs: nfets qs - n2 - e0 - qb - VGND; pfets in parallel
XMN4A qs n2 e0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4B e0 qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4A qs n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4B qs qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 5, nand3(qs, n3, RESET_B) onto qb: nfets qb - qs - f0 - n3 - f1 - RESET_B - VGND; pfets in parallel
XMN5A qb qs f0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5B f0 n3 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5C f1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5A qb qs VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5B qb n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5C qb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 6, inverter: qb -> Q
XMN6 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
