supply_dc: whole driver at 1.62 V, the corner's supply and 1.98 V
* ----------------------------------------------------------------------------
* supply_dc.sp   DC supply rejection at 0.25 V input
* ----------------------------------------------------------------------------

* The shift is the spread of the load voltage over the three supplies, so it
* also holds the steps from the corner's own supply to either end.
.param vin=0.25
.param step=0
.param vcorner={vdd}
.param vsupply={step == 0 ? 1.62 : step == 1 ? vcorner : 1.98}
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

alterparam step=1
reset
save v(loadp) v(loadn)
tran 10n 80u
let vload = v(loadp) - v(loadn)
meas tran load_corner avg vload from=53.3333u to=80u
set load_corner = $&load_corner

alterparam step=2
reset
save v(loadp) v(loadn)
tran 10n 80u
let vload = v(loadp) - v(loadn)
meas tran load_high avg vload from=53.3333u to=80u

let top = max(max($load_low, $load_corner), load_high)
let bottom = min(min($load_low, $load_corner), load_high)
let shift = 1000 * (top - bottom)
echo "shift_mv = $&shift"
rusage time
.endc
.end
