* ----------------------------------------------------------------------------
* carrier_mismatch.spice   carrier source 3% above its sink, and the state
*                          the servo holds against it at ss_cold
* ----------------------------------------------------------------------------

* A deck includes it after initial_state.spice. With hold = 1 the run starts
* near the held solution; with hold = 0 from the written state alone, whose
* integrator carries no charge.

* ----------------------------------------------------------------------------
* Added mismatch
* ----------------------------------------------------------------------------

* The carrier current is V(X)/Rc, and a bench copy of one Rc unit at 1 V
* gives 1/Rc at this corner. The extra 3% flows into TRI only while CLK is
* low, when the source charges it. A deck may check it against the drain
* current of the source mirror over one low half period.
vrref rref 0 1
xrref rref 0 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
bmis  0 mis i = -0.03*(v(xdut.xcar.x) - v(vss))*i(vrref)*0.5*(1 - tanh((v(clk) - v(vdd)/2)/50m))
vmis  mis xdut.tri 0

* ----------------------------------------------------------------------------
* Written state near the held solution
* ----------------------------------------------------------------------------

* The values come from one 500 us run of the driver at ss_cold with this
* mismatch from the written state, read at the carrier peaks of its last
* 270 us (the phase at which a run starts); S1 and SENSE carry the sense
* ripple's value at that phase. AVG, the average of the OTA outputs on which
* the servo's integrator rides, runs 27 mV above VCM there.
.param hold=1
.param avg_start   = 26.9m
.param int_start   = -12.7m
.param iz_start    = -12.0m
.param ctr_start   = -7.2m
.param s1_start    = -37.8m
.param sense_start = 36.0m
.param tri_start   = 144.2m
.ic v(xdut.xsrv.avg)={vcm_start + hold * avg_start}  v(xdut.xsrv.int)={vcm_start + hold * int_start}
.ic v(xdut.xsrv.iz)={vcm_start + hold * iz_start}  v(xdut.ctr)={vcm_start + hold * ctr_start}
.ic v(xdut.xsrv.s1)={vcm_start + hold * s1_start}  v(xdut.xsrv.sense)={vcm_start + hold * sense_start}
.ic v(xdut.tri)={vcm_start + hold * tri_start + (1 - hold) * vsupply / 12}
