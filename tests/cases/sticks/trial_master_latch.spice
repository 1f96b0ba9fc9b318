* trial master latch of the flip-flop, the schematic that its stick description draws
.subckt case_trial_master_latch D VGND VNB VPB VPWR clkn clkp mb
XTN D clkn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP D clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFN1 m clkp fbn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN2 fbn mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP1 m clkn fbp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFP2 fbp mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIN mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
