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
* from this run's, and the servo then takes the difference back with its
* slow pole of about 50 us. With the window 16 periods in, both halves
* drifted by 0.74 ns across it at ss_cold and 0.1 V in (spread 1.61 ns), and
* 40 periods in still by 0.6 ns (spread 0.90 ns), so test_en and the saved
* window start 48 periods in. TCLK runs at exactly 2049/16 times the
* switching frequency, so the edges walk across the clock phase.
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
.param tmon={tclk0 + 2040 * ttclk}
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

* test clock from the tester
* TCLK is a digital source on the counter's clock pin, so its edges cost no
* analog time points. As a PULSE through 50 ohm and the bridge it raised 8
* periods at tt from 35,920 to 70,202 time points (71.5 s to 130.3 s).
* d_pwm rises 1.25 ns after each whole TCLK period from the start of the
* run, where the bridged PULSE crossed mid-supply, so the codes match the
* earlier deck's.
*
* The duty follows tclk_control because d_pwm reads that node before uic
* applies VTCLK, which starts the clock low. With a fixed duty of 0.5 it
* started high and its first edge upset the start from start.ic (OUTP began
* at 0.88 V instead of 6 mV), and d_osc did the same.
VTCLK  tclk_control 0 0.5
ATCLK  tclk_control dclk tclk_source
.model tclk_source d_pwm(cntl_array=[0 1] dc_array=[0.01 0.99] frequency={1 / ttclk}
+      init_phase={180 - 360 * 1.25n / ttclk})

* controls from the tester
VRST   rst_n 0 pwl(0 0 50n 0 51n {vsupply})
VTEN   test_en 0 pwl(0 0 {ten} 0 {ten + 1n} {vsupply})

* counter
AADC   [rst_n test_en samp_a samp_b] [drst den dsa dsb] to_digital
ACNT   [dclk drst den dsa dsb] [dsdo dvalid] counter
ADAC   [dsdo dvalid dtclk] [sdo sdo_valid tclk] to_analog
.model to_digital adc_bridge(in_low={vsupply / 2} in_high={vsupply / 2})
.model to_analog  dac_bridge(out_low=0 out_high={vsupply} t_rise=1n t_fall=1n)
.model counter    d_cosim(simulation="$ROOT/build/rtl/duty_counter_cosim.so")

* TCLK for the frame decoder
* The clock reaches the analog node tclk only from tmon, a few cycles before
* the frame, because every analog edge adds time points.
VMON   tclk_gate 0 pwl(0 0 {tmon} 0 {tmon + 1n} {vsupply})
AMON   [tclk_gate] [dmon] to_digital
AGATE  [dclk dmon] dtclk monitor_gate
.model monitor_gate d_and(rise_delay=1p fall_delay=1p)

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
