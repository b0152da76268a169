efficiency: whole driver at 0.8 V DC across the receiver
* ----------------------------------------------------------------------------
* efficiency.sp   load power over all supply power
* ----------------------------------------------------------------------------

* 0.275 V in gives 3 x 0.275 x 32/33 = 0.8 V at the receiver (20 mW)
.param vin=0.275
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

* 36 periods of 2.2222 us; power over the last 12
.control
save v(vdd) v(pvdd) v(vss) v(pvss) v(loadp) v(loadn) i(v.xsup.vmvdd) i(v.xsup.vmpvdd) i(v.xsup.vmvss) i(v.xsup.vmpvss) i(v.xflt.vmlp) i(v.xflt.vmln)
tran 10n 80u
let p_supply = v(vdd)*i(v.xsup.vmvdd) + v(pvdd)*i(v.xsup.vmpvdd) - v(vss)*i(v.xsup.vmvss) - v(pvss)*i(v.xsup.vmpvss)
let il_p = i(v.xflt.vmlp)
let il_n = i(v.xflt.vmln)
let vc_p = v(loadp)
let vc_n = v(loadn)
let v_load = v(loadp) - v(loadn)
set wr_singlescale
set wr_vecnames
wrdata power.txt p_supply il_p il_n vc_p vc_n v_load
rusage time
.endc
.end
