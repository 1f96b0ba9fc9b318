* hvt_pass: hvt pull-up on VPWR, lvt pass pMOS away from VPWR
.subckt hvt_pass A B VGND VNB VPB VPWR Y
* pass pMOS between B and N
XMP N A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
XMN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* restorer, its pull-up written over two lines
XRP VPWR N Y VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 $ VPWR on the drain terminal
XRN Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
