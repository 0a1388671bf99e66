* A broken inverter for the characterisation's bad-input test (project-written):
* the devices drive an internal node, the output pin Y is left floating.
.subckt broken_inv A Y VGND VNB VPB VPWR
XMN nint A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP nint A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
RY Y VGND 1e9
.ends
