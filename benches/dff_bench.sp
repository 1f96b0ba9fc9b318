* D flip-flop bench for ixora__dfxtp_1

* Models and temperature are not loaded here. The corner runner dff_bench.py
* supplies .lib and .temp and sets vdd and the three ramps after this file.
* Under signoff (dff_bench.py --signoff) it writes a copy that includes
* signoff's header for the models and signoff's netlist for the schematic.
* Each ramp is the 0 to 100 % time of a straight edge. The defaults are tt's,
* the kit's 0.01 ns and 1.5 ns slews between 20 % and 80 %.
.param vdd=1.8
.param ramp_fast=16.667p ramp_capture=2.5n ramp_race=2.5n

* ngspice resolves these paths from this file's folder, so the deck runs
* from any run folder.
.include ../cells/ixora__dfxtp_1.spice
.include ../cells/ixora__inv_1.spice

* schedule
* Lead-in with D = 0: CLK pulses at 2, 6 and 12 ns. Capture at the slow
* ramp: D = 1 from 18 ns, CLK rises from t_c1. D = 0 from t_d0, CLK rises
* from t_c2. Race blocks: CLK falls from t_f1 to t_f4 at the race ramp, each
* block opened by a fast rising edge that loads the opposite value into Q.
.param t_d1=18n t_c1=24n
.param t_u1={t_c1 + ramp_capture + 8n}
.param t_d0={t_u1 + 2n}
.param t_c2={t_u1 + 6n}
.param t_f1={t_c2 + ramp_capture + 10n}
.param t_r2={t_f1 + ramp_race + 6n}
.param t_f2={t_r2 + 8n}
.param t_r3={t_f2 + ramp_race + 6n}
.param t_f3={t_r3 + 8n}
.param t_r4={t_f3 + ramp_race + 6n}
.param t_f4={t_r4 + 8n}
.param t_end={t_f4 + ramp_race + 6n}

* D moves 4 ns or 0.2 ns before CLK's falling 50 % point in each race block
.param m_1={t_f1 + ramp_race / 2} m_2={t_f2 + ramp_race / 2}
.param m_3={t_f3 + ramp_race / 2} m_4={t_f4 + ramp_race / 2}
.param t_e1={m_1 - 4n - ramp_fast / 2} t_e2={m_2 - 0.2n - ramp_fast / 2}
.param t_e3={m_3 - 0.2n - ramp_fast / 2} t_e4={m_4 - 4n - ramp_fast / 2}

.csparam tc1={t_c1} tc2={t_c2} tu1={t_u1} tr2={t_r2} tr3={t_r3} tend={t_end}
.csparam mid1={m_1} mid2={m_2} mid3={m_3} mid4={m_4}

* supplies
VPWR vpwr 0 {vdd}

* cell under test
VCLK clk 0 PWL(0 0
+ 2n 0 {2n + ramp_fast} {vdd} 4n {vdd} {4n + ramp_fast} 0
+ 6n 0 {6n + ramp_fast} {vdd} 8n {vdd} {8n + ramp_fast} 0
+ 12n 0 {12n + ramp_fast} {vdd} 16n {vdd} {16n + ramp_fast} 0
+ {t_c1} 0 {t_c1 + ramp_capture} {vdd} {t_u1} {vdd} {t_u1 + ramp_fast} 0
+ {t_c2} 0 {t_c2 + ramp_capture} {vdd} {t_f1} {vdd} {t_f1 + ramp_race} 0
+ {t_r2} 0 {t_r2 + ramp_fast} {vdd} {t_f2} {vdd} {t_f2 + ramp_race} 0
+ {t_r3} 0 {t_r3 + ramp_fast} {vdd} {t_f3} {vdd} {t_f3 + ramp_race} 0
+ {t_r4} 0 {t_r4 + ramp_fast} {vdd} {t_f4} {vdd} {t_f4 + ramp_race} 0)
VD d 0 PWL(0 0
+ {t_d1} 0 {t_d1 + ramp_fast} {vdd} {t_d0} {vdd} {t_d0 + ramp_fast} 0
+ {t_e1} 0 {t_e1 + ramp_fast} {vdd} {t_e2} {vdd} {t_e2 + ramp_fast} 0
+ {t_e3} 0 {t_e3 + ramp_fast} {vdd} {t_e4} {vdd} {t_e4 + ramp_fast} 0)
X1 clk d 0 0 vpwr vpwr q ixora__dfxtp_1

* Q drives one inverter
X2 q 0 0 vpwr vpwr y ixora__inv_1

.control
op
let vdd = v(vpwr)
print vdd
set supply = $&vdd

tran 1p $&tend 0 10p
let half = 0.5 * $supply
let low = 0.2 * $supply
let high = 0.8 * $supply

