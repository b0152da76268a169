Design failures and their fixes
===============================

Each entry gives what was seen, its cause and the fix. Figures are schematic
runs of ``signoff sim`` at tt unless stated; runs marked plain are ngspice
runs of a scratch deck with the same models.

OTA
---

Mirror copies of another finger width
   The fixed tail (9.8/1, one finger) copied from a 1.4/1 diode gave 8 uA
   instead of 14 uA; the CMFB ran out of range and x1, x2 fell to 0.2 V with
   both outputs at VDD. Cause: the narrow-width effect of the kit's MOS models.
   Fix: every copy is built from fingers of its reference's width (``nf``).

Design numbers from a plain ngspice run
   Outside ``signoff sim`` the multi-finger devices carried other currents
   (sinks 17.0 uA against 15.8 uA), the pair 10.2 uA against 8.9 uA and the
   output common mode was 13 mV off once the flow ran it. Cause: the flow's
   ``.spiceinit`` sets ``ngbehavior=hsa``, which changes how ``nf`` is taken.
   Fix: size with that ``.spiceinit`` (``SPICE_USERINIT_DIR``) or with
   ``signoff sim`` itself.

CMFB loop not broken at the pins
   A common-mode injection at VOP and VON measures only the path through Cint,
   because the CMFB closes inside the cell. Injecting at VCM instead read a loop
   gain of only 40 dB at 1 kHz: the CMFB tail's output conductance turns VCM's
   common mode into a differential error at the sense pair. Fix: ``ota_loop``
   takes the two halves of the CMFB loop in the closed loop with AC currents
   into the cell's nets ``vcms`` and ``cmd`` and multiplies them
   (``odedrive/ota_loop.py``).

Positive common-mode loop through Cint and the tail
   At ss_cold the CMFB return half showed a right-half-plane pole and the
   unwrapped margin read 433 deg. Cause: the output common mode reaches the
   pair's gates through Cint, the tail follows, and the lvt tail devices near
   triode (6.4 uS) gave the loop output CM -> tail current -> x CM -> output CM
   a positive gain of about 6 between 10 Hz and 50 kHz. Fix: tail devices of
   pfet_01v8 at low density (MT 112/4, MPA 40/1, 0.1 to 0.2 uS and 0.5 to
   0.9 uS) and the pair at 0.08 uA/sq for 50 mV more headroom; that loop now
   peaks at -15 dB. ``ota_loop`` holds the OTA's input common mode for the CMFB
   runs and measures this outer loop on its own at the pins, so the two runs
   factor the whole common-mode loop.

Open-loop gain read at its unity crossing
   In the network the ratio (VOP - VON)/(VGP - VGN) tends to -1 above about
   10 MHz, because Cint carries the other input straight to each output, so its
   unity crossing read 113 MHz. Fix: ``ota_ac`` gives the GBW as the magnitude
   of A times f at 100 kHz, where A falls at 20 dB/decade with -90 deg; the loop's own
   crossover and margin are ``ota_loop``'s.

Output stage
------------

Short dead time at the falling input edge
   With 0.42/1 weak devices in the gate-sense inverters, the gap from GP
   reaching PVDD - 0.35 V to GN reaching 0.35 V was 0.27 ns at tt (plain run,
   driver and bridge into the filter). Cause: both sense inverters tripped
   near mid-rail. Fix: 0.42/4 weak devices, so the GN sense trips near 0.3 V
   and the GP sense near PVDD - 0.3 V; the gaps are now 1.1 and 3.1 ns at tt,
   0.8 and 1.6 ns at ff_hot, 1.7 and 4.5 ns at ss_hot.

PVDD ringing for 100 ns after each bridge edge
   PVDD - PVSS rang by +-0.2 V at about 250 MHz for 100 ns after every edge,
   and the ringing put double crossings on the bridge nodes that the duty
   measurement counted as 0.7 ns periods. Cause: the kit's MOS model has no
   channel resistance in series with the gate capacitance, so the 200 pF MOS
   decoupling was an ideal capacitor on the 2 nH pin loop. Fix: a damping
   branch of 600 pF in series with a 2.9 ohm res_high_po across PVDD, which
   ends the ringing within 10 ns (plain run, +-0.07 V peak). The duty step at
   full scale fell from 0.73% to 0.52%.

Bench
-----

Duty steps of 0.6% at full scale from the time step
   ``full_scale`` read a duty step of 0.63% between consecutive periods, with
   a period-to-period sigma of 0.23%. Cause: the simulator's own edge timing
   at a 10 ns largest step, since the comparators decide on a 0.27 mV/ns
   ramp. A tighter reltol (1e-4) or trtol (1) left it unchanged (plain runs).
   Fix: ``full_scale`` runs with a 2 ns largest step, which gives 0.05% sigma
   at 2.7 times the run time.

Double crossings on the bridge node at light load
   The duty measurement found periods of 0.5 to 0.8 ns at zero input. Cause:
   the node rises by itself in the dead time and the pfet's Miller kick pulls
   it back 10 mV under VDD/2 for about 30 ps. Fix: the duty measurement takes
   a pair of crossings closer than 1 ns as part of the edge beside it.

Duty drifting through the counting window
   ``duty_code`` refused its codes: both nodes' high times fell by 1.1 ns a
   period. Cause: the servo, with its unity gain near 2 kHz, was still
   absorbing the loop's systematic common-mode offset 10 periods after the
   start. Fix: TCLK starts after 150 periods. Each duty-code run then takes
   12 to 21 minutes, because a plain copy of the deck ran 20 periods in 17 s
   without the counter's bridges and in 79 to 93 s with them, even with the
   counter's inputs held still (plain runs).

Ripple rejection read from the start transient
   ``ripple_10k`` read 40.8 dB at tt and 23.3 dB at ff_hot. The same run at
   ff_hot with no ripple on the supply read 3.4 mV in the 10 kHz bin, which
   alone gives 23.3 dB, so the bench and not the circuit set the figure.
   Cause: the load voltage settles from the written state for about 40 us
   (a 20 mV dip at 10 us), and the one-cycle window began at 11 us. Fix: the
   run holds 95 periods and the window its last 100 us. The floor with no
   ripple is then 0.13 mV at ff_hot, and the rejection 46 to 50 dB at the
   four corners (schematic, ``signoff sim`` of ``ripple_10k``).

Supply step bench refused by signoff
   ``supply_dc`` ran its own 1.62 V and 1.98 V supplies and never used the
   corner's supply, which the row's corners set, so signoff refused it. Fix:
   the bench also runs at the corner's supply and reports the spread of the
   three load voltages.

