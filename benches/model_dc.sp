model_dc: whole driver at a DC input, for the model's comparison
* ----------------------------------------------------------------------------
* model_dc.sp   differential load voltage at one DC input
* ----------------------------------------------------------------------------

* vin comes from the model bench, ahead of this body
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

* 36 periods of 2.2222 us; the last 12 are averaged, as in transfer
.control
save v(loadp) v(loadn)
tran 10n 80u
let vload = v(loadp) - v(loadn)
meas tran load_v avg vload from=53.3333u to=80u
rusage time
.endc
.end
