* obpcell__dlxtp_1: D latch, transparent while GATE is high, Q = IQ. Four static NAND stages
* (the gated D latch: s = !(D&GATE), r = !(s&GATE), the qs/qb pair stores) and an inverter from qb
* onto Q. Hand-written LVS reference.
.subckt obpcell__dlxtp_1 D GATE Q VGND VNB VPB VPWR
* stage 0, nand2(D, GATE) onto s: nfets s - D - a0 - GATE - VGND; pfets in parallel
XMN0A s D a0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0B a0 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A s D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP0B s GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 1, nand2(s, GATE) onto r: nfets r - s - b0 - GATE - VGND; pfets in parallel
XMN1A r s b0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1B b0 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1A r s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1B r GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 2, nand2(r, qs) onto qb: nfets qb - r - c0 - qs - VGND; pfets in parallel
XMN2A qb r c0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B c0 qs VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A qb r VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2B qb qs VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 3, nand2(qb, s) onto qs: nfets qs - qb - d0 - s - VGND; pfets in parallel
XMN3A qs qb d0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B d0 s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A qs qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3B qs s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stage 4, inverter: qb -> Q
XMN4 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
