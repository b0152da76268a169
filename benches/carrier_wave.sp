carrier_wave: triangle amplitude, centre, frequency and droop
* ----------------------------------------------------------------------------
* carrier_wave.sp   carrier triangle under comparator loads
* ----------------------------------------------------------------------------

.param fsw  = 450k
.param tsw  = {1/fsw}

* supply and bias
vsup  sup 0 {vdd}
rsup  sup vdd 0.1
xbias vdd 0 vcm vdd icmp icar vdd bias

* clock, 0 to vdd with 2 ns edges through 50 ohm
vclk  clks 0 pulse(0 {vdd} 0 2n 2n {tsw/2-2n} {tsw})
rclk  clks clk 50

* CTR from a bench source at VDD/2 through 10 kohm, standing in for the
* servo's buffer
vctr  ctrs 0 {vdd/2}
rctr  ctrs ctr 10k

vmcar vdd vcar 0
xcar  vcar 0 clk tri ctr icar carrier

* Both comparators, each driving its driver, with their other inputs through
* 1 kohm for the OTA's outputs. In the first pass those sit a quarter of the
* triangle above and below VDD/2, so that every ramp crosses each once and
* each output edge kicks charge into TRI; in the second they sit at ground
* and nothing switches.
.param quiet = 0
vrefa refas 0 {(1 - quiet) * (vdd / 2 + vdd / 24)}
rrefa refas refa 1k
vrefb refbs 0 {(1 - quiet) * (vdd / 2 - vdd / 24)}
rrefb refbs refb 1k
xcmpa vdd 0 refa tri pwma icmp comparator
xdrva vdd 0 vdd 0 pwma gpa gna driver
xcmpb vdd 0 refb tri pwmb icmp comparator
xdrvb vdd 0 vdd 0 pwmb gpb gnb driver
cwtri tri 0 60f

.ic v(tri)={vdd/2}

.control
set num_threads=1
save v(tri) v(ctr) v(vdd) i(vmcar) v(refa) v(refb)
let tsw  = 1/450e3
let t0   = 32*tsw

* Kicks: TRI's change across each output edge, less the same change in the
* second pass. Each window runs from 40 ns before the comparator's crossing
* to 60 ns after it, which holds its output edge at every corner.
tran 1n 80u 0 4n
meas tran cross_ra when v(tri)=v(refa) fall=1 td=$&t0
meas tran cross_rb when v(tri)=v(refb) fall=1 td=$&t0
meas tran cross_fb when v(tri)=v(refb) rise=1 td=$&t0
meas tran cross_fa when v(tri)=v(refa) rise=1 td=$&t0
let before = vector(4)
let after = vector(4)
let before[0] = cross_ra - 40n
let before[1] = cross_rb - 40n
let before[2] = cross_fb - 40n
let before[3] = cross_fa - 40n
let after = before + 100n
let change = vector(4)
let index = 0
while index < 4
  let at_before = before[index]
  let at_after = after[index]
  meas tran v_before find v(tri) at=$&at_before
  meas tran v_after find v(tri) at=$&at_after
  let change[index] = v_after - v_before
  let index = index + 1
end
set times_before = ( $&before )
set times_after = ( $&after )
set changes = ( $&change )

alterparam quiet = 1
reset
tran 1n 80u 0 4n
let kick = vector(4)
let index = 0
foreach at $times_before
  meas tran v_before find v(tri) at=$at
  let kick[index] = - v_before
  let index = index + 1
end
let index = 0
foreach at $times_after
  meas tran v_after find v(tri) at=$at
  let kick[index] = kick[index] + v_after
  let index = index + 1
end
let index = 0
foreach change $changes
  let kick[index] = $change - kick[index]
  let index = index + 1
end
let kick_rise_mv = (kick[0] + kick[1]) / 2 * 1e3
let kick_fall_mv = (kick[2] + kick[3]) / 2 * 1e3
echo "kick_rise_mv = $&kick_rise_mv"
echo "kick_fall_mv = $&kick_fall_mv"

* window: the last four periods; CLK is high, and TRI falls, in the first half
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