A half that never switches voided the full-scale run
   At ss_cold and ss_hot half A stayed high through the window and the duty
   step measurement raised an error, so neither full-scale row got a figure.
   Fix: a half that does not switch in the window counts as a duty step of
   the whole period, so the full-scale output is still judged and the
   stability row fails with a figure.

Amperes through the bond wires at the operating point
   With the bridge node forced by .ic to its average, the operating point ran
   amperes from the bridge through the 1 nH pins into the forcing, and the
   release at t = 0 kicked the bridge nodes to 30 V. Cause: a plain inductor is
   a short in the operating point. Fix: the filter inductor is written as a
   flux integrator, whose current is set by .ic of its flux node, and the
   bridge node is left free.

Servo driven the wrong way for the first periods
   CTR fell by 8 mV in the first 16 us of a full-scale run while the bridge
   common mode was high (plain run). Cause: the servo's sense node started at
   the operating point's bridge level, 0 V at the carrier peak. Fix: the
   written state sets the sense node to VDD/2 as well as the integrator.

Measures lost after reset
   ``transfer`` printed no gain: the first run's ``meas`` vector was gone
   after ``reset``. Fix: the value is kept in a variable with ``set``.

Start-up bias current read as a constant
   The ramp run's bias current was 2.0 uA from t = 0. Cause: ``reset`` drops
   the device saves, so ``@m...[id]`` returned the device's final value. Fix:
   the save is given again after ``reset``.

Planted fault too slow for CI
   The planted bias fault (the core resistor entered as 1.41/14 for
   1.41/140) was caught by ``quiescent``, but with the new servo its faulted
   run took 963 s in CI (384 s before), which brought CI to 40 minutes.
   With twenty times its bias the loop chatters and the step falls to about
   0.4 ns. Fix: the planted circuit fault is now the carrier's Miller
   capacitor entered as 2.2 x 2.2 um for 22 x 22 um, which
   ``carrier_stability`` catches at every corner (-19.8 to -4.3 deg) in
   about a minute.

Duty-code window unsteady at ss_cold and 0.1 V after the servo change
   In CI the duty-code run at ss_cold and 0.1 V was refused as unsteady: both
   halves' high times fell by 1.2 ns across the counting window (spread
   1.54 ns), with CINT at 10 pF and the strings at 1 Mohm. Before the servo
   change the same case was steady. The settle run's edges jitter by up to
   8 ns from period to period at trtol 7, and the servo was still taking back
   the handed-over difference in the window. Three attempts below left it
   at 1.16 ns; the fourth change, made for another cause, met it. The
   attempts:

   Attempt 1: the integrator and sense node handed over at their means over
   the last 32 clock edges. Every case got worse (spread 1.31 to 2.51 ns),
   because INT rides on the OTA outputs' ripple through AVG, so its mean no
   longer matched the handed-over AVG. Not kept.

   Attempt 2: TCLK and the window 32 periods into the counting run. The
   spread at ss_cold and 0.1 V fell to 1.20 ns, now a ring of about 30 kHz,
   and the seven other cases were steady (0.37 to 0.76 ns). Kept.

   Attempt 3: strings of one Rc unit a side (AVG at 167 kohm) and CINT at
   20 pF, which by estimate takes the servo loop above its crossover back
   near the old servo's level. The spread read 1.16 ns (``signoff sim
   signoff/odedrive.toml duty_code --corner ss_cold,ff_hot``). Kept, because
   ``pwm_loop_stability`` still holds with it. The same runs met ss_cold at
   0 V and ff_hot at both inputs (worst error 0.0256%). One counting run at
   ff_hot and 0 V, with CINT at 10 pF, and one at ss_hot and 0.1 V in CI
   stopped on a time step too small at the supply network's inductor node;
   their reruns went through.

   Met after the comparator's loads were made LVT (short pulse lost at the
   ss, low-supply, cold crossing, below): the spread read 0.977 and
   0.989 ns and the errors 0.0003% and 0.017% (``signoff sim
   signoff/odedrive.toml duty_code --corner ss_cold --at vin=0.1``, a
   1558 s settle run and a 1325 s counting run). A likely reason is that
   the comparator's delay no longer moves with its input level; this was
   not examined further. The margin to the 1 ns check is small.

   Refused again at ss_hot and 0.1 V: with all eight cases run at once
   (``signoff sim signoff/odedrive.toml duty_code --corner C --at vin=V``,
   both decks with KLU), ss_hot at 0.1 V spread by 1.03 ns, both halves
   falling together by about 1 ns with a ring on top, while the other seven
   spread by 0.44 to 0.82 ns. Cause: the servo was still taking back the
   hand-over step (1.47 ns on half A) in the window. Fix: TCLK and the
   window 48 periods into the counting run. Hand reruns of the counting deck
   from each case's settle state gave spreads of 0.24 to 0.80 ns (worst
   ss_cold at 0.1 V) and errors of 0.0053% to 0.051% in all eight cases.

Duty counter and sampler
------------------------

Sampler trip point far below VDD/2
   The first sampler (pfet_01v8 4.2/0.5, nfet 1.5/0.5) tripped at 0.73 V at
   tt and about 0.18 V low at ss_cold. Cause: the standard pfet's threshold
   sits far above the nfet's, and no width ratio fixed ss_cold. Fix:
   pfet_01v8_lvt 1.8/0.5 with nfet_01v8 1.5/0.5; the worst error is 24 mV at
   ss_hot.

Co-simulation library built under a hidden name
   ``ngspice vlnggen`` names its output after the first source, so .sv sources
   give a hidden ``.so``, and it exits 0 on errors. Fix: the build runs in a
   folder of its own and moves the library, and the move fails the build.

Unknown read in a known concatenation
   The reset test first counted unknowns with ``$isunknown({sdo, sdo_valid})``,
   which Icarus Verilog 13 returns as 1 for a concatenation of known bits.
   Fix: both benches test the XOR reduction of each output against 1'bx.

Synthesis clock period read in picoseconds
   The flow copied 17.352 from the SDC into abc's clock period, which it reads
   in picoseconds. Fix: ``ABC_CLOCK_PERIOD_IN_PS`` is set to 17352 in the
   flow's settings.

Bias, carrier and servo
-----------------------

Bias core held at 0.2 uA at ss_cold
   The start-up device joined PG to NG, and at ss_cold PG sits below NG, so
   it held the core near zero. Fix: the start-up device pulls PG to VSS.

Long pfet with no model
   A 0.42/40 pfet gave "could not find a valid modelname": no bin goes above
   L = 8 um. Fix: four 0.42/8 devices in series.

