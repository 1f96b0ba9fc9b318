* gdif1 whose restorer names a cell that the file does not define
.subckt ixora__gdif1_1 A B VGND VNB VPB VPWR Y
XMP N A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
XMN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XR N VGND VNB VPB VPWR Y ixora__inv_1
.ends
