duty_code count: whole driver, samplers and counter through d_cosim
* ----------------------------------------------------------------------------
* duty_code.sp   counting run of the duty code bench
* ----------------------------------------------------------------------------

* The run starts with uic from the state that the settle run left (start.ic).
* Every node of the settle run is named there, the filter inductors' flux
* nodes and the subcircuits' inner nodes included, with the filter's common
* mode at its ring-free value. The supply inductors, whose currents are no
* node voltages, get theirs as parameters of the supply network. The
* counter's digital nodes and the test clock's nodes start from their
* sources.
*
* The settle run's looser tolerance places the edges up to a few ns apart
* from this run's, and the servo then takes the difference back. With the
* window 16 periods in, the high times fell by 1.2 ns across it at ss_cold
* and 0.1 V in; 32 periods in, they still spread by 1.03 ns at ss_hot and
* 0.1 V in, and 48 periods in by 0.80 ns at most over the eight cases. TCLK
* and the saved window therefore start 48 periods in. TCLK then runs at
* exactly 2049/16 times the switching frequency, so the edges walk across
* the clock phase.
*
* KLU, as in the settle run: 4 periods at tt took 97.7 s against 123.7 s with
* Sparse 1.3, and the two high times agreed within 0.05 ns.
.options klu
.param vsupply={vdd}
.param fsw=450k
.param tsw={1 / fsw}
.param ttclk={tsw * 16 / 2049}
.param tclk0={48 * tsw}
.param ten={tclk0 + 2.25 * ttclk}
.param tstop={tclk0 + 2090 * ttclk}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include start.ic
VSUP   vsrc 0 {vsupply}

* whole driver; its samplers load the counter's pins
XSUP   vsrc vdd vss pvdd pvss            supply_network
+      ivdd={start_ivdd} ipvdd={start_ipvdd} ivss={start_ivss} ipvss={start_ipvss}
XIN    inp inn                           input_source vin={vin}
XCLK   clk                               clock_source fsw={fsw} vhigh={vsupply}
XDUT   inp inn clk outp outn samp_a samp_b vdd vss pvdd pvss odedrive
XFLT   outp outn loadp loadn             filter_receiver
CSMPA  samp_a 0 5f
CSMPB  samp_b 0 5f

* test clock and controls from the tester, 50 ohm, 0.5 ns edges
VTCLK  tclk_s 0 pulse(0 {vsupply} {tclk0} 0.5n 0.5n {ttclk / 2 - 0.5n} {ttclk})
RTCLK  tclk_s tclk 50
CTCLK  tclk 0 10f
VRST   rst_n 0 pwl(0 0 50n 0 51n {vsupply})
VTEN   test_en 0 pwl(0 0 {ten} 0 {ten + 1n} {vsupply})

* counter
AADC   [tclk rst_n test_en samp_a samp_b] [dclk drst den dsa dsb] to_digital
ACNT   [dclk drst den dsa dsb] [dsdo dvalid] counter
ADAC   [dsdo dvalid] [sdo sdo_valid] to_analog
.model to_digital adc_bridge(in_low={vsupply / 2} in_high={vsupply / 2})
.model to_analog  dac_bridge(out_low=0 out_high={vsupply} t_rise=1n t_fall=1n)
.model counter    d_cosim(simulation="$ROOT/build/rtl/duty_counter_cosim.so")

.save v(outp) v(outn) v(tclk) v(sdo) v(sdo_valid)
.tran 10n {tstop} {tclk0 - 5n} uic

.control
run
wrdata outp.txt v(outp)
wrdata outn.txt v(outn)
wrdata tclk.txt v(tclk)
wrdata sdo.txt v(sdo)
wrdata sdo_valid.txt v(sdo_valid)
rusage time
.endc
.end
