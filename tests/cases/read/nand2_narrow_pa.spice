* ixora__nand2_1 with XMPA narrower than the layout draws it
.subckt ixora__nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A sna VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB sna B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
