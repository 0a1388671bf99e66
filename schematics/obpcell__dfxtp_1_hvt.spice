* obpcell__dfxtp_1_hvt: positive-edge D flip-flop, Q = IQ, IQ takes D on the rising edge of CLK.
* Low-leakage flavour: every pull-up is pfet_01v8_hvt.
* Six static NAND stages (three cross-coupled pairs: n1/n2 and n3/n4 steer, qs/qb store) and an
* inverter from qb onto Q. Hand-written LVS reference.
.subckt obpcell__dfxtp_1_hvt CLK D Q VGND VNB VPB VPWR
* stage 0, nand3(n2, CLK, n4) onto n3: nfets n3 - n2 - a0 - CLK - a1 - n4 - VGND; pfets in parallel
XMN0A n3 n2 a0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B a0 CLK a1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0C a1 n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0B n3 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0C n3 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1, nand2(n3, D) onto n4: nfets n4 - n3 - b0 - D - VGND; pfets in parallel
XMN1A n4 n3 b0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B b0 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1A n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1B n4 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 2, nand2(n4, n2) onto n1: nfets n1 - n4 - c0 - n2 - VGND; pfets in parallel
XMN2A n1 n4 c0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B c0 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2B n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 3, nand2(n1, CLK) onto n2: nfets n2 - n1 - d0 - CLK - VGND; pfets in parallel
XMN3A n2 n1 d0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B d0 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3B n2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 4, nand2(n2, qb) onto qs: nfets qs - n2 - e0 - qb - VGND; pfets in parallel
XMN4A qs n2 e0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4B e0 qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4A qs n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4B qs qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 5, nand2(qs, n3) onto qb: nfets qb - qs - f0 - n3 - VGND; pfets in parallel
XMN5A qb qs f0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5B f0 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5A qb qs VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5B qb n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 6, inverter: qb -> Q
XMN6 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
