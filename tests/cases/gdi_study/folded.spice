* gdif1 with its restorer folded into fingers, as an extractor writes it
.subckt ixora__gdif1_1 A B VGND VNB VPB VPWR Y
X0 N A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
X1 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* restorer pMOS in two fingers that share Y
X2 Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
X3 VPWR N Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* restorer nMOS drawn as two fingers on one line
X4 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=2
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
C0 N VGND 0.42f
C1 Y VGND 0.37f
.ends
