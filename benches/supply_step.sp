supply_step: whole driver through a 10% supply step up and back
* ----------------------------------------------------------------------------
* supply_step.sp   load voltage through supply steps at 0.25 V input
* ----------------------------------------------------------------------------

* The source steps from the corner's supply to 10% above it in 1 us at
* 40 us, and back at 100 us.
.param vin=0.25
.param vsupply={vdd}
.param vhigh={1.1 * vsupply}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 pwl(0 {vsupply} 40u {vsupply} 41u {vhigh} 100u {vhigh} 101u {vsupply})

.control
save v(loadp) v(loadn)
tran 10n 160u
let v_load = v(loadp) - v(loadn)
linearize v_load
set wr_singlescale
set wr_vecnames
wrdata load.txt v_load
rusage time
.endc
.end
