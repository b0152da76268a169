servo_hold: bridge common mode held by the servo with 3% carrier mismatch
* ----------------------------------------------------------------------------
* servo_hold.sp   servo error with added source-sink mismatch
* ----------------------------------------------------------------------------

.param fsw = 450k
.param tsw = {1/fsw}

* supply and bias
vsup  sup 0 {vdd}
rsup  sup vdd 0.1
xbias vdd 0 vcm vdd vdd icar isrv bias

* clock, 0 to vdd with 2 ns edges through 50 ohm
vclk  clks 0 pulse(0 {vdd} 0 2n 2n {tsw/2-2n} {tsw})
rclk  clks clk 50

xcar  vdd 0 clk tri ctr icar carrier
xcmpa tri 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcmpb tri 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vmsrv vdd vsrv 0
xsrv  vsrv 0 outp outn vcm ctr isrv cm_servo

* ----------------------------------------------------------------------------
* Added mismatch: source 3% above sink
* ----------------------------------------------------------------------------
* The carrier current is V(X)/Rc, and a bench copy of one Rc unit at 1 V
* gives 1/Rc at this corner. The extra 3% flows only while CLK is low, when
* the source charges TRI.
vrref rref 0 1
xrref rref 0 0 sky130_fd_pr__res_high_po W=0.35 L=342 mult=1
bmis  0 mis i = -0.03*v(xcar.x)*i(vrref)*0.5*(1 - tanh((v(clk) - v(vdd)/2)/50m))
vmis  mis tri 0

* ----------------------------------------------------------------------------
* Modulator stand-in at zero input
* ----------------------------------------------------------------------------
* Both OTA outputs sit at VCM, so both halves switch together: a bench
* comparator against TRI (1 mV soft edge) drives an ideal bridge through 1 ohm.
bcm   cm 0 v = v(vdd)*0.5*(1 + tanh((v(vcm) - v(tri))/1m))
rop   cm outp 1
ron   cm outn 1

* CTR and the integrator start at VCM, the carrier at its centre
.ic v(tri)={vdd/2} v(ctr)={vdd/2} v(xsrv.int)={vdd/2} v(xsrv.sense)={vdd/2}

.control
set num_threads=1
save v(cm) v(ctr) v(vcm) v(vdd) v(tri) i(vmis) i(vmsrv)
tran 5n 1200u 0 20n

* last 45 periods, and the 45 before them for drift
meas tran cmavg  avg v(cm)    from=1100u to=1200u
meas tran vcmavg avg v(vcm)   from=1100u to=1200u
meas tran vddavg avg v(vdd)   from=1100u to=1200u
meas tran ctravg avg v(ctr)   from=1100u to=1200u
meas tran imis   avg i(vmis)  from=1100u to=1200u
meas tran cm1    avg v(cm)    from=1000u to=1100u
meas tran isrvm  avg i(vmsrv) from=1100u to=1200u
let cm_error_pct   = 100*(cmavg - vddavg/2)/vddavg
let cm_drift_pct   = 100*(cmavg - cm1)/vddavg
let ctr_shift_mv   = 1e3*(ctravg - vcmavg)
let added_mismatch_na = 1e9*imis
echo "cm_error_pct = $&cm_error_pct"
echo "cm_drift_pct = $&cm_drift_pct"
echo "ctr_shift_mv = $&ctr_shift_mv"
echo "added_mismatch_na = $&added_mismatch_na"
let supply_ua = isrvm*1e6
echo "supply_ua = $&supply_ua"
rusage time
.endc
.end
