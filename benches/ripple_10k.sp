ripple_10k: 100 mVpp at 10 kHz on the supply, 0.25 V input
* ----------------------------------------------------------------------------
* ripple_10k.sp   supply ripple rejection at the load
* ----------------------------------------------------------------------------

.param vin=0.25
.param vsupply={vdd}
.csparam supply_dc={vsupply}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 sin({vsupply} 0.05 10k)

* 95 periods of 2.2222 us; the last 100 us hold one ripple cycle. The
* window starts 111 us in because the load settles from the written state
* for about 40 us. What is left of that settling in the window (0.04 to
* 0.10 mV at 10 kHz) is the same in both runs, so the second run, with the
* ripple inverted, takes it out of the difference.
.control
save v(vsrc) v(loadp) v(loadn)
set wr_singlescale
set wr_vecnames
tran 10n 211.1111u
let v_source = v(vsrc)
let v_load = v(loadp) - v(loadn)
wrdata ripple.txt v_source v_load
alter @vsup[sin] = [ $&supply_dc -0.05 10k ]
tran 10n 211.1111u
let v_source = v(vsrc)
let v_load = v(loadp) - v(loadn)
wrdata ripple_inverted.txt v_source v_load
rusage time
.endc
.end
