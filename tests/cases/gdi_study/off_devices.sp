* gdif1 off devices alone in the state A = 1, B = 1
.param vdd=1.8
VH high 0 {vdd}
* pass pMOS: source on B, gate on A, drain on N held at 0 by the GDI nMOS
XMP 0 high high high sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
* restorer nMOS: drain on Y held at VDD by the restorer pMOS, gate on N
XRN high 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.control
op
let off_sum = -i(vh)
print off_sum
.endc
.end
