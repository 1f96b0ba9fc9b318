* gdif1 study netlist without the swing assist, the cell as it was before the assist (4 transistors)
.subckt ixora__gdif1_1 A B VGND VNB VPB VPWR Y
* GDI stage: G = A, P = B, nMOS outer node on VGND, bulks on the rails
XMP N A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
XMN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* restoring inverter
XRP Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRN Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