Servo slew of 0.15 mV/us
   The first servo transconductor had about +-50 mV of linear range and
   needed more than 600 us to absorb the carrier mismatch. Fix: a
   degenerated pair with one nfet tail and degeneration in each leg (two tails
   gave 0.41% of VDD offset sigma from tail mismatch).

Servo output mirrors at nanoamperes
   Unequal drain voltages gave 1.8 to 3.3 mV of systematic servo offset at
   ss_cold and ff_hot. Fix: cascoded outputs with a wide-swing nfet mirror,
   now 0.05 to 0.11 mV.

Carrier mismatch read from mid-ramp slopes
   Mismatch taken from the slopes read 0.01%, because the Rcen current evens
   out the slopes. Fix: it is taken from the mean of TRI less CTR.

Half A stuck high at full scale, ss
   At 0.5 V in and 1.62 V half A sat at 100% through the window at ss_cold
   and ss_hot while half B ran at 3.8 to 4.0% and the load voltage was right
   (1.4535 V). A 400 us copy of ``full_scale`` at ss_cold showed half A
   starting to switch at about 230 us, once CTR had reached VCM + 6.7 mV,
   and settling at 98.2% and 2.05% with CTR at VCM + 8.5 mV. The same offset
   appeared at zero input. Cause: about 12 mV of systematic common-mode
   error at the triangle, mostly the OTA's output common mode (9.8 to
   10.7 mV above VCM at ss_cold in ``ota_cm``) and the servo buffer's 3.8 mV
   offset, which the servo absorbs at only 0.04 mV/us while half A is stuck.
   The written start also puts the triangle peak 24 mV high at ss, where Vpp
   is 0.139 VDD rather than VDD/6. The carrier (centred within 0.25 mV), the
   bridge (0.2% of duty sum) and the comparator (1.8 ns between its two
   edges) are small parts. Fixed by attempt 2 below.

   Attempt 1: a faster servo (PI zero on the carrier's centring pole, 1 uA
   transconductor tail, sense pole at 60 kHz, buffer pair 8/8) raised the
   servo's unity gain from 2 kHz to 8.3 to 9.3 kHz with 66 deg or more at
   every corner. Half A then switched after about 50 us, but the duty step
   still read 0.585% at ss_hot, and at tt the load ended 6.6% high after the
   supply ramp, because the integrator winds down during the ramp and was
   still recovering. The change was not kept.

   With the extracted OTA the error is larger: in the loop at full scale
   its output common mode sits 27.3 mV above VCM at ss_cold and 23.8 mV at
   ss_hot (plain runs), against 10 mV for the schematic in ``ota_cm``. The
   CMFB pair must unbalance to steer the split tail (3.14 against 2.44 uA at
   ss_cold in the schematic), so a larger pair or mirror ratio moved it by
   only 1 to 2 mV (``ota_cm`` runs of four variants).

   Attempt 2 (kept): the servo's integrating capacitor returns to the
   average of the OTA outputs instead of VSS, so CTR starts at the OTA's
   output common mode and the integrator holds only what follows the OTA.
   With strings of 6 Rc units a side (AVG at 1 Mohm) and the old follower,
   half A still sat at 100% through the window at ss_cold, because the
   follower's own offset (INT 4.0 mV above CTR at ss_cold, 2.2 mV at ss_hot,
   DC runs of the cell) held CTR below the value that the loop needs (the
   OTA's output common mode plus 0.1 mV at ss_hot, plus about 1 mV at
   ss_cold, from 300 us runs). The follower's loads became LVT pfets 4/8,
   which bring its drain node near CTR and its offset to +0.2 mV (ss_cold)
   and -1.2 mV (ss_hot). With CINT at 10 pF that met the row at every
   corner (0.149 to 0.296%), but the duty-code window at ss_cold and 0.1 V
   became unsteady (below). The strings are now one Rc unit a side (AVG at
   167 kohm) and CINT is 20 pF again. ``pwm_loop_stability`` reads 0.201%
   (tt), 0.407% (ss_cold), 0.185% (ss_hot) and 0.154% (ff_hot), with the
   halves at 98.4% and 2.4% at ss_cold, and the servo loop keeps 71.0 deg
   or more (``signoff sim signoff/odedrive.toml carrier_loop full_scale``,
   extracted OTA, other cells schematic).

Servo integrator at 0 V after power-up
   In a 200 us supply ramp run at tt INT started at 0 V with its capacitor
   to VSS and climbed at under 1 mV/us, so at 200 us CTR was
   still 0.58 V below VCM, half A sat at 100% and half B near 57%. The load
   voltage was right, so ``driver_startup`` passed. Fix: the capacitor
   returns to the OTA outputs' average (attempt 2 above), and both halves
   switch from 35 us after the ramp. The bridge common mode then still swings
   to 0.19 V below VDD/2 at 160 us and is 0.10 V below at 230 us, because
   the transconductor's 168/20 mirror diode on the side that the 0.49 V
   common-mode error cut off recovers only after about 70 us. Not fixed.

One half held off by mismatch at full scale
   With five mismatch seeds at ss_cold and ss_hot, 8 of 10 ``full_scale``
   runs kept half B at 0% through the window (intermediate servo, CINT
   10 pF). Cause: the carrier's source
   against its sink puts the triangle's mean up to 23 mV above CTR through
   Rcen, and the servo, starting from the written state, needs 125 to 230 us
   to take that up. Plain 400 us runs of two such seeds settle with both
   halves switching. Not fixed in the bench, which starts from a written
   state without mismatch.

Carrier mirrors at four times their area
   The carrier's source and sink mirrors at four times their area (pfet
   copies 8/16 in two fingers, nfet copies 4/16, the same W/L and headroom)
   shortened the full-scale mismatch runs' stuck halves (design review,
   section 5), kept ``carrier_servo_stability`` at 72.5 to 90.5 deg and
   ``servo_hold`` at -0.006%, but in the clean-clone CI run of ed458a9 the
   ``duty_code`` case at ss_cold and 0 V failed its steadiness check: both
   halves' high times swung by 1.14 ns over the 16 window periods, against
   1 ns (0.74 ns with the kept sizes). The swing is the filter's common
   mode ringing at about 16 periods through the window. With the 48 periods
   before the window in a run of their own at trtol = 1 (bench time,
   duty-code case at 0.78) the case read 1.05 ns, and with the ring also
   taken out at that second hand-over 0.98 ns after a hand-over step of
   0.54 ns (plain ``signoff sim`` runs of scratch copies). Not kept: the
   sizes are back, and the window at ss_cold and 0 V keeps 0.26 ns of
   margin.

