servo_settle: bridge common mode from the written state, carrier source 3% high
* ----------------------------------------------------------------------------
* servo_settle.sp   settling of the bridge common mode against carrier mismatch
* ----------------------------------------------------------------------------

* The first run starts near the held solution and gives the final value; the
* second starts from the written state alone, whose servo integrator carries
* no charge, and gives each period's bridge common mode to count against it.
.param vin=0
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
.include $ROOT/spice/carrier_mismatch.spice
VSUP vsrc 0 {vsupply}

* Final value: 16 periods of 2.2222 us and 16 read (held_cm.txt). Settling:
* 40 periods, twice the 20 that the row allows (bridge_cm.txt). The 2 ns
* largest step keeps the simulator's own edge jitter near 0.05% of a period
* (full_scale); at 10 ns it put about 0.3% of VDD on single periods.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) v(vss)
tran 2n 71.1112u
let v_outp = v(outp)
let v_outn = v(outn)
let v_vdd = v(vdd)
let v_vss = v(vss)
wrdata held_cm.txt v_outp v_outn v_vdd v_vss

alterparam hold=0
reset
save v(outp) v(outn) v(vdd) v(vss)
tran 2n 88.8889u
let v_outp = v(outp)
let v_outn = v(outn)
let v_vdd = v(vdd)
let v_vss = v(vss)
wrdata bridge_cm.txt v_outp v_outn v_vdd v_vss
rusage time
.endc
.end
