ripple_10k: 100 mVpp at 10 kHz on the supply, 0.25 V input
* ----------------------------------------------------------------------------
* ripple_10k.sp   supply ripple rejection at the load
* ----------------------------------------------------------------------------

.param vin=0.25
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 sin({vsupply} 0.05 10k)

* 95 periods of 2.2222 us; the last 100 us hold one ripple cycle. The
* window starts 111 us in because the load settles from the written state
* for about 40 us: with the window at 11 us that settling alone put 3.4 mV
* into the 10 kHz bin at ff_hot with no ripple at all (23.3 dB), against
* 0.13 mV from 111 us on.
.control
save v(vsrc) v(loadp) v(loadn)
tran 10n 211.1111u
let v_source = v(vsrc)
let v_load = v(loadp) - v(loadn)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v_source v_load
rusage time
.endc
.end
