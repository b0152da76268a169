comparator_delay: PWM comparator at the slowest carrier slope
* ----------------------------------------------------------------------------
* comparator_delay.sp   delay at 0.19 mV/ns, loaded by its driver
* ----------------------------------------------------------------------------

* TRI ramps through the level vc at the ss_cold carrier slope, up and then
* down, into INN through 1 kohm; INP is held at vc through 1 kohm, standing
* for the OTA's output. The run repeats at the ends of the comparator's input
* range, 0.62 and 1.30 V, because the pair's headroom sets the delay there. Both comparators share the bias cell's ICMP as in the top
* level, and each drives its driver.
.param slope=0.19e6
.param vc={vdd / 2}
.param tramp={0.2 / slope}
VSUP   vdd 0 {vdd}
XBIAS  vdd 0 vcm iota icmp icar isrv bias
VREF   ref_s 0 {vc}
RREF   ref_s ref 1k
CIOTA  iota 0 1p
CICAR  icar 0 1p
CISRV  isrv 0 1p
VTRI   tri 0 pwl(0 {vc - 0.1} {tramp} {vc + 0.1} {2 * tramp} {vc - 0.1})
RINN   tri inn 1k
XCMP   vdd 0 ref inn out icmp comparator
XDRV   vdd 0 vdd 0 out gp gn driver
XCMPB  vdd 0 ref inn outb icmp comparator
XDRVB  vdd 0 vdd 0 outb gpb gnb driver
VHALF  half 0 {vdd / 2}

.tran 2n {2 * tramp}

* pass 1 at VDD/2, pass 2 at 0.62 V, pass 3 at 1.30 V
.control
let worst = 0
foreach pass 1 2 3
  if $pass = 2
    alterparam vc = 0.62
  end
  if $pass = 3
    alterparam vc = 1.30
  end
  reset
  run
  meas tran cross_up   when v(inn)=v(ref) rise=1
  meas tran out_down   when v(out)=v(half) fall=1
  meas tran cross_down when v(inn)=v(ref) fall=1
  meas tran out_up     when v(out)=v(half) rise=1
  let fall_ns = 1e9 * (out_down - cross_up)
  let rise_ns = 1e9 * (out_up - cross_down)
  if $pass = 1
    echo "fall_delay_ns = $&fall_ns"
    echo "rise_delay_ns = $&rise_ns"
  end
  if $pass = 2
    echo "fall_delay_low_ns = $&fall_ns"
    echo "rise_delay_low_ns = $&rise_ns"
  end
  if $pass = 3
    echo "fall_delay_high_ns = $&fall_ns"
    echo "rise_delay_high_ns = $&rise_ns"
  end
  if fall_ns > worst
    let worst = fall_ns
  end
  if rise_ns > worst
    let worst = rise_ns
  end
end
echo "worst_delay_ns = $&worst"
rusage time
.endc
.end
