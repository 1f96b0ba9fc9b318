* Case: devices counted by model
* three nfet_01v8, one special_nfet_01v8 and two pfet_01v8_hvt in one subcircuit
.subckt case_models A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
