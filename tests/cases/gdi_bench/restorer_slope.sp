* restorer output at two inputs around a chosen level
.param vdd=1.8
.param wrp=1.0 wrn=0.65
VPWR vpwr 0 {vdd}
VIN in 0 0
XRP out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wrp} l=0.15
XRN out in 0 0 sky130_fd_pr__nfet_01v8 w={wrn} l=0.15
