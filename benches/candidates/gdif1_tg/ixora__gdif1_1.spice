* gdif1 study netlist with a complementary pass nMOS (7 transistors)
.subckt ixora__gdif1_1 A B VGND VNB VPB VPWR Y
* A inverted for the pass nMOS
XIP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pass pair and GDI nMOS
XMP N A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
XMT N AN B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* restoring inverter as in the cell
XRP Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRN Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
