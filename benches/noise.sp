noise: output noise of the linearized loop, 20 Hz to 20 kHz
* ----------------------------------------------------------------------------
* noise.sp   .noise estimate of the audio-band output noise
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the modulator, drivers and
* bridge are linearized as their gain VDD/Vpp = 6 with the bridge's on
* resistance. The OTA, bias, integrator network, source resistors and
* receiver are the real devices; the comparators' and carrier's noise is
* not in this estimate.
.param vin=0
.param vsupply={vdd}
.include $ROOT/spice/bench_models.spice
VSUP   vsrc 0 {vsupply}
XSUP   vsrc vdd vss pvdd pvss supply_network
XIN    inp inn input_source vin={vin}

* integrator network as in the top level
XRINP  inp   vgp   vss sky130_fd_pr__res_high_po w=1 l=614.6
XRFP1  bridn rfp1  vss sky130_fd_pr__res_high_po w=1 l=614.6
XRFP2  rfp1  rfp2  vss sky130_fd_pr__res_high_po w=1 l=614.6
XRFP3  rfp2  vgp   vss sky130_fd_pr__res_high_po w=1 l=614.6
XRINN  inn   vgn   vss sky130_fd_pr__res_high_po w=1 l=614.6
XRFN1  bridp rfn1  vss sky130_fd_pr__res_high_po w=1 l=614.6
XRFN2  rfn1  rfn2  vss sky130_fd_pr__res_high_po w=1 l=614.6
XRFN3  rfn2  vgn   vss sky130_fd_pr__res_high_po w=1 l=614.6
XCINTP vgp   von   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCINTN vgn   vop   sky130_fd_pr__cap_mim_m3_1 w=100 l=100

XOTA   vdd vss vgp vgn vop von vcm iota ota
XBIAS  vdd vss vcm iota icmp icar isrv bias
XCMPA  vdd vss vop vcm pwm_a icmp comparator
XCMPB  vdd vss von vcm pwm_b icmp comparator
CCAR   icar 0 1p
CSRV   isrv 0 1p

* linearized modulator and bridge: 6 V/V on the OTA's differential output
EMODP  bridp_i vss vol='vsupply / 2 + 3 * (v(vop) - v(von))'
EMODN  bridn_i vss vol='vsupply / 2 - 3 * (v(vop) - v(von))'
RONP   bridp_i bridp 0.35
RONN   bridn_i bridn 0.35
XFLT   bridp bridn loadp loadn filter_receiver

.control
noise v(loadp, loadn) v.xin.vsp dec 20 20 20k
setplot noise2
let output_uvrms = 1e6 * onoise_total
echo "output_uvrms = $&output_uvrms"
rusage time
.endc
.end
