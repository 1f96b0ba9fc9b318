* ixora__a21oi_1: Y = !((A1 & A2) | B1)
.subckt ixora__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y A1 sna VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 sna A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 spa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA2 spa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB1 Y B1 spa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
