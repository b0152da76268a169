startup: supply ramp from 0 V at 0.25 V input
* ----------------------------------------------------------------------------
* startup.sp   bias and output start-up against a running reference
* ----------------------------------------------------------------------------

* The reference run starts from the written running state at full supply.
* The ramp run then starts every node at zero and ramps the source from 0 V
* in 10 us; its settling is judged against the reference's final values.
.param vin=0.25
.param vsupply={vdd}
.param vstart={vsupply}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 pwl(0 {vstart} 10u {vsupply})

.control
save v(vsrc) v(loadp) v(loadn) @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames

* reference: 36 periods from the running state
tran 10n 80u
let v_source = v(vsrc)
let i_bias = @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
let v_load = v(loadp) - v(loadn)
wrdata reference.txt v_source i_bias v_load

* ramp from an unpowered bench; reset drops the device saves, so they are
* given again
alterparam state=0
alterparam vstart=0
reset
save v(vsrc) v(loadp) v(loadn) @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
save v(outp) v(outn) v(vdd) v(vss)
tran 10n 150u
let v_source = v(vsrc)
let i_bias = @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
let v_load = v(loadp) - v(loadn)
wrdata ramp.txt v_source i_bias v_load

* bridge nodes, for their common mode after the ramp
let v_outp = v(outp)
let v_outn = v(outn)
let v_vdd = v(vdd)
let v_vss = v(vss)
wrdata ramp_cm.txt v_outp v_outn v_vdd v_vss
rusage time
.endc
.end
