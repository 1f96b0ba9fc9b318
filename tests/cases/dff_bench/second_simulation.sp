* second simulation for the flip-flop bench
* The test adds a .nodeset line for every storage node, from the bench's lead-in.
.param vdd=1.8
VPWR vpwr 0 {vdd}

* one flip-flop in each stored state, loaded as in the bench
VCLK clk 0 0
VD0 d0 0 0
VD1 d1 0 {vdd}
X0 clk d0 0 0 vpwr vpwr q0 ixora__dfxtp_1
X1 clk d1 0 0 vpwr vpwr q1 ixora__dfxtp_1
XL0 q0 0 0 vpwr vpwr y0 ixora__inv_1
XL1 q1 0 0 vpwr vpwr y1 ixora__inv_1

* chain of the flip-flop's inner inverter, each stage loaded by the next
.subckt fo1_stage in out vpwr
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
VIN a0 0 PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)
XF1 a0 a1 vpwr fo1_stage
XF2 a1 a2 vpwr fo1_stage
XF3 a2 a3 vpwr fo1_stage
XF4 a3 a4 vpwr fo1_stage
XF5 a4 a5 vpwr fo1_stage

.control
* static states with CLK low, then high
op
let vdd = v(vpwr)
set supply = $&vdd
let half = 0.5 * vdd
print vdd
let op_m_d0_low = v(x0.m)
let op_mb_d0_low = v(x0.mb)
let op_s_d0_low = v(x0.s)
let op_sb_d0_low = v(x0.sb)
let op_m_d1_low = v(x1.m)
let op_mb_d1_low = v(x1.mb)
let op_s_d1_low = v(x1.s)
let op_sb_d1_low = v(x1.sb)
print op_m_d0_low op_mb_d0_low op_s_d0_low op_sb_d0_low
print op_m_d1_low op_mb_d1_low op_s_d1_low op_sb_d1_low
alter VCLK dc = $supply
op
let op_m_d0_high = v(x0.m)
let op_mb_d0_high = v(x0.mb)
let op_s_d0_high = v(x0.s)
let op_sb_d0_high = v(x0.sb)
let op_m_d1_high = v(x1.m)
let op_mb_d1_high = v(x1.mb)
let op_s_d1_high = v(x1.s)
let op_sb_d1_high = v(x1.sb)
let op_q_d0_high = v(q0)
let op_q_d1_high = v(q1)
print op_m_d0_high op_mb_d0_high op_s_d0_high op_sb_d0_high
print op_m_d1_high op_mb_d1_high op_s_d1_high op_sb_d1_high
print op_q_d0_high op_q_d1_high

* FO1 delay of the middle stage, the mean of its two edges
tran 1p 5n 0 5p
let level = 0.5 * $supply
meas tran fo1_fall trig v(a2) val=$&level rise=1 targ v(a3) val=$&level fall=1
meas tran fo1_rise trig v(a2) val=$&level fall=1 targ v(a3) val=$&level rise=1
let fo1_delay = (fo1_fall + fo1_rise) / 2 * 1e9
print fo1_delay
.endc
