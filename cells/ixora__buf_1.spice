* ixora__buf_1: X = A, two inverters
.subckt ixora__buf_1 A VGND VNB VPB VPWR X
* input inverter
XIP N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output inverter
XOP X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XON X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
