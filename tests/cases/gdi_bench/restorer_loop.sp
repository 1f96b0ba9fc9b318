* restorer trip point with its output tied to its input
.param vdd=1.8
.param wrp=1.0 wrn=0.65
VPWR vpwr 0 {vdd}
XRP tied tied vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wrp} l=0.15
XRN tied tied 0 0 sky130_fd_pr__nfet_01v8 w={wrn} l=0.15
.control
op
let trip_loop = v(tied)
print trip_loop
.endc
.end
