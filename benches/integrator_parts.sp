integrator_parts: one Rin unit, the Rf chain and one Cint at the corner
* ----------------------------------------------------------------------------
* integrator_parts.sp   resistor unit, feedback lag and integrating capacitor
* ----------------------------------------------------------------------------

* The unit sits between 0.75 V and a virtual ground at 0.65 V, the capacitor
* between VDD/2 and ground, each read through its own source. Rf is three
* units in series, as at the top level; its capacitance to the substrate
* delays the current that it feeds into the virtual ground, and the phase of
* that current at 1 MHz gives the lag.
VA     a 0 0.75
VB     b 0 0.65
XRIN   a b 0 sky130_fd_pr__res_high_po w=1 l=614.6
VC     c 0 {vdd / 2}
XCINT  c 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
VF     f 0 {vdd / 2}
XRF1   f f1 0 sky130_fd_pr__res_high_po w=1 l=614.6
XRF2   f1 f2 0 sky130_fd_pr__res_high_po w=1 l=614.6
XRF3   f2 g 0 sky130_fd_pr__res_high_po w=1 l=614.6
VG     g 0 0.65

.control
set num_threads=1
op
let rin_kohm = 0.1 / (-i(va)) / 1e3
echo "rin_kohm = $&rin_kohm"
alter vc ac = 1
ac lin 1 10k 10k
let cint_pf = abs(i(vc)) / (2 * pi * 10e3) * 1e12
echo "cint_pf = $&cint_pf"
alter vc ac = 0
alter vf ac = 1
ac lin 1 1meg 1meg
let rf_lag_ns = -ph(i(vg)) / (2 * pi * 1e6) * 1e9
echo "rf_lag_ns = $&rf_lag_ns"
.endc
.end