Short pulse lost at the ss, low-supply, cold crossing
   At ss, 1.62 V, -20 C with res and cap low, half A's low pulse of about
   44 ns was lost in about one period of two, although the triangle stood up
   to 34 mV above VOP for some 170 ns. Cause: the triangle's top lies near
   1.0 V there, and the comparator's pfet loads needed about 1.2 V of gate
   drive, which put n1 at 0.35 V and the INP transistor in triode. The delay
   grew from 8 ns at VDD/2 to 85 ns at 1.01 V, and the comparator gave no
   edge at all at 1.30 V. The comparator bench had run only at VDD/2. Fix:
   the three pfet loads are LVT of the same sizes, which keeps the delay
   under 20 ns from 0.62 to 1.30 V at every corner and crossing, and the
   bench now runs at both ends of that range under an own row.

Stuck half missed at the start of the window
   The duty step took periods only from the first rising crossing inside the
   window, so a half stuck for the first 7 of 20 periods read 0.445%. Fix: a
   stretch of more than a period without a crossing at either end of the
   window counts as a whole step.

Supply inductors at zero current in the counting run
   The counting run of ``duty_code`` at tt and 0.1 V stopped with "timestep
   too small" at node xsup.vdd_l. Cause: ``wrnodev`` writes no inductor
   currents, so with ``uic`` the 1 nH pins started at zero. Fix: the settle
   run saves the four pin currents and passes them to the supply network as
   starting currents.

Filter common mode ringing through the counting window
   At ff_hot and 0 V the window's high times spread by 1.0 ns in the shape
   of a ring. Cause: the step-size jitter of the settle run at trtol 7 keeps
   the filter's 28 kHz common mode ringing by about 20 mV, and with its Q
   near 35 the ring outlasts the window. Fix: at the hand-over the common
   mode of the load capacitors and of the inductor fluxes is set to its mean
   over the last 32 clock edges, and the differential parts are kept.

Drift after the change of tolerance
   The counting run's edges relax by up to 1.2 ns from where the settle run
   at trtol 7 left them, and the slow servo carries that through the window.
   Fix: 400 settle periods and 16 periods at the counting tolerance before
   the window. With the schematic OTA ss_cold at 0 V still spread by
   1.24 ns; with the extracted OTA every case is steady in CI.

Servo time constant of 80 us
   From the written state the bridge common mode started 3% (ss_cold) to 12%
   (ff_hot) of VDD off and was still 0.2 to 2% off after 60 periods. With
   the carrier's source 3% above its sink it fell to -15% and was still -1%
   after 100 periods (plain runs, 10 ns largest step). Cause: a 2 kHz
   integrator loop. Fix: a PI servo near 15 to 18 kHz with 72 deg or more.
   The sense network has two poles (1 Mohm onto 3.2 pF, then 1 Mohm onto
   1 pF), the pair runs at 300 nA a leg with one Rc unit of degeneration and
   96 um2 mirror fingers, and 1 Mohm in series with CINT adds the
   proportional path. From the written state the error is taken up in 6 to
   8 periods (plain runs at ss_cold, tt and ff_hot). With the mismatch the
   excursion peaks at -7.6% and then decays with the PI loop's slow pole of
   about 50 us, so the common mode lies within 0.1% of its final value only
   after 111 periods (``servo_settle``, pending).

   Attempt 1: one sense pole near 155 kHz and a 20 to 25 kHz crossing.
   SENSE carried 0.54 Vpp of the 450 kHz ripple against about 0.2 V of the
   pair's range, and the loop ran far slower than its small-signal gain.
   Not kept.

   Attempt 2: two sense poles, Rz of 1.33 Mohm and CINT of 13 to 20 pF
   (crossing 19 to 27 kHz, 59 to 86 deg in ``carrier_loop``). In 2 ns runs
   the common mode swung by 0.6% of VDD at about 26 kHz without decaying.
   Cause: the filter's common mode, rung by the servo's own correction, moves
   the bridge common mode through the dead time. With the mismatch the load
   common mode rang by 170 mV. Not kept.

   Attempt 3: a larger integrator gain for a faster slow pole (CINT 6.7 to
   8 pF with Rz 0.67 to 1 Mohm). The margin fell to 36 to 58 deg at ss.
   Not kept. The kept design (Rz 1 Mohm, CINT 20 pF) is the fastest found
   with 70 deg or more at every corner.

   Attempt 4: the PI zero on the carrier's pole (Rcen onto Ccar, about
   9 us), so that the mismatch's error decays with that pole and not with
   the servo's slow one, in scratch copies of the kept servo (Rz 667
   kohm; plain carrier_loop runs at four corners and plain mismatch runs
   at ss_cold, 100 periods from the written state at a 4 ns largest step).
   With CINT at 13.5 pF (zero near 17 kHz) the loop kept only 54.0 to 65.2
   deg (ss_hot lowest); the common mode reached its final value by period
   18, and then swung by 0.6% of VDD at 28 kHz for the rest of the run.
   With CINT at 20 pF (zero near 12 kHz, 64.8 to 79.3 deg) it read -0.9%
   at period 20 and then swung by 0.5%. Rcen of 4 and 3 Rc units with the
   kept servo (the reviewer's option of a smaller Rcen, droop 8.3 and 11%)
   lowered the peak from -7.3% to -5.7 and -5.2%, but left -1.5 and -1.1%
   at period 20. Cause: whichever loop takes the mismatch's excursion of
   about 7% of VDD within a ring period of the filter's common mode (35 us)
   rings that common mode, whose Q near 35 keeps 0.5% on the bridge for
   hundreds of microseconds. A carrier that keeps its own centre against
   its mismatch within a period, so that the excursion never reaches the
   bridge, is what the row needs. Not kept.

   Attempt 5: a carrier that resets its own peaks and valleys. Rcen is
   removed; at each clock edge a pulse of 20 to 30 ns (an RC delay and two
   NAND2) closes a transmission gate from TRI to VH = CTR + VDD/12 at the
   peak and to VL = CTR - VDD/12 at the valley, each level a copy of the
   carrier current into Rc/3 onto 7.2 pF. The clocked carrier alone then
   kept its mean within 1 mV of CTR at ss_cold, tt and ff_hot; with
   standard-Vt gates it sat 23 mV low at ss_cold, where a gate at
   mid-supply barely conducts from 1.62 V, so the gates are LVT. Plain
   whole-driver runs at ss_cold (extracted OTA, 2 ns largest step, from the
   written state with the mismatch, counted against each run's last six
   periods):

   - With an ideal reset (a scratch switch and levels) and the kept servo
     the mismatch's excursion is gone (-0.1 to -0.8% from period 5,
     against -7.3%), yet the row reads 51 of 60 periods, and 30 without the
     mismatch: the written state's own first periods (+6%, then -2.8%) ring
     the filter's common mode. With that common mode also damped (34 ohm
     from each load node to VDD/2, scratch only) it reads 25, and 21
     without the mismatch, where the kept servo's slow pole holds the last
     -0.2%. The unchanged carrier with the damped filter reads 40 of 40.
   - With the transistor reset the kept servo crossed at 42 to 53 kHz in a
     copy of ``carrier_loop`` (the carrier's pole is gone; 62 to 103 deg
     there, which leaves out the sampling delay). With the first,
     standard-Vt gates it rang at about 50 kHz; with LVT gates it read 54
     of 60. A pure integrator (Rz removed, CINT 29 or 20 pF: 10 and 14 kHz,
     85 and 76 deg) took the written state's +6% over about 20 periods and
     left the filter ringing by 0.3 to 0.5%: 60 of 60.
   - At full scale (``signoff sim benches/mismatch.toml full_scale``, pure
     integrator of 20 pF) one half stayed at 0 or 100% in two of five seeds
     at both ss_cold and ss_hot, and the nominal ss_hot run stepped by
     0.64% between periods, against 0.5% for ``pwm_loop_stability``. Near
     98% the pulse crosses the triangle where the resets jump: the natural
     swing is 0.83 (ss) to 1.33 (ff_hot) times VH - VL, so a reset moves TRI
     by up to 12% of Vpp.

   Cause: counted from the written state, the row needs the filter's
   undamped common mode left still, and even an ideal carrier's first
   periods ring it; and a reset carrier needs levels that track the
   natural swing (Rc/3 as a switched capacitor) before it can run at full
   scale. Not kept.

