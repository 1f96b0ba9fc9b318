* gdif1 plain stage with M lines, X lines and a continuation
.subckt ixora__gdif1_1 A B VGND VNB VPB VPWR Y
MMP N A B VPB sky130_fd_pr__pfet_01v8_lvt
+ w=0.65 l=0.35
MMN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ GDI nMOS
XRP Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRN Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ; restorer nMOS
.ends
