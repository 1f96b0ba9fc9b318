* GDI settled leakage of ixora__gdif1_1 in its four input states

* Models and temperature are not loaded here. The study runner (gdi_study.py)
* supplies .lib and .temp and places its own .param vdd after this file.
.param vdd=1.8

* ngspice resolves this path from this file's folder, so the deck runs from
* any run folder.
.include ../cells/ixora__gdif1_1.spice

* one instance per state (A B), each with its own supply and inputs
VP00 vp00 0 {vdd}
VA00 a00 0 0
VB00 b00 0 0
X00 a00 b00 0 0 vp00 vp00 y00 ixora__gdif1_1

VP01 vp01 0 {vdd}
VA01 a01 0 0
VB01 b01 0 {vdd}
X01 a01 b01 0 0 vp01 vp01 y01 ixora__gdif1_1

VP10 vp10 0 {vdd}
VA10 a10 0 {vdd}
VB10 b10 0 0
X10 a10 b10 0 0 vp10 vp10 y10 ixora__gdif1_1

VP11 vp11 0 {vdd}
VA11 a11 0 {vdd}
VB11 b11 0 {vdd}
X11 a11 b11 0 0 vp11 vp11 y11 ixora__gdif1_1

.control
op
let vdd = v(vp00)
print vdd

* Count every source that holds VDD, because a GDI stage draws part of its
* leakage through B rather than VPWR. A source at 0 V delivers no power.
let supply_00 = -i(vp00)
let supply_01 = -i(vp01)
let supply_10 = -i(vp10)
let supply_11 = -i(vp11)
let input_01 = -i(vb01)
let input_10 = -i(va10)
let input_11 = -i(va11) - i(vb11)
let leak_00 = supply_00
let leak_01 = supply_01 + input_01
let leak_10 = supply_10 + input_10
let leak_11 = supply_11 + input_11

* settled outputs
let y_00 = v(y00)
let y_01 = v(y01)
let y_10 = v(y10)
let y_11 = v(y11)

print supply_00 supply_01 supply_10 supply_11
print input_01 input_10 input_11
print leak_00
print leak_01
print leak_10
print leak_11
print y_00
print y_01
print y_10
print y_11
.endc

.end
