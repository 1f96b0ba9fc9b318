* gdif1 stand-in whose Y never falls, for a measure that never crosses
.subckt ixora__gdif1_1 A B VGND VNB VPB VPWR Y
XMP Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
