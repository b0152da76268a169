servo_hold: bridge common mode held by the servo with the carrier source 3% high
* ----------------------------------------------------------------------------
* servo_hold.sp   servo hold of the bridge common mode, carrier mismatch
* ----------------------------------------------------------------------------

* The run starts near the held solution (carrier_mismatch.spice), so its
* windows show the hold and not the approach to it, which servo_settle.sp
* takes from the written state.
.param vin=0
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
.include $ROOT/spice/carrier_mismatch.spice
VSUP vsrc 0 {vsupply}

* 16 periods of 2.2222 us, then two windows of 24 periods. The 2 ns largest
* step keeps the simulator's own edge jitter near 0.05% of a period
* (full_scale); at 10 ns it put about 0.3% of VDD on single periods.
.control
save v(outp) v(outn) v(vdd) v(vss) v(xdut.ctr) v(xdut.vcm) v(xdut.xsrv.int) i(vmis)
save @m.xdut.xcar.xmps.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 142.2222u

* bridge common mode, second window
meas tran outp2  avg v(outp)           from=88.8889u to=142.2222u
meas tran outn2  avg v(outn)           from=88.8889u to=142.2222u
meas tran vdd2   avg v(vdd)            from=88.8889u to=142.2222u
meas tran vss2   avg v(vss)            from=88.8889u to=142.2222u
meas tran ctr2   avg v(xdut.ctr)       from=88.8889u to=142.2222u
meas tran vcm2   avg v(xdut.vcm)       from=88.8889u to=142.2222u
meas tran int2   avg v(xdut.xsrv.int)  from=88.8889u to=142.2222u

* first window
meas tran outp1  avg v(outp)           from=35.5556u to=88.8889u
meas tran outn1  avg v(outn)           from=35.5556u to=88.8889u
meas tran vdd1   avg v(vdd)            from=35.5556u to=88.8889u
meas tran vss1   avg v(vss)            from=35.5556u to=88.8889u
meas tran int1   avg v(xdut.xsrv.int)  from=35.5556u to=88.8889u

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
meas tran isource avg @m.xdut.xcar.xmps.msky130_fd_pr__pfet_01v8_lvt[id] from=141.1111u to=142.2222u
meas tran iadded  avg i(vmis) from=141.1111u to=142.2222u
let added_mismatch_pct = 100*iadded/abs(isource)
let added_mismatch_na = 1e9*iadded
echo "added_mismatch_pct = $&added_mismatch_pct"
echo "added_mismatch_na = $&added_mismatch_na"
rusage time
.endc
.end
