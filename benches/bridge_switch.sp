bridge_switch: bridge half and its driver, on-resistance and dead time
* ----------------------------------------------------------------------------
* bridge_switch.sp   on-resistance and dead time of one bridge half
* ----------------------------------------------------------------------------

* The inductor is a 25 mA source, out of OUT in the first pass and into it in
* the second. An edge towards the rail that the current already pulls the node
* to follows the off-going switch, the other waits for the on-going one, so
* the dead time of each edge is the difference of its two delays. Passes 3
* and 4 repeat the first two at 6 mA: the current-aided edges slow down by
* the node's charge to VDD/2 over the current, which gives the node's
* capacitance while both switches are open.
.param fsw   = 450k
.param tsw   = {1/fsw}
.param iload = 25m
.param ilow  = 6m

* supply and input, 0 to vdd with 2 ns edges through 1 kohm
VSUP   sup  0 {vdd}
RSUP   sup  vdd 0.1
VPWM   pwms 0 pulse(0 {vdd} {tsw/4} 2n 2n {tsw/2-2n} {tsw})
RPWM   pwms pwm 1k
VHALF  half 0 {vdd / 2}

XDRV   vdd 0 vdd 0 pwm gp gn driver
XBR    vdd 0 gp gn out bridge
CWGP   gp  0 0.3p
CWGN   gn  0 0.2p
CWOUT  out 0 1.5p
ILOAD  out 0 {iload}

.tran 0.2n {3 * tsw}

* passes 1 and 3 with the current out of OUT, 2 and 4 into it
.control
set num_threads=1
let tsw = 1/450e3
foreach pass 1 2 3 4
  if $pass = 2
    alterparam iload = -25m
  end
  if $pass = 3
    alterparam iload = 6m
  end
  if $pass = 4
    alterparam iload = -6m
  end
  reset
  run
  meas tran in_up    when v(pwm)=v(half) rise=2
  meas tran in_down  when v(pwm)=v(half) fall=2
  meas tran out_up   when v(out)=v(half) rise=2
  meas tran out_down when v(out)=v(half) fall=2
  let rise_ns = 1e9 * (out_up - in_up)
  let fall_ns = 1e9 * (out_down - in_down)
  if $pass = 1
    let t_high = in_up + tsw / 4
    let t_low  = in_down + tsw / 4
    let t_dip  = in_up + 50n
    meas tran v_high find v(out) at=$&t_high
    meas tran v_rail find v(vdd) at=$&t_high
    meas tran v_low  find v(out) at=$&t_low
    meas tran v_dip  min  v(out) from=$&in_up to=$&t_dip
    let ron_p_ohm = (v_rail - v_high) / 25m
    let ron_n_ohm = -v_low / 25m
    let diode_v = -v_dip
    echo "ron_p_ohm = $&ron_p_ohm"
    echo "ron_n_ohm = $&ron_n_ohm"
    echo "diode_v = $&diode_v"
    set rise_slow = $&rise_ns
    set fall_fast = $&fall_ns
    set rail = $&v_rail
  end
  if $pass = 2
    set rise_fast = $&rise_ns
    set fall_slow = $&fall_ns
  end
  if $pass = 3
    set fall_low = $&fall_ns
  end
end

* the last pass's rise is the current-aided one at 6 mA
let dead_rise_ns = $rise_slow - $rise_fast
let dead_fall_ns = $fall_slow - $fall_fast
let slower_ns = ($fall_low - $fall_fast + rise_ns - $rise_fast) / 2
let node_cap_pf = slower_ns / ($rail / 2 * (1 / 6 - 1 / 25))
echo "rise_delay_ns = $rise_fast"
echo "fall_delay_ns = $fall_fast"
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "node_cap_pf = $&node_cap_pf"
echo "test_current_ma = 25"
rusage time
.endc
.end
