* ixora__dfxtp_1: positive-edge D flip-flop, Q = D at CLK rising
.subckt ixora__dfxtp_1 CLK D VGND VNB VPB VPWR Q
* clock inverter pair
XCNN clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCNP clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCPN clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCPP clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* input inverter
XDN db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master latch, transparent while CLK is low
XMTN db clkn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTP db clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIN mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMFN mfn mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCN m clkp mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFP mfp mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMCP m clkn mfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave latch, transparent while CLK is high
XSTN mb clkp s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSTP mb clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSIN sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIP sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSFN sfn sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSCN s clkp sfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFP sfp sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSCP s clkn sfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
XQN Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQP Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
