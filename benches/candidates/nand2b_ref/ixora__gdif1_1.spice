* gdif1 study netlist, a static reference: an inverter on A and a 2-input NAND of !A and B (6 transistors)
.subckt ixora__gdif1_1 A B VGND VNB VPB VPWR Y
* A inverted, sized as ixora__inv_1
XIP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* NAND of AN and B, sized as ixora__nand2_1
XNA Y AN SN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB SN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA Y AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
