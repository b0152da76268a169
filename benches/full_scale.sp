full_scale: whole driver at 0.5 V input
* ----------------------------------------------------------------------------
* full_scale.sp   full-scale output and duty steadiness
* ----------------------------------------------------------------------------

.param vin=0.5
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

* 36 periods; output over the last 12, duty over the last 20. The 2 ns
* largest step keeps the simulator's own edge jitter near 0.05% of a period;
* at 10 ns it was 0.23% (sigma) with steps of 0.6%.
.control
save v(loadp) v(loadn) v(outp) v(outn)
tran 2n 80u
let vload = v(loadp) - v(loadn)
meas tran output_v avg vload from=53.3333u to=80u
echo "output_v = $&output_v"

linearize v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata outp.txt v(outp)
wrdata outn.txt v(outn)
rusage time
.endc
.end
