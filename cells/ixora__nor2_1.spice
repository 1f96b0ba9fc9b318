* ixora__nor2_1: Y = !(A | B)
.subckt ixora__nor2_1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA spa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B spa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
