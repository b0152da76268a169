duty counter through d_cosim on two samplers
* ----------------------------------------------------------------------------
* counter_check.sp   duty codes of two samplers against known PWM
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param fsw    = 450k
.param tsw    = {1 / fsw}
.param ttclk  = {tsw * 16 / 2049}
.param duty_a = 0.30
.param duty_b = 0.625
.param tedge  = 1.5n
.param tclk0  = 1u
.param ten    = {tclk0 + 2.25 * ttclk}
.param tstop  = {tclk0 + 2090 * ttclk}

* ----------------------------------------------------------------------------
* Bridge nodes
* ----------------------------------------------------------------------------
* Pulse width is shortened by one edge so that the high time at VDD/2 is
* exactly duty x tsw.
vdd   vdd 0 {vdd}
va    drive_a 0 pulse(0 {vdd} 0.2u  {tedge} {tedge} {duty_a * tsw - tedge} {tsw})
vb    drive_b 0 pulse(0 {vdd} 0.45u {tedge} {tedge} {duty_b * tsw - tedge} {tsw})
ra    drive_a outp 1
rb    drive_b outn 1
ca    outp 0 2p
cb    outn 0 2p

* ----------------------------------------------------------------------------
* Samplers
* ----------------------------------------------------------------------------
xsa   vdd 0 outp samp_a sampler
xsb   vdd 0 outn samp_b sampler
csa   samp_a 0 5f
csb   samp_b 0 5f

* ----------------------------------------------------------------------------
* Test clock and controls
* ----------------------------------------------------------------------------
vtclk tclk_drive 0 pulse(0 {vdd} {tclk0} 0.5n 0.5n {ttclk / 2 - 0.5n} {ttclk})
rtclk tclk_drive tclk 50
ctclk tclk 0 10f
vrst  rst_n 0 pwl(0 0 50n 0 51n {vdd})
ven   test_en 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
aadc  [tclk rst_n test_en samp_a samp_b] [dclk drst den dsa dsb] to_digital
acnt  [dclk drst den dsa dsb] [dsdo dvalid] counter
adac  [dsdo dvalid] [sdo sdo_valid] to_analog
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model counter    d_cosim(simulation="$ROOT/build/rtl/duty_counter_cosim.so")

.save v(outp) v(outn) v(tclk) v(sdo) v(sdo_valid)
.tran 2n {tstop} {tclk0 - 5n}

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
