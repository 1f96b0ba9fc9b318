* bench deck whose measure never crosses
.param vdd=1.8
.param ramp_fast=16.667p ramp_capture=2.5n ramp_race=2.5n
VPWR vpwr 0 {vdd}
R1 vpwr half 1k
R2 half 0 1k
.control
op
let vdd = v(vpwr)
print vdd
tran 1n 10n
meas tran t_cross when v(half)=1.0 rise=1
let tcq_rise_fast = t_cross * 1e9
print tcq_rise_fast
.endc
.end
