* ixora_dp10__inv_1 case: extracted shape, bulks on the rails and no VNB or VPB
.subckt ixora_dp10__inv_1 A VGND VPWR Y
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A VGND 2.0898e-16
Cw1 A VPWR 1.0304e-16
Cw2 A Y 4.683e-17
Cw3 VGND VPWR 5.2294e-16
Cw4 VGND Y 2.0357e-16
Cw5 VPWR Y 1.0973e-16
.ends ixora_dp10__inv_1
