comparator_delay: PWM comparator at the slowest carrier slope
* ----------------------------------------------------------------------------
* comparator_delay.sp   delay at 0.19 mV/ns, loaded by its driver
* ----------------------------------------------------------------------------

* TRI ramps through VDD/2 at the ss_cold carrier slope, up and then down,
* into INN through 1 kohm; INP is held at VDD/2 through 1 kohm, standing for
* the OTA's output. Both comparators share the bias cell's ICMP as in the top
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

.control
run
meas tran cross_up   when v(inn)=v(ref) rise=1
meas tran out_down   when v(out)=v(half) fall=1
meas tran cross_down when v(inn)=v(ref) fall=1
meas tran out_up     when v(out)=v(half) rise=1
let fall_delay_ns = 1e9 * (out_down - cross_up)
let rise_delay_ns = 1e9 * (out_up - cross_down)
echo "fall_delay_ns = $&fall_delay_ns"
echo "rise_delay_ns = $&rise_delay_ns"
rusage time
.endc
.end
