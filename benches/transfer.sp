transfer: whole driver at -0.25 V and +0.25 V input
* ----------------------------------------------------------------------------
* transfer.sp   signed DC gain of the whole driver
* ----------------------------------------------------------------------------

.param vin=-0.25
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

* 36 periods of 2.2222 us; the last 12 are averaged
.control
save v(loadp) v(loadn)
tran 10n 80u
let vload = v(loadp) - v(loadn)
meas tran load_neg avg vload from=53.3333u to=80u
set load_neg = $&load_neg

alterparam vin=0.25
reset
tran 10n 80u
let vload = v(loadp) - v(loadn)
meas tran load_pos avg vload from=53.3333u to=80u

let gain = (load_pos - $load_neg) / 0.5
echo "gain_v_per_v = $&gain"
rusage time
.endc
.end
