* Made-up stand-in for ixora__dfxtp_1, not a flip-flop: a divider holds storage node m at 0.09 of VDD,
* every other storage node and Q sit on VGND, and CLK and D see only a load.
.subckt ixora__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Rup VPWR m 91k
Rdown m VGND 9k
Rmb mb VGND 1k
Rs s VGND 1k
Rsb sb VGND 1k
Rq Q VGND 1k
Rclk CLK VGND 1meg
Rd D VGND 1meg
.ends
