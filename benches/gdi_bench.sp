* GDI bench for ixora__gdif1_1

* Models and temperature are not loaded here. signoff, or the corner runner
* gdi_bench.py, supplies .lib and .temp and sets vdd after this file.
.param vdd=1.8
.param wrp=1.0 wrn=0.65

* ngspice resolves these paths from this file's folder, so the deck runs
* from any run folder.
.include ../cells/ixora__gdif1_1.spice

* supplies
* Feed the restorer copy from its own source, so that VPWR carries only the
* cell's current.
VPWR vpwr 0 {vdd}
VPR vpr 0 {vdd}

* cell under test
* B falls at 2 ns (the weak-0 edge), stays low until 2.1 us and then rises.
VA a 0 0
VB b 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 2.1u 0 2.1001u {vdd})
X1 a b 0 0 vpwr vpwr y ixora__gdif1_1
CY y 0 4f

* restorer alone
* Keep wrp and wrn equal to the XRP and XRN widths in ixora__gdif1_1.
VIN in 0 0
XRP yr in vpr vpr sky130_fd_pr__pfet_01v8_hvt w={wrp} l=0.15
XRN yr in 0 0 sky130_fd_pr__nfet_01v8 w={wrn} l=0.15

.control
* restorer transfer curve
op
let vdd = v(vpwr)
print vdd
set supply = $&vdd
dc VIN 0 $supply 1m
let gain = deriv(v(yr))
meas dc vil when gain=-1 fall=1
meas dc vih when gain=-1 rise=1
meas dc trip when v(yr)=v(in)
print vil
print vih
print trip

* Keep the levels in variables, because each analysis opens a new plot.
set lowest_vil = $&vil

* transient
* Limit the step to 10 ps over the whole run, so that both edges are resolved
* and the rising edge still starts from the level that 2 us at B = 0 left.
tran 1p 2.11u 0 10p
let half = 0.5 * $supply
let y10 = 0.1 * $supply
let y90 = 0.9 * $supply

* edge times
meas tran tb_fall when v(b)=$&half fall=1
meas tran tb_rise when v(b)=$&half rise=1
let t1 = tb_fall + 1n
let t6 = tb_fall + 6n
let t10 = tb_fall + 10n
let t100 = tb_fall + 100n
let t1000 = tb_fall + 1u
let t2000 = tb_fall + 2u
let tr1 = tb_rise + 1n

* swing on the unrestored node
meas tran weak0_1ns find v(x1.n) at=$&t1
meas tran weak0_6ns find v(x1.n) at=$&t6
meas tran strong1_1ns find v(x1.n) at=$&tr1
let vil_margin = $lowest_vil - weak0_6ns

* restore times
* Measure each delay as one trig and targ pair, because meas rounds an
* absolute time near 2.1 us to 1 ps.
meas tran delay_fall trig v(b) val=$&half fall=1 targ v(y) val=$&y90 rise=1
meas tran delay_rise trig v(b) val=$&half rise=1 targ v(y) val=$&y10 fall=1
let t_bfall_y90 = delay_fall * 1e9
let t_brise_y10 = delay_rise * 1e9
meas tran level_fall find v(y) at=$&t1
meas tran level_rise find v(y) at=$&tr1
let yhigh_1ns = level_fall
let ylow_1ns = level_rise

* supply current and tail energy after the weak-0 edge
meas tran supply_10 find i(VPWR) at=$&t10
meas tran supply_100 find i(VPWR) at=$&t100
meas tran supply_1000 find i(VPWR) at=$&t1000
meas tran charge_tail integ i(VPWR) from=$&t1 to=$&t2000
let i_vpwr_10ns = -supply_10 * 1e9
let i_vpwr_100ns = -supply_100 * 1e9
let i_vpwr_1us = -supply_1000 * 1e9
let e_tail = -charge_tail * $supply * 1e15

* figures
print weak0_1ns
print weak0_6ns
print strong1_1ns
print vil_margin
print t_bfall_y90
print t_brise_y10
print yhigh_1ns
print ylow_1ns
print i_vpwr_10ns
print i_vpwr_100ns
print i_vpwr_1us
print e_tail
.endc

.end