Bridge common mode after the supply ramp
   From 100 to 150 us after a 10 us supply ramp the bridge common mode
   still reaches -3.2% (tt) to -4.8% (ss_hot) of VDD from VDD/2 (``signoff
   sim signoff/odedrive.toml startup``), with the old servo as with the new. Cause: the ramp drives both halves low
   for three periods and then high for six, a step of the bridge common
   mode into the filter's undamped common mode. The load common mode then
   rings by 2.2 V at 28 kHz (plain runs at ss_cold) and decays with its Q
   near 35 over about 0.4 ms, and its 70 mA moves the edges through the dead
   time. With the filter's common mode damped (a scratch deck only, 32 ohm
   from each load node to VDD/2) the swing is gone and the common mode stays
   within 2% from 80 us. Not fixed: the bridge needs a start-up that brings its common mode
   up gently (``ramp_cm``, pending).

   Three soft starts were tried in scratch copies of the servo (plain runs
   of the ramp at 0.25 V in, tt and ss_cold, 10 ns largest step, extracted
   OTA; the figure is the worst period from 111 to 150 us, where the
   unchanged driver reads -3.2% and -4.2%). Each has a node SSB, 2.6 to
   2.9 pF from VDD, that the supply ramp lifts and a 50 nA sink then takes
   down at about 18 mV/us (tt) and 11 mV/us (ss_cold).

   Attempt 1: an nfet on SSB with 0.5 Mohm of degeneration feeds a pfet
   mirror, 1 to 1 into the servo's first sense node (its target moves down
   by up to 1 V of bridge common mode) and 1 to 24 into TRI (the carrier's
   centre moves up through Rcen by the same bridge common mode). +3.9% (tt)
   and +7.9% (ss_cold). Cause: the bridge is still high for 5 periods
   after the ramp, since TRI follows CTR through Rcen onto Ccar (9 us) and
   lies 0.8 V under the OTA outputs when the supply is up; and the narrow
   1 to 24 copy ran 1.4 times its ratio, so the servo slewed against the
   difference and the common mode then jumped by 20 to 30% of VDD in 4 to
   5 periods. Not kept.

   Attempt 2: the carrier's offset alone, with the servo frozen (its tail
   through a switch that a detector on SSB closes below about 0.45 V). INT
   held the OTA's common mode while frozen, but the detector let the servo
   go while TRI still sat 0.1 V above CTR, and the servo took the last 25%
   of VDD in 4 periods. +2.6% (tt) and +6.3% (ss_cold). Not kept.

   Attempt 3: attempt 1 with the TRI copy as four stacked 2/2 fingers of
   the mirror's own shape and 1.92 uA full scale. The high periods after
   the ramp stayed; the common mode then sat at -28% of VDD for 12 periods
   with one half at its shortest pulse while the differential loop at
   0.25 V wound up, and rose by 25% in 6 periods. +2.9% (tt) and +4.6%
   (ss_cold). Not kept.

   What the three share: the carrier's centre, the OTA's common mode and
   the differential loop all start at once with the supply, and a soft
   start that only moves a target or an offset meets them mid-flight. A
   start that works needs both halves held low until the carrier's centre
   has caught up, the differential loop held with them, and the common mode
   then released on a ramp of about 60 us. That is a sequenced enable,
   which the driver does not have yet.

Duty-code window unsteady with 16 periods before it
   With the new servo, 200 settle periods and the window 16 periods into
   the counting run, tt at 0.1 V met (spread 0.67 ns, error 0.013%), but
   ss_cold at 0.1 V spread by 1.61 ns, both halves drifting by 0.74 ns
   through the window. Cause: the hand-over step (0.57 ns on half A) decays
   with the servo's slow pole of about 50 us, longer than the 16 periods
   before the window. With the window 40 periods in, ss_cold and ss_hot at
   0.1 V met with spreads of 0.90 and 0.75 ns (servo before the copy fix
   below). Fix: the window stays 48 periods in, where the slow pole has
   decayed a further third.

Servo offset from copies in triode
   The PI servo held the bridge common mode at -0.107% of VDD in
   ``servo_hold`` (ss_cold), against 0.1%. A DC run of the cell put its
   offset at 1.76 mV (0.53 mV for the old servo). Cause: the 4/8 cascodes
   at the copies' new 50 nA left the pfet copies with 49 mV across them,
   at the edge of triode, and the B side's 2 to 1 nfet mirror of nf 2
   against nf 1 read 1.2% apart. Fix: 8/2 cascodes and copies of one shape
   on both sides (1 to 1 nfet mirror). The offset is now 0.06 mV (ss_cold)
   and 0.1 mV (ff_hot), and the loop, whose copies now give their full
   gain, was brought back to 17 to 19 kHz with Rz of 667 kohm and CINT of
   29 pF (72.5 deg or more).

