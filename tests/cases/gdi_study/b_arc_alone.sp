* gdif1 B arc from the DC point with B low, written out for crossings found in Python
.param vdd=1.8
VPWR vpwr 0 {vdd}
VA a 0 0
VB b 0 PWL(0 0 3n 0 3.1n {vdd})
X1 a b 0 0 vpwr vpwr y ixora__gdif1_1
CY y 0 4f
.control
tran 1p 6n
wrdata b_arc_alone.txt v(b) v(y)
.endc
.end
