* obpcell__ccal_inv_1: CCAL inverter, Y = !A. Hand-written LVS reference.
* The CMOS inverter between the virtual supply VP and the virtual ground VN; the header M1
* (pfet VPC -> VP, gate VPCB) and the footer M2 (nfet VN -> VPCB, gate VPC) conduct only in the
* evaluation half (VPC > VPCB). Bodies on the DC wells; VPWR and VGND are the rails only.
.subckt obpcell__ccal_inv_1 A Y VGND VNB VPB VPC VPCB VPWR
XMP Y A VP VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN Y A VN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1 VP VPCB VPC VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM2 VN VPC VPCB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
