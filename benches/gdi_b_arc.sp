* GDI B-arc delay of ixora__gdif1_1 against the level of its unrestored node

* Models and temperature are not loaded here. The study runner (gdi_study.py)
* supplies .lib and .temp and places its own .param vdd after this file.
.param vdd=1.8

* ngspice resolves this path from this file's folder, so the deck runs from
* any run folder.
.include ../cells/ixora__gdif1_1.spice

* supply
* Load Y with 4 fF as the GDI bench does.
VPWR vpwr 0 {vdd}
VA a 0 0

* lead-in: B rises 2 ns (50 % to 50 %) after a falling edge
VBL bl 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
XL a bl 0 0 vpwr vpwr yl ixora__gdif1_1
CYL yl 0 4f

* from the DC operating point with B low
VBD bd 0 PWL(0 0 3n 0 3.1n {vdd})
XD a bd 0 0 vpwr vpwr yd ixora__gdif1_1
CYD yd 0 4f

.control
tran 1p 6n
let vdd = v(vpwr)[0]
print vdd
let half = 0.5 * vdd

* B rising at 50 % to Y falling at 50 %
meas tran delay_lead trig v(bl) val=$&half rise=1 targ v(yl) val=$&half fall=1
meas tran delay_dc trig v(bd) val=$&half rise=1 targ v(yd) val=$&half fall=1
let b_rise_lead = delay_lead * 1e12
let b_rise_dc = delay_dc * 1e12
print b_rise_lead
print b_rise_dc
.endc

.end
