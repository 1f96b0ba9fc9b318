* swing assist alone at the bench's bias
* Gate at 0 (B low), source and bulk at vdd, drain at the middle of Y's
* swing from 0 to 0.9 VDD.
.param vdd=1.8
VPWR vpwr 0 {vdd}
VG g 0 0
VD d 0 {0.45*vdd}
XAP d g vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.control
op
let i_assist = i(VD)
print i_assist
.endc
.end
