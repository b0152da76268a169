bias_check: output currents, VCM and start-up after a 10 us supply ramp
* ----------------------------------------------------------------------------
* bias_check.sp   bias currents, VCM and start-up settling
* ----------------------------------------------------------------------------

* supply ramp, 0 to vdd in 10 us, through the package resistance
vsup  sup 0 pwl(0 0 10u {vdd})
rsup  sup vdd 0.1

xbias vdd 0 vcm iota icmp icar isrv bias

* The core has a second stable state at zero current: with NG at VSS and PG
* at VDD every core device is off. A copy without MS3, ramped at ss_cold,
* stayed at 14 nA. While NG is low, MS2 is off, the pull-up lifts SU, and MS3
* pulls PG down, so both pfets drive MN1. Once MN1 conducts, MS2 sinks more
* than the pull-up can give, SU falls to VSS and MS3 turns off.

* Each block terminates its IBIAS pin in a diode-connected pfet to VDD. The
* two comparators share ICMP, so it gets two diodes in parallel.
vmota vdd sota 0
xlota iota iota sota vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcmp vdd scmp 0
xlcmpa icmp icmp scmp vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmpb icmp icmp scmp vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcar vdd scar 0
xlcar icar icar scar vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmsrv vdd ssrv 0
xlsrv isrv isrv ssrv vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM drives gates only: the OTA's CMFB and the servo, about 0.2 pF in all
cvcm vcm 0 0.2p

.control
set num_threads=1
save i(vmota) i(vmcmp) i(vmcar) i(vmsrv) i(vsup) v(vcm) v(vdd)
tran 10n 40u 0 20n

* final values
meas tran iota   find i(vmota) at=39.9u
meas tran icmp   find i(vmcmp) at=39.9u
meas tran icar   find i(vmcar) at=39.9u
meas tran isrv   find i(vmsrv) at=39.9u
meas tran isup   find i(vsup)  at=39.9u
meas tran vcmfin find v(vcm)   at=39.9u
meas tran vddfin find v(vdd)   at=39.9u
let iota_ua   = iota*1e6
let icmp_ua   = icmp*1e6
let icar_ua   = icar*1e6
let isrv_ua   = isrv*1e6
let supply_ua = -isup*1e6
let vcm_v     = vcmfin
let vcm_ratio = vcmfin/vddfin
echo "iota_ua = $&iota_ua"
echo "icmp_ua = $&icmp_ua"
echo "icar_ua = $&icar_ua"
echo "isrv_ua = $&isrv_ua"
echo "supply_ua = $&supply_ua"
echo "vcm_v = $&vcm_v"
echo "vcm_ratio = $&vcm_ratio"

* settling, from 90% supply (9 us) until each current stays within 5%
let eota = abs(i(vmota)/iota - 1)
let ecmp = abs(i(vmcmp)/icmp - 1)
let ecar = abs(i(vmcar)/icar - 1)
let esrv = abs(i(vmsrv)/isrv - 1)
meas tran tota when eota=0.05 cross=last
meas tran tcmp when ecmp=0.05 cross=last
meas tran tcar when ecar=0.05 cross=last
meas tran tsrv when esrv=0.05 cross=last
let tlast = tota
if tcmp > tlast
  let tlast = tcmp
end
if tcar > tlast
  let tlast = tcar
end
if tsrv > tlast
  let tlast = tsrv
end
let settle_us = (tlast - 9e-6)*1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
rusage time
.endc
.end
