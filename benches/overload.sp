overload: whole driver through 1.5 times full-scale input and back
* ----------------------------------------------------------------------------
* overload.sp   clipping and recovery from a 0.75 V input burst
* ----------------------------------------------------------------------------

* The input steps from 0.25 V to 0.75 V in 1 us at 40 us and back at 100 us.
* The deck repeats the whole-driver block for its input source.
.param vin=0.25
.param vsupply={vdd}
.include $ROOT/spice/odedrive.spice
.include $ROOT/spice/bench_models.spice
.include $ROOT/spice/initial_state.spice
VSUP vsrc 0 {vsupply}

XSUP   vsrc vdd vss pvdd pvss            supply_network
XIN    inp inn                           input_burst vin={vin} vburst=0.75 ton=40u toff=100u
XCLK   clk                               clock_source vhigh={vsupply}
XDUT   inp inn clk outp outn samp_a samp_b vdd vss pvdd pvss odedrive
XFLT   outp outn loadp loadn             filter_receiver
CSMPA  samp_a 0 5f
CSMPB  samp_b 0 5f

.control
save v(loadp) v(loadn)
tran 10n 180u
let v_load = v(loadp) - v(loadn)
linearize v_load
set wr_singlescale
set wr_vecnames
wrdata load.txt v_load
rusage time
.endc
.end
