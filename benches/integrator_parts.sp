integrator_parts: one Rin unit and one Cint at the corner
* ----------------------------------------------------------------------------
* integrator_parts.sp   resistor unit and integrating capacitor
* ----------------------------------------------------------------------------

* The unit sits between 0.75 V and a virtual ground at 0.65 V, the capacitor
* between VDD/2 and ground, each read through its own source.
VA     a 0 0.75
VB     b 0 0.65
XRIN   a b 0 sky130_fd_pr__res_high_po w=1 l=614.6
VC     c 0 {vdd / 2} ac 1
XCINT  c 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.control
set num_threads=1
op
let rin_kohm = 0.1 / (-i(va)) / 1e3
echo "rin_kohm = $&rin_kohm"
ac lin 1 10k 10k
let cint_pf = abs(i(vc)) / (2 * pi * 10e3) * 1e12
echo "cint_pf = $&cint_pf"
.endc
.end
