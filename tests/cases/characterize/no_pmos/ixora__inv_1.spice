* ixora__inv_1 case: extracted shape without its pMOS, so Y never rises
.subckt ixora__inv_1 A VGND VNB VPB VPWR Y
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A VGND 4.683e-17
Cw1 A VNB 1.3243e-16
Cw2 A VPB 4.56e-17
Cw3 A VPWR 4.588e-17
Cw4 A Y 3.962e-17
Cw5 VGND VNB 2.4537e-16
Cw6 VGND VPB 1.45e-17
Cw7 VGND VPWR 3.57e-17
Cw8 VGND Y 7.227e-17
Cw9 VNB VPB 3.3898e-16
Cw10 VNB VPWR 2.0583e-16
Cw11 VNB Y 9.215e-17
Cw12 VPB VPWR 7.022e-17
Cw13 VPB Y 1.746e-17
Cw14 VPWR Y 9.461e-17
.ends ixora__inv_1
