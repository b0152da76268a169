model_tone: whole driver with one tone, for the model's check
* ----------------------------------------------------------------------------
* model_tone.sp   load voltage of a tone, for the model's check
* ----------------------------------------------------------------------------

* tone_peak and tone_hz come from the model bench, ahead of this body; the
* input sits at 0 V DC and both sides carry half the tone in antiphase
.param vin=0
.param vsupply={vdd}
.csparam tone_half={tone_peak / 2}
.csparam tone_hz={tone_hz}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

* 45 periods from the written state, then one cycle of the tone; the model
* bench reads the last cycle. The largest step of 2 ns holds the harmonics
* to the run's accuracy: at 10 ns it read THD 0.145% at tt against 0.115%.
.control
save v(loadp) v(loadn)
alter @v.xin.vsp[sin] = [ 0.6 $&tone_half $&tone_hz ]
alter @v.xin.vsn[sin] = [ 0.6 -$&tone_half $&tone_hz ]
let stop = 100u + 1 / tone_hz
tran 10n $&stop 0 2n
let v_load = v(loadp) - v(loadn)
set wr_singlescale
set wr_vecnames
wrdata tone.txt v_load
rusage time
.endc
.end
