carrier_loop: V-to-I loop and common-mode servo loop by Middlebrook injection
* ----------------------------------------------------------------------------
* carrier_loop.sp   carrier V-to-I and servo loop gains
* ----------------------------------------------------------------------------

.param fsw = 450k
.param tsw = {1/fsw}

* supply and bias
vsup  sup 0 {vdd}
rsup  sup vdd 0.1
* IOTA biases the clocked copy of the carrier
xbias vdd 0 vcm iwave vdd icar isrv bias
vhalf half 0 {vdd/2}

* ----------------------------------------------------------------------------
* Clocked carrier, for Vpp/VDD at this corner
* ----------------------------------------------------------------------------
vclkw clkws 0 pulse(0 {vdd} 0 2n 2n {tsw/2-2n} {tsw})
rclkw clkws clkw 50
rctrw half ctrw 10k
xcarw vdd 0 clkw triw ctrw iwave carrier
xcmwa triw 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcmwb triw 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ic v(triw)={vdd/2}

* ----------------------------------------------------------------------------
* V-to-I loop, broken at RF inside the carrier
* ----------------------------------------------------------------------------
* CLK is held low, so the source current runs into TRI and the sink is
* dumped to VDD; the loop itself does not see the switches. The cell's RF
* (0.35/10) is opened by alter in .control and a copy of it is put back in
* series with the injection, so the loop is whole at every frequency.
vclk  clks 0 0
rclk  clks clk 50
rctr  half ctr 10k
xcar  vdd 0 clk tri ctr icar carrier
xcmpa tri 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcmpb tri 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xrfc  xcar.x vy 0 sky130_fd_pr__res_high_po W=0.35 L=10 mult=1
vinj  vy vx dc 0 ac 1
vvx   vx xcar.fb 0
iinj  0 vx dc 0 ac 0

* ----------------------------------------------------------------------------
* Servo loop, broken at CTR
* ----------------------------------------------------------------------------
* Bench stand-in of the PWM path for AC analysis: the triangle's centre
* follows CTR through Rcen into Ctotal (kit copies of the carrier's six Rc
* units, Ccar and the two comparator estimates), and the comparators and
* bridge are linearized as the DC gain -VDD/Vpp from that centre to the
* bridge common mode. Vpp is taken from the clocked carrier above. The OTA
* outputs, which the servo averages, sit at VDD/2 behind 1 kohm, about the
* OTA's closed-loop common-mode output resistance.
xsrv  vdd 0 outp outn vcm sy isrv vop von cm_servo
rvop  half vop 1k
rvon  half von 1k
vsinj sy sx dc 0 ac 0
vsx   sx ctrx 0
isinj 0 sx dc 0 ac 0
xrc1  ctrx rc1 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
xrc2  rc1  rc2 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
xrc3  rc2  rc3 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
xrc4  rc3  rc4 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
xrc5  rc4  rc5 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
xrc6  rc5  tavg 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
xcc   tavg 0 sky130_fd_pr__cap_mim_m3_1 W=47 L=47 MF=1
xcca  tavg 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xccb  tavg 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
ecm   cm half tavg half -6
rop   cm outp 1
ron   cm outn 1

.control
set num_threads=1
save v(triw) v(vdd)

* Vpp/VDD of the clocked carrier
tran 2n 44.44u 0 10n
meas tran vmax max v(triw) from=35.56u to=44.44u
meas tran vmin min v(triw) from=35.56u to=44.44u
meas tran vddm avg v(vdd)  from=35.56u to=44.44u
let vpp_ratio = (vmax - vmin)/vddm
let modulator_gain = -1/vpp_ratio
echo "vpp_ratio = $&vpp_ratio"
echo "modulator_gain = $&modulator_gain"
alter ecm gain = $&modulator_gain

* open RF, whose copy sits in series with vinj
alter r.xcar.xrf.rbody resistance=1e15
alter r.xcar.xrf.rhead resistance=1e15

* V-to-I, voltage then current injection
save v(vx) v(vy) i(vvx) i(vinj) v(sx) v(sy) i(vsx) i(vsinj)
ac dec 20 1 1g
wrdata vi_tv.txt v(vx) v(vy)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
wrdata vi_ti.txt i(vvx) i(vinj)
alter iinj acmag=0

* servo, voltage then current injection
alter vsinj acmag=1
ac dec 20 0.1 100meg
wrdata srv_tv.txt v(sx) v(sy)
alter vsinj acmag=0
alter isinj acmag=1
ac dec 20 0.1 100meg
wrdata srv_ti.txt i(vsx) i(vsinj)
rusage time
.endc
.end
