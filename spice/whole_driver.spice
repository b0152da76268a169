* ----------------------------------------------------------------------------
* whole_driver.spice   the driver on its bench, less the supply source
* ----------------------------------------------------------------------------

* A deck sets vin and vsupply and drives vsrc. The samplers' outputs carry an
* estimate of the counter's input pins.

* KLU solves the whole driver's matrix in about 0.8 of Sparse 1.3's time
* (servo_hold and ripple_10k at ss_cold, side by side).
.options klu

XSUP   vsrc vdd vss pvdd pvss            supply_network
XIN    inp inn                           input_source vin={vin}
XCLK   clk                               clock_source vhigh={vsupply}
XDUT   inp inn clk outp outn samp_a samp_b vdd vss pvdd pvss odedrive
XFLT   outp outn loadp loadn             filter_receiver
CSMPA  samp_a 0 5f
CSMPB  samp_b 0 5f
