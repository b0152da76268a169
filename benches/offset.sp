offset: whole driver at zero input with mismatch
* ----------------------------------------------------------------------------
* offset.sp   differential load voltage at zero input, signed
* ----------------------------------------------------------------------------

.param vin=0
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
meas tran load_v avg vload from=53.3333u to=80u
let offset = 1000 * load_v
echo "offset_mv = $&offset"
rusage time
.endc
.end
