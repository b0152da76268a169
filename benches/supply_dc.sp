supply_dc: whole driver at 1.62 V and 1.98 V supply
* ----------------------------------------------------------------------------
* supply_dc.sp   DC supply rejection at 0.25 V input
* ----------------------------------------------------------------------------

.param vin=0.25
.param vsupply=1.62
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

* 36 periods of 2.2222 us at each supply; the last 12 are averaged
.control
save v(loadp) v(loadn)
tran 10n 80u
let vload = v(loadp) - v(loadn)
meas tran load_low avg vload from=53.3333u to=80u
set load_low = $&load_low

alterparam vsupply=1.98
reset
tran 10n 80u
let vload = v(loadp) - v(loadn)
meas tran load_high avg vload from=53.3333u to=80u

let shift = 1000 * abs(load_high - $load_low)
echo "shift_mv = $&shift"
rusage time
.endc
.end