* clock slews as the kit defines them, 20 % to 80 %
meas tran edge_capture trig v(clk) val=$&low td=$&tc1 rise=1 targ v(clk) val=$&high td=$&tc1 rise=1
let w0 = mid1 - 4.5n
meas tran edge_race trig v(clk) val=$&high td=$&w0 fall=1 targ v(clk) val=$&low td=$&w0 fall=1
let slew_capture = edge_capture * 1e9
let slew_race = edge_race * 1e9

* storage nodes after the lead-in, in both clock phases and both states
let t_d0_low = 11n
let t_d0_high = 15n
let t_d1_high = tu1 - 1n
let t_d1_low = tu1 + 1.5n
meas tran m_d0_low find v(x1.m) at=$&t_d0_low
meas tran mb_d0_low find v(x1.mb) at=$&t_d0_low
meas tran s_d0_low find v(x1.s) at=$&t_d0_low
meas tran sb_d0_low find v(x1.sb) at=$&t_d0_low
meas tran m_d0_high find v(x1.m) at=$&t_d0_high
meas tran mb_d0_high find v(x1.mb) at=$&t_d0_high
meas tran s_d0_high find v(x1.s) at=$&t_d0_high
meas tran sb_d0_high find v(x1.sb) at=$&t_d0_high
meas tran m_d1_high find v(x1.m) at=$&t_d1_high
meas tran mb_d1_high find v(x1.mb) at=$&t_d1_high
meas tran s_d1_high find v(x1.s) at=$&t_d1_high
meas tran sb_d1_high find v(x1.sb) at=$&t_d1_high
meas tran m_d1_low find v(x1.m) at=$&t_d1_low
meas tran mb_d1_low find v(x1.mb) at=$&t_d1_low
meas tran s_d1_low find v(x1.s) at=$&t_d1_low
meas tran sb_d1_low find v(x1.sb) at=$&t_d1_low

* capture at the slow ramp
* Read Q 1 ns before CLK falls after D = 1, and 1 ns before D moves after D = 0.
let t_q1 = tu1 - 1n
let t_q0 = mid1 - 5n
meas tran q_capture1 find v(q) at=$&t_q1
meas tran q_capture0 find v(q) at=$&t_q0
meas tran delay_rise_slow trig v(clk) val=$&half td=$&tc1 rise=1 targ v(q) val=$&half td=$&tc1 rise=1
meas tran delay_fall_slow trig v(clk) val=$&half td=$&tc2 rise=1 targ v(q) val=$&half td=$&tc2 fall=1
let tcq_rise_slow = delay_rise_slow * 1e9
let tcq_fall_slow = delay_fall_slow * 1e9

* capture at the fast ramp, on the edges that open race blocks 2 and 3
meas tran delay_rise_fast trig v(clk) val=$&half td=$&tr2 rise=1 targ v(q) val=$&half td=$&tr2 rise=1
meas tran delay_fall_fast trig v(clk) val=$&half td=$&tr3 rise=1 targ v(q) val=$&half td=$&tr3 fall=1
let tcq_rise_fast = delay_rise_fast * 1e9
let tcq_fall_fast = delay_fall_fast * 1e9

* race-through at the falling edge
* Q's peak-to-peak from 4.5 ns before CLK's falling 50 % point to 5 ns after it
let w1 = mid1 - 4.5n
let w2 = mid2 - 4.5n
let w3 = mid3 - 4.5n
let w4 = mid4 - 4.5n
let z1 = mid1 + 5n
let z2 = mid2 + 5n
let z3 = mid3 + 5n
let z4 = mid4 + 5n
meas tran swing_1 pp v(q) from=$&w1 to=$&z1
meas tran swing_2 pp v(q) from=$&w2 to=$&z2
meas tran swing_3 pp v(q) from=$&w3 to=$&z3
meas tran swing_4 pp v(q) from=$&w4 to=$&z4
let race_rise_4ns = swing_1 * 1e3
let race_fall_0p2ns = swing_2 * 1e3
let race_rise_0p2ns = swing_3 * 1e3
let race_fall_4ns = swing_4 * 1e3

* figures
print slew_capture
print slew_race
print m_d0_low
print mb_d0_low
print s_d0_low
print sb_d0_low
print m_d0_high
print mb_d0_high
print s_d0_high
print sb_d0_high
print m_d1_high
print mb_d1_high
print s_d1_high
print sb_d1_high
print m_d1_low
print mb_d1_low
print s_d1_low
print sb_d1_low
print q_capture1
print q_capture0
print tcq_rise_slow
print tcq_fall_slow
print tcq_rise_fast
print tcq_fall_fast
print race_rise_4ns
print race_fall_0p2ns
print race_rise_0p2ns
print race_fall_4ns

.endc

.end