OTA configuration with the OTA's real neighbours
   With the bias cell and the comparators in the OTA's loop bench,
   ``signoff run signoff/ota.toml`` judges ``ota_stability`` "met on the
   schematic" and fails it, because a configuration of kind analog takes a
   figure only from drawn cells. The same row is met in the driver's
   configuration (extracted OTA, 79.4 deg or more). Fix: signoff/ota.toml
   lists the OTA as its only cell and gives the bias cell's and the
   comparator's schematic netlists as spice includes of the bench, so the
   row is judged on the extracted OTA; ``signoff run signoff/ota.toml``
   reads 79.4 (ff_hot) to 90.1 deg and notes the neighbours' kit devices
   as in no layout.

Planted VCM fault no longer caught by the model's row
   In the clean-clone CI run of b989886 the fault bias_vcm_decimal was not
   caught: the model bench stopped with "a0_db = -68.7412 outside 20 to 200"
   instead of failing ``model_match``. Cause: the OTA benches now take VCM
   from the bias cell, so the model's OTA block run sees the slipped
   divider, and signoff counts a bench that stops as an error, not as a
   failed row. Fix: the fault is caught through ``gain``, which reads
   2.69 V/V with it at tt (``signoff sim signoff/odedrive.toml transfer`` on
   a patched clone). A fault caught through a figure of the model stays
   open in signoff/pending.

Model
-----

Crossing read back at its own root
   The model's comparator crossings were solved to a tolerance and the state
   handed on sat at the root, where the next stretch could read the same
   crossing back the other way. Fix: the crossing is pushed just past its
   tolerance before the state is handed on.

Model's distortion 17 dB below the transistors'
   At 2 kHz and 10 mW (0.8 V peak at the load) the model read THD 0.036%
   at tt, with a flat odd series (H3 -76.8, H5 -75.0, H7 -74.3 dBc), where
   the whole driver read 0.145% (H3 -59.8, H5 -61.5, H7 -66.5, H9 -71.4).
   Cause: three mechanisms that the model did not have, and the carrier
   block run's loads. The whole driver was run with one part made ideal in
   a plain deck at a time (tt, extracted OTA, 45 periods from the written
   state and one tone cycle, largest step 10 ns); the harmonics that each
   run left are given below, in dBc.

   ==========================================  ======  =====  =====  =====  =====
   run                                         THD %   H3     H5     H7     H9
   ==========================================  ======  =====  =====  =====  =====
   as drawn                                    0.145   -59.8  -61.5  -66.5  -71.4
   supply network ideal (no package)           0.138   -60.2  -62.2  -67.5  -68.2
   Rin and Rf ideal resistors                  0.089   -65.4  -65.8  -68.3  -75.0
   comparators ideal (tanh, no delay)          0.080   -65.3  -66.5  -72.7  -76.2
   TRI buffered from the comparators           0.093   -63.0  -65.7  -75.4  -77.8
   VOP and VON buffered from the comparators   0.141   -59.5  -64.1  -65.2  -69.5
   OTA ideal (one pole at its GBW)             0.167   -60.4  -61.6  -62.0  -62.9
   Rin, Rf and comparators ideal               0.045   -74.6  -93.6  -70.0  -77.1
   Rin and Rf ideal, TRI buffered              0.053   -70.3  -73.5  -74.8  -75.0
   as drawn, largest step 5 ns                 0.110   -61.7  -64.5  -69.0  -72.9
   as drawn, largest step 2 ns                 0.115   -62.0  -63.4  -67.6  -73.0
   ==========================================  ======  =====  =====  =====  =====

   A carrier made ideal (a source-driven triangle about CTR) read 0.51%
   because it also took Rcen out of the servo's loop, and was not used.
   The mechanisms are these. Rf's capacitance to the substrate (33 fF at
   each end of each unit) delays the fed-back bridge voltage by 17.4 ns.
   Each comparator edge kicks its input pair's charge into the carrier
   capacitor, which the other comparator sees as a step of TRI. While both
   switches of a half are open the node is a 6.3 pF capacitance charged by
   its inductor current, so a current-aided edge takes longer at low
   current (0.79 ns at 25 mA, 2.41 ns at 3 mA) and the hard edge does not
   move (4.43 ns at both). The carrier block run had two 0.21 pF kit
   capacitors in place of the comparators' inputs, so it read Vpp 5%
   below the loop's. The largest step of 10 ns itself added about 2 dB.
   Fix: the model has the feedback lag, the kick and the open node, each
   from a block run at the corner (integrator_parts, carrier_wave with both
   comparators switching, bridge_switch at 6 mA), and carrier_wave loads
   TRI with the real comparators and the wire estimate. The model then
   read 0.110% at tt. The transistors' tone run takes 2 ns steps. The
   model's series stays flatter than the transistors': at tt it reads H3
   -64.5, H5 -64.6, H7 -65.4 and H9 -66.5 dBc against -61.8, -63.7, -67.3
   and -71.8 at 2 ns, so the THD agrees while H3 is 2.7 dB under and H9
   5.3 dB over. The runs with the OTA, the supply network or VOP and VON
   made ideal moved H5, H7 or H9 by 1 to 8.5 dB and H3 by under 1 dB;
   those paths are not in the model.

Kick read from a window of the bench's choosing
   The TRI step across a comparator edge is not a step: the input pair's
   charge moves over the whole span in which the pair steers. In the
   carrier_wave pair of passes at tt it read 0.43 / -0.36 mV over 20 ns
   before to 40 ns after the crossing, 0.56 / -0.56 mV over -40 to +60 ns
   and 0.69 / -0.90 mV over -80 to +120 ns. Cause: the model applies the
   kick as a step at the comparator's output edge, so it needs one number.
   Fix: the -40 to +60 ns window, which holds the output edge at every
   corner; with it the model's THD came within 1.6 dB of the transistors'.
   The window is a choice, not a measurement of the step.

Planted comparator fault on one device stopped the model bench
   The first form of the fault widened only MN2, the carrier-side input
   device, to W=200. The pair's offset then kept comparator_delay's output
   from switching back in its run ("measure out_up ... out of interval"),
   so the model bench stopped, which signoff counts as an error and not as
   a failed row. Fix: both input devices are widened, as a slip copied from
   one to the other; the comparator still switches (13 and 19 ns at tt)
   and thd_n reads 5.6% at ff_hot.

