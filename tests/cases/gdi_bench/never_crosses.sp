* measure that never crosses
.param vdd=1.8
VPWR vpwr 0 {vdd}
R1 vpwr half 1k
R2 half 0 1k
.control
op
let vdd = v(vpwr)
print vdd
tran 1n 10n
meas tran t_cross when v(half)=1.0 rise=1
let level = t_cross * 1e9
print level
.endc
.end
