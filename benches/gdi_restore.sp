* GDI restore bench for ixora__gdif1_1

* Models and temperature are not loaded here. The corner driver (gdi_restore.py)
* supplies .lib and .temp and places its own .param vdd after this file.
.param vdd=1.8
.param wrp=1.0 wrn=0.65

* ngspice resolves these paths from this file's folder, so the deck runs
* from any run folder.
.include ../cells/ixora__gdif1_1.spice
.include ../cells/ixora__inv_1.spice

* supply
VPWR vpwr 0 {vdd}

* ramp-driven cell
* Hold B low until 210 ns so the 200 ns restore window closes before B rises.
VA a 0 0
VB b 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 210n 0 210.1n {vdd})
X1 a b 0 0 vpwr vpwr y ixora__gdif1_1
CY y 0 2f

* inverter-driven cell
VD d 0 PWL(0 0 2n 0 2.1n {vdd} 210n {vdd} 210.1n 0)
XD d 0 0 vpwr vpwr bi ixora__inv_1
X2 a bi 0 0 vpwr vpwr yi ixora__gdif1_1
CYI yi 0 2f

* restorer alone
* Keep wrp and wrn equal to the XRP and XRN widths in ixora__gdif1_1.
VIN in 0 0
XRP yr in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wrp} l=0.15
XRN yr in 0 0 sky130_fd_pr__nfet_01v8 w={wrn} l=0.15

.control
* restorer transfer curve
op
let vdd = v(vpwr)
print vdd
dc VIN 0 $&vdd 1m
let gain = deriv(v(yr))
meas dc vil when gain=-1 fall=1
meas dc vih when gain=-1 rise=1
meas dc trip when v(yr)=v(in)
print vil
print vih
print trip

* edges
tran 5p 215n
let half = 0.5 * v(vpwr)[0]
let y90 = 0.9 * v(vpwr)[0]

* ramp-driven figures
meas tran tb_fall when v(b)=$&half fall=1
meas tran tb_rise when v(b)=$&half rise=1
let t1 = tb_fall + 1n
let t6 = tb_fall + 6n
let tr1 = tb_rise + 1n
meas tran weak0_1ns find v(x1.n) at=$&t1
meas tran weak0_6ns find v(x1.n) at=$&t6
meas tran y_6ns find v(y) at=$&t6
meas tran strong1_1ns find v(x1.n) at=$&tr1

* Mark a restore time that misses the 200 ns window as 1e9, so a slow
* corner shows plainly in the table instead of failing the run.
let ty = 1e9
meas tran ty when v(y)=$&y90 rise=1
let t_restore = (ty - tb_fall) * 1e9
if t_restore > 200
  let t_restore = 1e9
end

* inverter-driven figures
meas tran tbi_fall when v(bi)=$&half fall=1
meas tran tbi_rise when v(bi)=$&half rise=1
let ti1 = tbi_fall + 1n
let ti6 = tbi_fall + 6n
let tir1 = tbi_rise + 1n
meas tran weak0_1ns_inv find v(x2.n) at=$&ti1
meas tran weak0_6ns_inv find v(x2.n) at=$&ti6
meas tran y_6ns_inv find v(yi) at=$&ti6
meas tran strong1_1ns_inv find v(x2.n) at=$&tir1
let tyi = 1e9
meas tran tyi when v(yi)=$&y90 rise=1
let t_restore_inv = (tyi - tbi_fall) * 1e9
if t_restore_inv > 200
  let t_restore_inv = 1e9
end

* transient figures
print weak0_1ns
print weak0_6ns
print y_6ns
print strong1_1ns
print t_restore
print weak0_1ns_inv
print weak0_6ns_inv
print y_6ns_inv
print strong1_1ns_inv
print t_restore_inv
.endc

.end
