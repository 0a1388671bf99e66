* obpcell__edfxtp_1: positive-edge D flip-flop with data enable, Q = IQ, IQ takes DE ? D : IQ on the rising
* edge of CLK. The enable mux (inverter DE -> deb, aoi22 of qs and D onto mb, inverter onto data) feeds
* the six-NAND core, whose n4 stage is nand2(n3, data); Q is an inverter off qb. Hand-written LVS reference.
.subckt obpcell__edfxtp_1 CLK D DE Q VGND VNB VPB VPWR
* inverter: DE -> deb
XMNE0 deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPE0 deb DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* aoi22(qs&deb | D&DE) onto mb: mb - qs - h0 - deb - VGND and mb - D - h1 - DE - VGND in series;
* the qs and deb pfets in parallel from mb to h2, the D and DE pfets in parallel from h2 to VPWR
XMNE1Q mb qs h0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNE1DEB h0 deb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNE1D mb D h1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNE1DE h1 DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPE1Q mb qs h2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPE1DEB mb deb h2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPE1D h2 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPE1DE h2 DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* inverter: mb -> data
XMNE2 data mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPE2 data mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* nand3(n2, CLK, n4) onto n3: nfets n3 - n2 - a0 - CLK - a1 - n4 - VGND; pfets in parallel
XMNC0A n3 n2 a0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC0B a0 CLK a1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC0C a1 n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC0A n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC0B n3 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC0C n3 n4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* nand2(n3, data) onto n4: nfets n4 - n3 - b0 - data - VGND; pfets in parallel
XMNC1A n4 n3 b0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC1B b0 data VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1A n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC1B n4 data VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* nand2(n4, n2) onto n1: nfets n1 - n4 - c0 - n2 - VGND; pfets in parallel
XMNC2A n1 n4 c0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2B c0 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC2A n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC2B n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* nand2(n1, CLK) onto n2: nfets n2 - n1 - d0 - CLK - VGND; pfets in parallel
XMNC3A n2 n1 d0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC3B d0 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC3A n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC3B n2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* nand2(n2, qb) onto qs: nfets qs - n2 - e0 - qb - VGND; pfets in parallel
XMNC4A qs n2 e0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC4B e0 qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC4A qs n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC4B qs qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* nand2(qs, n3) onto qb: nfets qb - qs - f0 - n3 - VGND; pfets in parallel
XMNC5A qb qs f0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC5B f0 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC5A qb qs VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC5B qb n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* inverter: qb -> Q
XMNQ Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQ Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
