carrier_wave: triangle amplitude, centre, frequency and droop
* ----------------------------------------------------------------------------
* carrier_wave.sp   carrier triangle under comparator loads
* ----------------------------------------------------------------------------

.param fsw  = 450k
.param tsw  = {1/fsw}

* supply and bias
vsup  sup 0 {vdd}
rsup  sup vdd 0.1
xbias vdd 0 vcm vdd vdd icar vdd bias

* clock, 0 to vdd with 2 ns edges through 50 ohm
vclk  clks 0 pulse(0 {vdd} 0 2n 2n {tsw/2-2n} {tsw})
rclk  clks clk 50

* CTR from a bench source at VDD/2 through 10 kohm, standing in for the
* servo's buffer
vctr  ctrs 0 {vdd/2}
rctr  ctrs ctr 10k

vmcar vdd vcar 0
xcar  vcar 0 clk tri ctr icar carrier

* Two comparator inputs, estimated as 0.21 pF kit capacitors each until the
* comparator cell lands.
xcmpa tri 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcmpb tri 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

.ic v(tri)={vdd/2}

.control
set num_threads=1
save v(tri) v(ctr) v(vdd) i(vmcar)
tran 1n 80u 0 4n

* window: the last four periods; CLK is high, and TRI falls, in the first half
let tsw  = 1/450e3
let t0   = 32*tsw
let t1   = 36*tsw
meas tran vmax  max v(tri) from=$&t0 to=$&t1
meas tran vmin  min v(tri) from=$&t0 to=$&t1
meas tran vavg  avg v(tri) from=$&t0 to=$&t1
meas tran vctr  avg v(ctr) from=$&t0 to=$&t1
meas tran vddm  avg v(vdd) from=$&t0 to=$&t1
meas tran icarm avg i(vmcar) from=$&t0 to=$&t1
let vpp_v       = vmax - vmin
let vpp_ratio   = vpp_v/vddm
let centre_v    = (vmax + vmin)/2
let centre_mv   = (centre_v - vctr)*1e3
echo "vpp_v = $&vpp_v"
echo "vpp_ratio = $&vpp_ratio"
echo "centre_v = $&centre_v"
echo "centre_offset_mv = $&centre_mv"
let supply_ua = icarm*1e6
echo "supply_ua = $&supply_ua"

* frequency from rising crossings of the centre
meas tran tper trig v(tri) val=$&centre_v rise=30 targ v(tri) val=$&centre_v rise=34
let freq_khz = 4/tper/1e3
echo "freq_khz = $&freq_khz"

* slopes over the middle eighth and the last sixteenth of each ramp
let tfm  = t0 + tsw/4 - tsw/16
let tfm2 = t0 + tsw/4 + tsw/16
let tfe  = t0 + tsw/2 - tsw/16
let tfe2 = t0 + tsw/2 - tsw/64
let trm  = t0 + 3*tsw/4 - tsw/16
let trm2 = t0 + 3*tsw/4 + tsw/16
let tre  = t0 + tsw - tsw/16
let tre2 = t0 + tsw - tsw/64
meas tran vfm  find v(tri) at=$&tfm
meas tran vfm2 find v(tri) at=$&tfm2
meas tran vfe  find v(tri) at=$&tfe
meas tran vfe2 find v(tri) at=$&tfe2
meas tran vrm  find v(tri) at=$&trm
meas tran vrm2 find v(tri) at=$&trm2
meas tran vre  find v(tri) at=$&tre
meas tran vre2 find v(tri) at=$&tre2
let fall_mid  = (vfm - vfm2)/(tfm2 - tfm)
let fall_end  = (vfe - vfe2)/(tfe2 - tfe)
let rise_mid  = (vrm2 - vrm)/(trm2 - trm)
let rise_end  = (vre2 - vre)/(tre2 - tre)
let droop_fall = 100*(1 - fall_end/fall_mid)
let droop_rise = 100*(1 - rise_end/rise_mid)
let droop_pct = droop_fall
if droop_rise > droop_pct
  let droop_pct = droop_rise
end
echo "droop_pct = $&droop_pct"

* Source minus sink current, from the charge that Rcen must return each
* period: (Isrc - Isnk)/2 = mean(TRI - CTR)/Rcen, and I Rcen = 1.5 VDD
* because Rcen is six Rc units.
let mismatch_pct = 100*2*(vavg - vctr)/(1.5*vddm)
echo "mismatch_pct = $&mismatch_pct"
rusage time
.endc
.end
