* obpcell__decap_7: nmos capacitor, gate on VPWR, source and drain on VGND. Hand-written LVS reference.
.subckt obpcell__decap_7 VGND VNB VPB VPWR
XM0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XM1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
.ends
