* gdif1 cut off before its .ends
.subckt ixora__gdif1_1 A B VGND VNB VPB VPWR Y
XMP N A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
XMN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
