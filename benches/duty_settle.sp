duty_code settle: whole driver with loaded samplers, no XSPICE device
* ----------------------------------------------------------------------------
* duty_settle.sp   settle run of the duty code bench
* ----------------------------------------------------------------------------

* With no XSPICE device in the circuit ngspice keeps trtol at 7, which makes
* a period about seven times cheaper than at trtol = 1 (0.7 s against 5.3 s
* at tt). The samplers carry the same estimate of the counter's pins as
* every whole-loop bench. The run ends on a whole number of clock periods, at
* a carrier peak and the start of a clock edge, which is where the counting
* run's clock begins, and wrnodev then writes every node voltage for it.
*
* The servo takes up the written state's error within about 10 periods and
* its slow pole (about 50 us) has decayed some ten times over by 250
* periods, after which the counting window at ss_cold and ss_hot with 0.1 V
* in spread by 0.90 and 0.75 ns; 250 periods are run.
*
* KLU solves the matrix about 25% faster than Sparse 1.3 here (20 periods at
* tt: 40.6 s against 54.2 s), and both decks use it so the hand-over meets
* the same solver.
.options klu
.param vsupply={vdd}
.param tsw={1 / 450k}
.param periods=250
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/whole_driver.spice
.include $ROOT/spice/initial_state.spice
VSUP   vsrc 0 {vsupply}

* The last 33 periods are kept: the bridge nodes for the hand-over check,
* the filter's state for its common mode at the clock edges, and the supply
* pins' currents, which wrnodev does not write, for the supply inductors.
.save v(outp) v(outn) v(loadp) v(loadn) v(xflt.flux_p) v(xflt.flux_n)
.save i(v.xsup.vmvdd) i(v.xsup.vmpvdd) i(v.xsup.vmvss) i(v.xsup.vmpvss)
.tran 10n {periods * tsw} {(periods - 33) * tsw}

.control
run
wrnodev settle.ic
wrdata settle_outp.txt v(outp)
wrdata settle_outn.txt v(outn)
wrdata settle_filter.txt v(loadp) v(loadn) v(xflt.flux_p) v(xflt.flux_n)
wrdata settle_supply.txt i(v.xsup.vmvdd) i(v.xsup.vmpvdd) i(v.xsup.vmvss) i(v.xsup.vmpvss)
rusage time
.endc
.end