Model's 10 kHz rejection 17 dB above the transistors'
   With 50 mV at 10 kHz on the supply at 0.25 V input, the model read
   69.6 dB and the whole driver 44.9 dB at tt (half the difference of two
   runs with the ripple in opposite phases). Plain runs with the ripple on
   one supply pin at a time gave the load 0.0456 of the ripple at -137.5
   deg from VDD alone (the carrier's amplitude) and 0.0504 at 41.7 deg from
   PVDD alone (the bridge's rail); the two paths nearly cancel, and the
   transistors' residue is their 10% difference in size. The model's paths
   were 0.0468 and 0.0472. Three attempts have not closed it.

   1. The model's new mechanisms and the carrier's corrected Vpp: 61.6 dB
      (paths 0.0487 and 0.0496).
   2. The carrier's amplitude against a 10 kHz supply ripple in a block run:
      it follows the supply with a ratio of 0.9988 and under 1 deg of lag
      once the half-period between valley and peak is allowed for, and
      1.001 at DC. Nothing to add.
   3. The carrier's centre against the OTA outputs' common mode ripples by
      5.5 mV at -103 deg with the ripple on VDD. Given to the model as a
      shift of both comparators' thresholds, it moved the VDD path by
      0.02%.

   With ideal comparators the VDD path read 0.0470 and the PVDD path
   0.0536; with an ideal OTA 0.0457 and 0.0558. The mechanism that sets
   the paths' difference is not found. ``model_ripple`` stays open, and no
   further variant of the differential model is tried. It misses because
   the model has no common mode: the OTA's CMFB and the servo are taken as
   ideal, while the PVDD path moves by 6 to 11% when only the OTA or the
   comparators are made ideal, so the residue most likely passes through
   the bridge's common mode at VG and the extracted OTA's conversion of it
   into a differential error. Closing the row needs the plan's model to
   carry the bridge and OTA common modes, the servo and a block run of the
   OTA's common-to-differential gain at 10 kHz.

Bench time
----------

Block runs dearer for the model's new figures
   The model's new parameters made two block runs dearer. Side by side at
   tt in one run, carrier_wave took 22.9 s against 2.8 s (two passes with
   both comparators and their drivers on TRI at 1 ns steps, for the kick)
   and bridge_switch 14.7 s against 8.2 s (two more passes at 6 mA).
   ripple_10k runs twice, with the ripple inverted. The model_check bench
   took 838 to 1414 s a corner on the working tree, 600 to 1134 s of it the
   transistors' tone run at 2 ns steps, with four to six other runs on the
   machine; at 5 ns that run read 1.2 dB low at ff_hot (0.105% against
   0.120%), so the step stays. In the clean-clone CI run of b43b287 the
   bench started 913 s into the spec check, after every row of the limits
   file, took 715 to 1004 s and ended the check at 1930 s (CI 2137 s). The
   tone run now starts as soon as the input level is known, beside the
   block runs, the model and the ripple pair, so the bench takes as long as
   its tone run; that was not timed side by side. In the run of 6a4f882, on
   a machine whose duty-code counting runs took 1.24 to 1.44 times as long,
   the bench took 724 to 997 s and CI 2265 s. In the run of d751ee1, with
   counting runs of 210 to 445 s (220 to 418 s in that of b43b287), the
   bench started 865 s in, took 603 to 868 s, and CI 1928 s. ``ci_time``
   stays open.

Duty-code cases past their time-out
   On the machine of these runs a duty-code settle run took 1136 s (tt, 0 V)
   and 1393 s (ss_cold, 0.1 V), against 361 to 531 s in earlier CI runs, so
   the ss_cold case with its counting run passed the bench's 30-minute
   time-out twice. A 40-period run of the settle deck took 89 s with the
   extracted OTA and 65 s with its schematic, 2.4 times the time a point of
   an earlier 20-period run took; the comparator's change did not move
   it (196 and 209 s for 60 periods with the new and the old comparator).
   Fix: the configuration's patience doubles every time-out.

Duty-code cases past a 60-minute time-out in CI
   In the next clean-clone CI run three of the eight duty-code cases had not
   finished after 60 minutes (30 minutes, doubled); the other five met.
   With all eight cases at once on 8 cores of this machine a case took 32
   to 43 minutes (settle runs 950 to 1317 s, counting runs 910 to 1287 s).
   Fix: both decks use KLU, which took 25% off a 20-period settle run and
   21% off a 4-period counting run, and the bench's time-out is 75 minutes,
   doubled. The counting run is a third longer since its window moved to
   48 periods in. In the following clean-clone CI run every case met, the
   longest (ss_cold, 0.1 V) in 61 minutes, and the whole CI run took 83
   minutes. That misses the 30-minute aim, which stays open in
   signoff/pending. A counting run alone took 20 to 36 minutes in that
   run, so the 5 minutes once aimed at for a case is not met either.

Test clock edges as analog time points
   Eight counting-run periods at tt and 0.1 V took 70,202 time points
   (127 to 130 s) with TCLK as a PULSE through 50 ohm into the input
   bridge, and 35,920 points (80 s) with the clock idle. Cause: every
   analog clock edge forces time points, 1.8 times the wall time here
   (2.9 times in the earlier runs of the tool notes). Fix: a digital
   d_pwm source drives the counter's clock pin and costs no analog time
   points (35,920 points, 71.5 s, 0.55 of the PULSE deck's time in the same
   side-by-side pair). A whole counting run at tt took 674 s against 816 s
   and read the same codes (1201 and 848) with spreads of 0.21 and 0.19 ns
   against 0.28 and 0.30 ns. The first digital source, d_osc, and a d_pwm
   at a fixed duty of 0.5, started high, and their first edge upset the
   start from start.ic (OUTP began at 0.88 V instead of 6 mV). The duty of
   the d_pwm source now follows a control node that starts the clock low.
   Its period was read from the counter's clock node: 2090 rising edges
   17.352638 ns apart, within 1 ps of tsw x 16/2049.

Whole-loop benches on the default solver
   Only the two duty-code decks used KLU, and in the clean-clone CI runs
   the spec check ended on ``servo_hold``'s two 2 ns runs at ss_cold,
   which start last since own rows follow the limits file's. Fix:
   spice/whole_driver.spice, which every other whole-loop deck includes,
   sets KLU. Side by side in one run (``signoff sim signoff/odedrive.toml
   ripple_10k servo_hold --corner ss_cold`` in two clones), the runs took
   375 and 384 s against 454 and 461 s (``servo_hold``, held 1 and 0) and
   123 s against 157 s (``ripple_10k``), 0.79 to 0.83 of the time, and
   the whole command 388 s against 466 s. ``servo_hold`` read -0.0006%
   against 0.0003% and ``servo_settle`` 111 periods in both. The solver
   moved ``ripple_10k`` from 45.7 to 49.6 dB: its load ripple, 0.26 and
   0.17 mV, lies near what the one-cycle window holds with no ripple at
   all (0.13 mV at ff_hot, the deck's comment). Between the clean-clone CI
   runs of b989886 and 8d9ee04 (KLU) the row read 53.2 and 42.6 dB at tt,
   45.7 and 49.6 dB at ss_cold, 54.0 and 47.7 dB at ss_hot, and 54.2 and
   54.1 dB at ff_hot, so above about 45 dB the figure is the floor's and
   not the circuit's. Not fixed: a longer window or a run without ripple
   subtracted would tell the rejection from that floor. In the CI run of
   8d9ee04 the spec check took 1729 s against 1752 s: the whole-loop rows
   ahead of the duty-code cases ended sooner, but ``servo_hold``'s runs
   (426 and 428 s) still start last, at 1301 s, and end the check.

Servo runs at the end of the spec check
   In the clean-clone CI run of 8d9ee04 the spec check ended on
   ``servo_hold``'s two runs of 112 periods at a 2 ns largest step (426 and
   428 s, from 1301 to 1729 s), since the configuration's own rows start
   after every row of the limits file. Fix: the mismatch and the near-held
   state moved to spice/carrier_mismatch.spice, shared by two benches.
   ``servo_hold`` starts near the held solution and reads two windows of
   24 periods after 16 (64 periods); ``servo_settle`` first runs 32 periods
   from the held state, whose last 16 give the final value, and then 40
   periods from the written state, twice the 20 that its row allows, which
   ``odedrive.bridge_cm settle --final-from`` counts against that value.
   Side by side at ss_cold (``signoff sim signoff/odedrive.toml servo_hold
   servo_settle`` against the earlier ``servo_hold`` with its held = 0 run,
   in two clones), the command took 322 s against 514 s (0.63); the runs
   took 317 and 309 s against 481 and 506 s. ``servo_hold`` read 0.0106%
   of VDD (-0.0006% over the longer windows), and ``servo_settle`` 40
   periods, the whole of its run (111 in the longer run). In the
   clean-clone CI run of e9b691c they took 218 and 241 s and ended the spec
   check at 1680 s, and the whole run took 1795 s, within the 30-minute aim
   by 5 s; the duty-code cases started some 80 s later than in the run of
   8d9ee04, so the margin lies inside the spread between runs.

Duty-code case at 0.78 of its earlier time
   One case at tt and 0.1 V took 947 s against 1210 s for the bench as it
   was before the PI servo and the digital test clock, run side by side on
   one machine (``signoff sim signoff/odedrive.toml duty_code --corner tt
   --at vin=0.1`` in two clones). The aim was a third. Cause: the counting
   run's 64 periods at trtol 1 now take 70% of the case (657 s), and the 48
   periods before the window cannot be cut while the hand-over step decays
   with the servo's slow pole of about 50 us (16 and 40 periods in, the
   window at ss_cold and 0.1 V spread by 1.61 and 0.90 ns). Not fixed.

   Attempt: the 48 periods before the window in a run of their own at
   trtol = 1 without the counter, handed on as written to a counting run
   that opens the window 4 periods in (the test clock's phase taken modulo
   its period, so the codes stay those of the earlier deck). Side by side at
   tt and 0.1 V in one run on one machine: 339 + 486 + 204 s (1029 s)
   against 333 + 651 s (984 s). The lead-in run's 48 periods cost 10.1 s
   each, as much as a counting-run period with the counter (10.2 s), so the
   tolerance and not the counter sets a period's cost. The window was
   steadier (hand-over 0.15 against 1.26 ns, spread 0.40 against 0.84 ns)
   and read the same codes, 1201 and 848, with errors of 0.0096 and
   0.0160%. Not kept: it costs 5% more.

OTA layout
----------

Mirror ratios moved by new finger widths
   The first extracted OTA gave 70.1 deg at tt and 58.7 deg at ff_hot, and
   still 74.6 deg with every wiring capacitance removed. Cause: the layout
   had re-fingered mirrored devices (the sinks at 10.68 um fingers against
   2.67 um in the schematic), and the narrow-width effect moved the mirror
   currents, as in the OTA's first failure note. Fix: every mirrored device
   keeps the schematic's finger width.

Kit generator limits
   The MIM generator refuses sides above 30 um and the 0.69 um resistor
   generator refuses a width of 1 um. Fix: the script passes ``wmax`` and
   ``lmax``. Both DRC decks pass, and extraction reads 32.3 x 32.3 um and
   1 x 18 um.

CMFB resistor length in uneven steps
   The snake resistor's extracted length moved in uneven steps with its leg
   length (498.3 um at 25 um legs, 501.8 um at 25.085 um). LVS does not
   compare resistor bodies, so it was checked from the extracted netlist.
   Fix: legs of 25.06 um give 499.5 um against 500 um.

Well and plate spacing at the first placement
   The ML2 n-well stood 0.3 um from RS1's guard ring (nwell.1, tap.10), and
   stubs beside a Miller capacitor broke capm.2b and capm.11. Fix: gaps of
   1.5 um.

Servo hold refused with the extracted OTA
   In CI the ``servo_hold`` row read 0.56% of VDD at ss_cold, with the
   bridge common mode drifting 3.7% between its windows. Cause: the written
   state near the held solution had been taken with the OTA's schematic, and
   with the extracted OTA the servo settles with CTR about 20 mV higher, so
   the run was still settling. Fix: the state was taken again from a 600 us
   run with the extracted OTA. The row now reads -0.042% (drift 0.13%).

Servo hold start state taken before the comparator's change
   In the clean-clone CI run after the comparator's loads were made LVT,
   ``servo_hold`` read -0.104% of VDD against 0.1%, with the common mode
   still moving by 0.09% between its two windows. Cause: the written start
   state came from a run with the old comparator. A new 600 us run of the
   deck at ss_cold held INT 11.5 mV and CTR 3.8 mV below VCM at the carrier
   peaks (against 9.4 and 2.1 mV). Fix: the deck starts from those values;
   it then reads -0.058% with INT moving by 0.08 mV.

Counting deck's start state looked for in benches/
   In the clean-clone CI run every duty-code case stopped at its counting
   run with "Could not find include file benches/start.ic". Cause: the deck
   builder had been changed to take every include without a folder from
   benches/, for the model's block decks, and the counting deck's start.ic
   is written in the run folder. Fix: an include is taken from benches/ only
   where benches/ holds that file; a tt run at 0 V then met both rows.
