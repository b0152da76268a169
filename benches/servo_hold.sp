servo_hold: bridge common mode held by the servo with the carrier source 3% high
* ----------------------------------------------------------------------------
* servo_hold.sp   servo hold of the bridge common mode, carrier mismatch
* ----------------------------------------------------------------------------

.param vin=0
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

* ----------------------------------------------------------------------------
* Added mismatch
* ----------------------------------------------------------------------------

* The carrier current is V(X)/Rc, and a bench copy of one Rc unit at 1 V
* gives 1/Rc at this corner. The extra 3% flows into TRI only while CLK is
* low, when the source charges it. The deck checks it against the drain
* current of the source mirror over one low half period.
vrref rref 0 1
xrref rref 0 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
bmis  0 mis i = -0.03*(v(xdut.xcar.x) - v(vss))*i(vrref)*0.5*(1 - tanh((v(clk) - v(vdd)/2)/50m))
vmis  mis xdut.tri 0

* ----------------------------------------------------------------------------
* Written state near the held solution
* ----------------------------------------------------------------------------

* With held = 1 the run starts near the held solution, so the windows show
* the hold and not the approach to it. The values come from one 500 us run
* of the driver at ss_cold with this deck's mismatch from the written state,
* read at the carrier peaks of its last 270 us (the phase at which this run
* starts); S1 and SENSE carry the sense ripple's value at that phase. AVG,
* the average of the OTA outputs on which the servo's integrator rides, runs
* 27 mV above VCM there. With held = 0 the run starts from the written state
* alone, whose integrator carries no charge.
.param held=1
.param hold={held}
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

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* 16 periods of 2.2222 us, one ring of the filter's common mode, then two
* windows of 48 periods. With held = 0 the second window gives the final
* value against which each period's bridge common mode is counted as
* settled. The 2 ns largest step keeps the simulator's own edge jitter near
* 0.05% of a period (full_scale); at 10 ns it put about 0.3% of VDD on
* single periods.
.control
save v(outp) v(outn) v(vdd) v(vss) v(xdut.ctr) v(xdut.vcm) v(xdut.xsrv.int) i(vmis)
save @m.xdut.xcar.xmps.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 248.8889u

* bridge common mode, second window
meas tran outp2  avg v(outp)           from=142.2222u to=248.8889u
meas tran outn2  avg v(outn)           from=142.2222u to=248.8889u
meas tran vdd2   avg v(vdd)            from=142.2222u to=248.8889u
meas tran vss2   avg v(vss)            from=142.2222u to=248.8889u
meas tran ctr2   avg v(xdut.ctr)       from=142.2222u to=248.8889u
meas tran vcm2   avg v(xdut.vcm)       from=142.2222u to=248.8889u
meas tran int2   avg v(xdut.xsrv.int)  from=142.2222u to=248.8889u

* first window
meas tran outp1  avg v(outp)           from=35.5556u to=142.2222u
meas tran outn1  avg v(outn)           from=35.5556u to=142.2222u
meas tran vdd1   avg v(vdd)            from=35.5556u to=142.2222u
meas tran vss1   avg v(vss)            from=35.5556u to=142.2222u
meas tran int1   avg v(xdut.xsrv.int)  from=35.5556u to=142.2222u

let cm1 = 100*((outp1 + outn1)/2 - (vdd1 + vss1)/2)/(vdd1 - vss1)
let cm2 = 100*((outp2 + outn2)/2 - (vdd2 + vss2)/2)/(vdd2 - vss2)
let cm_error_pct = cm2
let cm_drift_pct = cm2 - cm1
let ctr_shift_mv = 1e3*(ctr2 - vcm2)
echo "cm_error_pct = $&cm_error_pct"
echo "cm_drift_pct = $&cm_drift_pct"
echo "ctr_shift_mv = $&ctr_shift_mv"
let int_drift_mv = 1e3*(int2 - int1)
echo "int_drift_mv = $&int_drift_mv"

* added current against the source mirror, last low half period
meas tran isource avg @m.xdut.xcar.xmps.msky130_fd_pr__pfet_01v8_lvt[id] from=247.7778u to=248.8889u
meas tran iadded  avg i(vmis) from=247.7778u to=248.8889u
let added_mismatch_pct = 100*iadded/abs(isource)
let added_mismatch_na = 1e9*iadded
echo "added_mismatch_pct = $&added_mismatch_pct"
echo "added_mismatch_na = $&added_mismatch_na"

* bridge nodes for the settling count
let v_outp = v(outp)
let v_outn = v(outn)
let v_vdd = v(vdd)
let v_vss = v(vss)
set wr_singlescale
set wr_vecnames
wrdata bridge_cm.txt v_outp v_outn v_vdd v_vss
rusage time
.endc
.end
