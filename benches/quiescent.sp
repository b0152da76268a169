quiescent: whole driver at zero input
* ----------------------------------------------------------------------------
* quiescent.sp   supply power at zero input, switching
* ----------------------------------------------------------------------------

* both halves switch together at 50% duty
.param vin=0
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

* worst dip of the analog rail below its mean at the pins
let rail = v(vdd) - v(vss)
meas tran rail_mean avg rail from=53.3333u to=80u
meas tran rail_min min rail from=53.3333u to=80u
let vdd_droop_mv = 1000 * (rail_mean - rail_min)
echo "vdd_droop_mv = $&vdd_droop_mv"
rusage time
.endc
.end
