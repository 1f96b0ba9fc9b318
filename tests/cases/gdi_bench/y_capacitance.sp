* capacitance of ixora__gdif1_1 on Y
* A and B low, Y held at the middle of its swing from 0 to 0.9 VDD. The cell
* netlist is included ahead of this file.
.param vdd=1.8
VPWR vpwr 0 {vdd}
VA a 0 0
VB b 0 0
VY y 0 DC {0.45*vdd} AC 1
X1 a b 0 0 vpwr vpwr y ixora__gdif1_1
.control
ac lin 1 1g 1g
let c_y = -imag(i(VY)) / (2 * pi * 1e9)
print c_y
.endc
.end
