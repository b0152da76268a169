bias_ramp: core start-up of the bias cell on a fast and a slow supply ramp
* ----------------------------------------------------------------------------
* bias_ramp.sp   bias core start-up on 10 us and 1 ms ramps
* ----------------------------------------------------------------------------
* Two copies of the bias cell, loaded as in bias_check, each on its own supply
* ramped from 0 V through the package resistance: fast in 10 us, slow in 1 ms.
* The core current is read as IOTA, a one-to-one copy of MN1.
* fast_start_us and slow_start_us count from the end of each ramp to the last
* rise of IOTA through 5% of its final value, and read 0 when the core is up
* before the supply tops out. A core that ends under 0.5 uA, a third of its
* ss_cold current, has not started, and its figure reads 1e6 us.

* supplies, through the package resistance
vfast sup_fast 0 pwl(0 0 10u {vdd})
rfast sup_fast vdd_fast 0.1
vslow sup_slow 0 pwl(0 0 1m {vdd})
rslow sup_slow vdd_slow 0.1

* bias cell with each block's IBIAS pin as a diode-connected pfet, IOTA's
* through an ammeter
.subckt loaded_bias vdd
xbias vdd 0 vcm iota icmp icar isrv bias
vmota vdd sota 0
xlota  iota iota sota vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmpa icmp icmp vdd  vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmpb icmp icmp vdd  vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcar  icar icar vdd  vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsrv  isrv isrv vdd  vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcm vcm 0 0.2p
.ends

xfast vdd_fast loaded_bias
xslow vdd_slow loaded_bias

.control
save i(v.xfast.vmota) i(v.xslow.vmota) v(vdd_fast) v(vdd_slow)
tran 20n 1.05m 0 50n

* final core currents
meas tran fast_end find i(v.xfast.vmota) at=1.049m
meas tran slow_end find i(v.xslow.vmota) at=1.049m
let fast_core_ua = 1e6*fast_end
let slow_core_ua = 1e6*slow_end
echo "fast_core_ua = $&fast_core_ua"
echo "slow_core_ua = $&slow_core_ua"

* Preset each crossing to -1 and measure only a core that ended up running.
* A failed meas keeps the old value, so -1 marks a missed crossing.
let fast_cross = -1
let slow_cross = -1
let fast_ratio = i(v.xfast.vmota)/fast_end
let slow_ratio = i(v.xslow.vmota)/slow_end
if fast_end > 0.5e-6
  meas tran fast_cross when fast_ratio=0.05 rise=last
  meas tran fast_vdd find v(vdd_fast) when fast_ratio=0.05 rise=last
end
if slow_end > 0.5e-6
  meas tran slow_cross when slow_ratio=0.05 rise=last
  meas tran slow_vdd find v(vdd_slow) when slow_ratio=0.05 rise=last
end

* fast ramp
let fast_started = 0
let fast_start_us = 1e6
let fast_start_vdd_v = 0
if fast_cross > 0
  let fast_started = 1
  let fast_start_us = 1e6*(fast_cross - 10e-6)
  if fast_start_us < 0
    let fast_start_us = 0
  end
  let fast_start_vdd_v = fast_vdd
end
echo "fast_started = $&fast_started"
echo "fast_start_us = $&fast_start_us"
echo "fast_start_vdd_v = $&fast_start_vdd_v"

* slow ramp
let slow_started = 0
let slow_start_us = 1e6
let slow_start_vdd_v = 0
if slow_cross > 0
  let slow_started = 1
  let slow_start_us = 1e6*(slow_cross - 1e-3)
  if slow_start_us < 0
    let slow_start_us = 0
  end
  let slow_start_vdd_v = slow_vdd
end
echo "slow_started = $&slow_started"
echo "slow_start_us = $&slow_start_us"
echo "slow_start_vdd_v = $&slow_start_vdd_v"
rusage time
.endc
.end
