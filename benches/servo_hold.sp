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

* The deck is meant for ss_cold with the extracted OTA. The values come from
* one 600 us run of this deck at ss_cold, read at the carrier peaks of its
* last 270 us (the phase at which this run starts). CTR carries the triangle
* current of Rcen, so at the peak it sits above its mean. AVG, the average
* of the OTA outputs on which the servo's integrator rides, runs 27 mV above
* VCM there.
.param avg_start = 27.3m
.param int_start = -11.5m
.param ctr_start = -3.8m
.param sense_start = -1.6m
.param tri_start = 144m
.ic v(xdut.xsrv.avg)={vcm_start + avg_start}
.ic v(xdut.xsrv.int)={vcm_start + int_start}  v(xdut.ctr)={vcm_start + ctr_start}
.ic v(xdut.xsrv.sense)={vcm_start + sense_start}  v(xdut.tri)={vcm_start + tri_start}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* 16 periods of 2.2222 us, one ring of the filter's common mode, for SENSE
* to settle, then two windows of 48 periods. At the default reltol the
* comparator edges jitter by a few ns (1 mV of TRI at 0.19 mV/ns), which puts
* about 0.08% of VDD of noise on the common mode of four periods, so the
* windows are long. INT integrates the error and shows the drift more finely.
.control
save v(outp) v(outn) v(vdd) v(vss) v(xdut.ctr) v(xdut.vcm) v(xdut.xsrv.int) i(vmis)
save @m.xdut.xcar.xmps.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 248.8889u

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
rusage time
.endc
.end
