clock_loss: whole driver when the switching clock stops
* ----------------------------------------------------------------------------
* clock_loss.sp   load voltage and bridge after the clock stops low
* ----------------------------------------------------------------------------

* The clock gives 18 periods (40 us) and then stays low. The deck repeats
* the whole-driver block for its clock source.
.param vin=0.25
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

XSUP   vsrc vdd vss pvdd pvss            supply_network
XIN    inp inn                           input_source vin={vin}
XCLK   clk                               clock_source vhigh={vsupply} pulses=18
XDUT   inp inn clk outp outn samp_a samp_b vdd vss pvdd pvss odedrive
XFLT   outp outn loadp loadn             filter_receiver
CSMPA  samp_a 0 5f
CSMPB  samp_b 0 5f

.control
save v(loadp) v(loadn) v(outp) v(outn) v(xdut.tri)
tran 10n 200u
let v_load = v(loadp) - v(loadn)
linearize v_load v(outp) v(outn) v(xdut.tri)
set wr_singlescale
set wr_vecnames
wrdata load.txt v_load v(outp) v(outn) v(xdut.tri)
rusage time
.endc
.end
