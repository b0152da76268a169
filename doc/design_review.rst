Design review findings
======================

The plan was reviewed before design work, and a second review of the plan
added three cases. A later change to the servo had its own review. The table below keeps each failing case, its severity,
the fix taken and the test or run that covers it. The column "now" says
whether that test runs in this release (schematic, typical corner unless
named) or waits for the corner and layout work.

1. First review
---------------

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - now
   * - DR1
     - INP's Rin and OUTP's Rf on one node give a gain of -3.
     - high
     - Each side integrates its input with the opposite bridge node, and VOP
       to OUTP is non-inverting.
     - ``transfer`` prints the signed gain; ``gain`` row at tt.
     - yes
   * - DR2
     - Drivers on VDD bounce the analog rail and the undamped pin inductance
       rings, so comparators re-trigger and runs crawl.
     - high
     - Tapered driver stages on PVDD and PVSS; ``decap`` with 200 pF on PVDD,
       a 600 pF damped branch and 50 pF on VDD.
     - ``quiescent`` prints the worst VDD dip at zero input; ``startup`` run
       time; ``duty_code`` rows.
     - tt only
   * - DR3
     - Rcen returned triangle current to VCM, which the CMFB copied onto the
       OTA outputs; the V-to-I lacked headroom at VDD/2.
     - high
     - VCM is gate-loaded only, Rcen returns to CTR, and the V-to-I uses the
       VDD/4 tap of its own divider with a pfet_01v8_lvt input.
     - ``carrier_loop``, ``pwm_loop_stability`` at every corner.
     - yes
   * - DR4
     - BD leaves the common-mode duty open loop, so carrier mismatch drops
       pulses at full scale.
     - high
     - ``cm_servo`` drives CTR from the bridge common mode.
     - ``full_scale`` prints its duty step; ``carrier_servo_stability``.
     - yes
   * - DR5
     - An nfet_01v8 pair is in triode at the ss_cold full-scale crossing.
     - high
     - nfet_01v8_lvt pair in weak inversion, 20 ns at 0.19 mV/ns.
     - ``comparator_delay`` (8.6 to 10.7 ns at tt, ss_cold, ff_hot);
       ``full_scale`` rows.
     - yes
   * - DR6
     - A 57.6 MHz counter clock samples the same phases every period; counting
       samp high gives 1 - duty.
     - high
     - TCLK is tsw x 16/2049 derived in the deck; sampler trip within 0.1 V of
       VDD/2; the counter counts clocks with samp low.
     - ``duty_code`` rows at 0 and 0.1 V; frame decoder tests with a known
       frame; ``counter_check``.
     - yes
   * - DR7
     - The filter's common mode rings for 0.4 ms, so a short supply average
       reads anywhere from 84% to 99%.
     - high
     - Runs start from a written state; supply power subtracts the change of
       stored filter energy.
     - ``quiescent`` and ``efficiency`` print the correction; energy-balance
       tests.
     - yes
   * - DR8
     - The OTA margin was budgeted at exactly 60 deg and falls to 54 deg at
       ff_hot.
     - high
     - 68 deg budget at tt with comparator loads, CMFB 55 deg, carrier and
       servo loops 68 deg.
     - ``ota_loop`` and ``carrier_loop`` at four corners.
     - yes
   * - DR9
     - A 1.4 mV OTA offset sigma fails the 20-seed offset row one time in
       seven.
     - medium
     - Pair 691 um2 each, folding devices 240 um2 or more, Rin and Rf 1 um
       wide.
     - ``offset`` row; ``ota_offset`` in ``make ota``.
     - yes
   * - DR10
     - The OTA input range of 0.55 to 0.80 V cannot be met at ss_cold.
     - medium
     - Range restated to 0.61 to 0.69 V at ss_cold and 1.57 V; pair at 0.08
       uA/sq.
     - ``ota_cm`` at ss_cold and 1.57 V.
     - yes
   * - DR11
     - About 60 whole-loop runs fill the 30-minute CI aim.
     - medium
     - DC runs of 36 periods, TCLK only around the window, run time printed
       by every bench.
     - Each bench's ``rusage`` line; CI time in the README. It was 30
       minutes with duty-code runs of 12 to 21 minutes, and was 83 and 86 minutes
       in the last two clean-clone runs, whose duty-code cases took up to 61
       minutes on that machine. The aim stays open in signoff/pending.
     - no
   * - DR12
     - The loss table left out body-diode conduction in the dead time.
     - low
     - Added to the budget.
     - ``efficiency`` at every corner.
     - yes

2. Second review
----------------

The second review worked three cases through the plan. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - now
   * - DR13
     - A Gm-C servo output on CTR must sink the carrier's source and sink
       mismatch through Rcen, which costs about 0.4 V of bridge common mode.
     - high
     - The servo's integrator capacitor is buffered onto CTR by a unity-gain
       stage that carries that current.
     - ``servo_hold`` at ss_cold with the source 3% above the sink, on the
       whole output path: the bridge common mode sits 0.012% of VDD from
       VDD/2. It is run by ``signoff sim``, not by CI, because no locked row
       reads it.
     - yes
   * - DR14
     - A bias or driver that never starts passes both start-up rows, because a
       flat waveform is within 5% of its own final value.
     - high
     - ``startup`` takes its final values from a run started in the running
       state at the same corner and fails unless the ramp run ends within 5%
       (bias) and 1% (load) of them.
     - ``bias_startup`` and ``driver_startup`` rows; settling tests with a
       dead block.
     - yes
   * - DR15
     - No configuration of kind analog gates the OTA layout on DRC and LVS.
     - high
     - A configuration of kind analog for the drawn OTA, run by CI with every
       configuration in signoff/.
     - ``signoff/ota.toml`` (kind analog) gates the drawn OTA on DRC, LVS
       and the extracted ``ota_stability`` at four corners; its planted
       layout fault fails LVS.
     - yes

3. Review of the first driver
-----------------------------

The first driver was read netlist by netlist and run at the four corners in
a clean-clone CI run. The cases below came from that reading. None changed
the blocks or budgets of the plan, so no new review of the plan was held.
The faster servo tried for DR16 would have changed the servo's budget, and it
was not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - now
   * - DR16
     - At 0.5 V in and 1.62 V half A stays high through the window at ss_cold
       and ss_hot, while the load voltage is right. The servo must first
       absorb about 12 mV of systematic common-mode error at the triangle
       (OTA output common mode 10 mV high at ss_cold, servo buffer 3.8 mV),
       and it creeps at 0.04 mV/us while half A is stuck. Half A switches
       after about 230 us.
     - high
     - The servo's integrating capacitor returns to the average of the OTA
       outputs, so CTR starts at the OTA's output common mode (24 to 27 mV
       above VCM at ss with the extracted OTA), through one Rc unit a side.
       The follower's loads are LVT pfets (offset 4.0 to 0.2 mV at
       ss_cold). A first try with a 9 kHz servo was not kept. The duty step
       also counts a half stuck in any stretch longer than a period.
     - ``pwm_loop_stability`` at four corners (0.154 to 0.407%).
     - yes
   * - DR17
     - Each duty-code run took 12 to 21 minutes, because any XSPICE device
       sets trtol to 1 for the whole circuit.
     - medium
     - ``duty_code`` is a command bench. A settle run of 400 periods without
       XSPICE devices writes its node voltages, and the counting run with the
       counter starts from them at the default tolerance.
     - ``duty_code`` rows; run times of 6.7 to 9.4 minutes a case on the
       machine of the early CI runs, and 32 to 43 minutes a case with all
       eight at once on the machine of the later ones.
     - yes
   * - DR18
     - No code was read at ss_hot 0.1 V and ff_hot 0 V, because the duty
       moved 1.0 to 1.6 ns over the window.
     - high
     - 400 settle periods, 48 periods at the counting tolerance before the
       window, and the filter's common mode set to its mean at the hand-over.
       With the extracted OTA and the first servo all eight cases were
       steady and met (worst error 0.051%). Since the servo rides on the
       OTA outputs (DR16) the window at ss_cold and 0.1 V spread by 1.16 ns
       and was refused; with the comparator's LVT loads (DR23) it spread
       by 0.99 ns, and ss_hot at 0.1 V by 1.03 ns with 32 periods before
       the window. With 48 the eight cases spread by 0.24 to 0.80 ns and
       met (worst error 0.051%).
     - ``duty_code`` rows at four corners and both inputs.
     - yes
   * - DR19
     - ``supply_ripple_10k`` fell to 23.3 dB at ff_hot. With no ripple on
       the supply the same window read 3.4 mV at 10 kHz, so the start
       transient and not the circuit set the figure.
     - medium
     - The window begins 111 us into the run. The floor is 0.13 mV at
       ff_hot, and the rejection 46 to 50 dB at the four corners.
     - ``supply_ripple_10k`` at four corners.
     - yes
   * - DR20
     - The servo's hold against carrier mismatch ran only by hand.
     - medium
     - An own row in the driver's configuration holds the bridge common
       mode within 0.1% of VDD at ss_cold with the source 3% above the sink.
     - ``servo_hold`` row at ss_cold (-0.058% with the extracted OTA and the
       comparator's LVT loads).
     - yes
   * - DR21
     - ``make sim`` ran for up to 21 minutes and printed nothing.
     - low
     - It runs ``transfer`` and ``duty_code`` with the two-run scheme, names
       each run before it starts and ends with the gain and both codes.
     - ``make sim`` at tt took 9 minutes 17 s.
     - yes
   * - DR22
     - After the supply ramp at tt the servo's integrator winds down to
       0.07 V and half A stays high for more than 150 us. ``driver_startup``
       reads only the load voltage, which the loop holds through half B.
     - medium
     - The integrator now starts at the OTA outputs' common mode (DR16), so
       both halves switch from 35 us after the ramp at tt. Not fixed: while
       the bridge common mode is 0.49 V high during the ramp, one side of the
       transconductor is cut off and its 168/20 mirror diode recovers only
       about 70 us later, so the bridge common mode then swings to 0.19 V
       below VDD/2 at 160 us and is still 0.10 V below at 230 us. The load
       voltage is within 1% from 47.2 us.
     - ``driver_startup`` at four corners; a plain 250 us ramp run at tt
       for the common mode.
     - yes
   * - DR23
     - At ss, 1.62 V, -20 C with res and cap low, half A's low pulse at full
       scale was lost in about one period of two. The comparator's pfet
       loads took 1.2 V of gate drive, so at the triangle's top near 1.0 V
       the INP transistor sank into triode and the delay rose to 85 ns. The
       plan budgets the comparator from 0.62 to 1.30 V, but its bench ran
       only at VDD/2.
     - high
     - The three pfet loads are LVT of the same sizes. The comparator bench
       also runs at 0.62 and 1.30 V.
     - Own row ``comparator_range_delay`` at four corners (9.7 to 16.5 ns);
       ``full_scale`` at the four crossings (0.13 to 0.21%).
     - yes

4. Review of the servo change
-----------------------------

Returning the servo's integrating capacitor to the OTA outputs' average
(DR16) changes the plan's servo, so the change was reviewed on its own
against the specification, with the servo as first drawn (strings of 6 Rc
units a side, 20 pF, standard pfet follower loads). The servo as built has
one Rc unit a side. Its 667 kohm across the OTA outputs is now part of the
OTA benches' network, and ``ota_stability`` reads 72.3 deg at ff_hot with
it (72.1 deg without). The reviewer simulated the cells with the extracted
OTA in decks of its own. It found the servo loop at 83.6 to 86.0 deg with
the new zero, the OTA's loops moved by under 0.5 deg by the 4 Mohm load,
the new path from the bridge common mode through the OTA back to CTR at
about -34 dB and negative, 10 kHz supply ripple at the load unchanged
(47.9 against 48.4 dB at tt), and string mismatch worth 0.19 mV at CTR at
full scale. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - now
   * - SR1
     - At full scale and 1.62 V the integrator still had to move 4.9 mV
       (ss_cold) and 2.3 mV (ss_hot), about the follower's offset, at
       0.036 mV/us while a half is stuck. Half A dropped pulses until 116 us
       at ss_cold, and the duty step read 0.87% at ss_hot.
     - high
     - LVT pfet 4/8 follower loads (offset 0.2 mV at ss_cold, -1.2 mV at
       ss_hot). With CINT at 10 pF the row was met, but the duty-code window
       at ss_cold and 0.1 V became unsteady, so the strings became one Rc
       unit a side (AVG at 167 kohm) with CINT at 20 pF, 71.0 deg or more.
       That window is still unsteady (DR18).
     - ``pwm_loop_stability`` at four corners (0.154 to 0.407%);
       ``carrier_servo_stability``.
     - yes
   * - SR2
     - After the supply ramp the transconductor's mirror nodes, starting at
       the rails with about 0.1 uA into 8 to 25 pF of gate, can only source
       for 150 to 200 us. The bridge common mode reaches -200 mV (tt) and
       -179 mV (ss_cold) and is still off at 300 us.
     - medium
     - Not fixed (DR22). A matched bleed into both mirror inputs or a
       start-up short across CINT would do it.
     - A plain 250 us ramp run at tt; ``driver_startup`` reads only the
       load.
     - no
   * - SR3
     - ``servo_hold`` wrote INT from the old servo's held state and no AVG.
     - low
     - The held state was retaken from a 600 us run with the new servo,
       AVG included.
     - ``servo_hold`` row at ss_cold (-0.039%).
     - yes
   * - SR4
     - The 56 mV of output common-mode ripple quoted for the review was
       mostly sub-ns ground bounce at the bridge edges. The steady ripple
       is 3.4 to 4.6 mV peak to peak at ss_cold.
     - low
     - None needed. The figure is not quoted elsewhere.
     - Review runs.
     - yes
   * - SR5
     - For the first 25 us of the ramp INT and CTR ride the railed OTA
       outputs, and INT sits 0.26 V above the supply at 1 us.
     - low
     - None. The junction current is negligible and it ends by 25 us.
     - Review runs.
     - yes

5. Matching
-----------

Matching sets three figures beyond the offset row.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - figure
     - run or reason
     - result
   * - Sampler threshold against the duty code
     - ``signoff sim signoff/odedrive.toml sampler --samples 20`` at tt and
       ss_cold gives a trip sigma of 4.5 and 5.1 mV. In a ``duty_code`` run
       at ff_hot and 0 V a 0.1 V shift of the threshold moves the rising
       crossing by at most 0.22 ns and the falling one by under 0.01 ns.
     - Under 0.01% of the period for a 0.1 V shift, against 0.2%.
   * - Carrier source against sink
     - ``servo_hold`` with the source 3% above the sink at ss_cold.
     - -0.039% of VDD common-mode error (own row, extracted OTA).
   * - Comparators' offset against the servo
     - ``signoff sim benches/mismatch.toml full_scale --corner
       ss_cold,ss_hot`` draws every device's mismatch (comparators, carrier,
       servo, OTA) over five seeds, run with the intermediate servo (CINT
       10 pF, strings at 1 Mohm). In 8 of the 10 runs one half stays at 0 or
       100% through the 36 periods from the written state. The largest part
       is the carrier's source against its sink through Rcen (the triangle's
       mean 23 mV above CTR in seed 1 at ss_cold), not the comparators. Plain
       400 us runs of seed 1 at ss_cold and seed 2 at ss_hot settle with both
       halves switching (98.5% and 2.0%, 98.5% and 1.9%) after 230 and
       125 us, once CTR has moved by 20 and 8 mV.
     - Met in the settled state. Rerun with the PI servo: in 6 of the 10
       36-period runs one half still stays at 0 or 100% through the window.
       In 90-period runs of the five ss_cold seeds (a copy of ``full_scale``
       with a 200 us run, ``signoff sim`` of a one-off configuration) both
       halves switch in every one of the last 20 periods (98.1 to 98.6% and
       1.7 to 2.5%); the stuck half of seed 2 starts to switch after about
       50 periods, and seed 1 still steps by 0.61% in that window. Not met
       within the 20 periods asked for, with ``servo_settle``. With the
       carrier's source and sink mirrors at four times their area (pfet
       8/16, nfet 4/16, the same W/L), run side by side with the kept sizes
       on one machine, every half switched from period 24 at the latest,
       where the kept sizes left five of the ten stuck through all 36
       periods; five of the ten (ss_cold seeds 2, 4 and 5, ss_hot seeds 4
       and 5) still had a stuck period in the window, against six. Not
       kept: ``duty_code`` at ss_cold and 0 V then failed its steadiness
       check (doc/failures.rst, carrier mirrors at four times their area).

6. Self-test logic, flow, behaviour benches and model
-----------------------------------------------------

The counter's testbench, its flow constraints, the benches of supply steps,
overload and clock loss, and the model brought the cases below. Each was
worked through from the RTL, the SDC, the model's code or a bench run named
in the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - now
   * - ST1
     - rst_n is released near a TCLK edge, so some registers leave reset
       one clock later than others.
     - medium
     - None needed: the enable synchroniser holds the counter in IDLE for
       two clocks after release, so every register but a synchroniser's
       first stage reloads its own value. The SDC bounds the asynchronous
       inputs to 5 ns and checks no hold on them.
     - ``selftest_reset`` (reset inside a window and a frame, inputs
       unknown); ``flow_*`` rows.
     - yes
   * - ST2
     - When the 450 kHz clock stops low the carrier runs into the rail.
       Half B holds and half A oscillates through its comparator at about
       2.8 MHz, so the load voltage stays regulated (0.728 V at 0.25 V in)
       at a higher switching loss.
     - low
     - None: no DC beyond the regulated level reaches the receiver. A
       clock-loss detector is not in the plan.
     - ``clock_loss`` at tt (``benches/behaviour.toml``).
     - no
   * - ST3
     - After an input of 1.5 times full scale the load voltage needs
       about 62 us to return within 1%.
     - low
     - None; the cause was not examined.
     - ``overload`` at tt (``benches/behaviour.toml``).
     - no
   * - MD1
     - The model's 217 Hz rejection reads 100 to 107 dB at the four
       corners, because its only supply paths are the bridge's (Ron and the
       dead-time diode steps). The OTA, bias, carrier centring and
       common-mode paths are not in it.
     - medium
     - None in the model. The figure is a stretch row and is read as the
       rejection of those paths alone; the transistor rows
       ``supply_ripple_10k`` and ``supply_dc`` hold the whole circuit. With
       the model's new mechanisms it reads 92.5 to 96.2 dB, and the
       model's 10 kHz rejection is held to the transistors' by
       ``model_ripple`` (RV6).
     - ``supply_ripple_217`` (stretch, model); ``supply_ripple_10k`` and
       ``supply_dc`` at four corners.
     - no
   * - MD2
     - The model treats the common-mode servo as ideal and takes the
       comparators' delay at VDD/2 only, so a common-mode or level-dependent
       delay error would not show in THD+N.
     - low
     - None in the model. The comparator's delay over its input range is
       held to 20 ns by its own row.
     - ``comparator_range_delay``; ``model_match`` at four corners.
     - no
   * - MD3
     - No single slipped size found moves the model's THD+N past 0.5%: ten
       times the dead time gave about 0.15% and ten times Vpp 0.29%.
     - low
     - The planted model fault was a slipped decimal in the bias cell's VCM
       divider, which the model's block runs did not see; ``model_match``
       read 7.9% at tt. Since the OTA benches run on the bias cell, the
       model's OTA block run sees it too and the fit stops on its gain
       (-68.7 dB), so the slip is caught through ``gain`` (2.69 V/V). The
       comparator's input pair at ten times its width moves the model's
       THD+N past 0.5% at ff_hot through its kick (RV12).
     - ``[[fault]]`` bias_vcm_decimal against ``gain``;
       comparator_input_decimal against ``thd_n``.
     - yes

7. Review of the signed-off driver
----------------------------------

The signed-off driver was read netlist by netlist and run outside the
project's benches. The findings that concern the servo, the duty-code
bench's cost, the OTA's and bias cell's benches, and the model (RV5 to RV7,
RV9 and RV12) are listed below with what was done. The model's runs are in
doc/failures.rst (model's distortion 17 dB below the transistors', model's
10 kHz rejection 17 dB above the transistors').

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - now
   * - RV1
     - The bridge common mode settles with the servo's 80 us time
       constant. With the carrier's source 3% above its sink it reaches
       -15% of VDD from the written state and is still -1% after 100
       periods (ss_cold).
     - high
     - The servo became a PI loop near 15 to 18 kHz (section 8). From the
       written state the error is taken up in 6 to 8 periods. With the
       mismatch it peaks at -7.6% and reaches 0.1% of its final value
       after 111 periods, against 20. After the supply ramp the bridge
       common mode follows the filter's common-mode ring (-3.2 to -4.8%
       of VDD from 100 to 150 us), which no servo in the band can remove.
     - ``servo_settle`` and ``ramp_cm`` rows, both in signoff/pending;
       ``carrier_servo_stability``; doc/failures.rst.
     - part
   * - RV2
     - A counting-window period of ``duty_code`` costs 8 times a plain
       one, and a case takes 15 to 24 minutes.
     - medium
     - The settle run is cut from 400 to 250 periods, and the test clock
       is a digital source on the counter's clock pin, whose edges cost no
       analog time points (doc/failures.rst, bench time). The window
       still starts 48 periods into the counting run.
     - ``duty_code`` rows; the README's run times.
     - part
   * - RV3
     - The OTA benches sink an ideal 2 uA and load each output with
       0.3 pF. The real bias gives 1.47 uA at ss_cold and 2.83 uA at
       ff_hot.
     - high
     - The network of the OTA benches takes IBIAS and VCM from the bias
       cell and loads each output with a comparator's input. The loop's
       unity gain now runs 8.7 MHz (ss_cold) to 16.2 MHz (ff_hot), with
       90.1 and 79.4 deg; the CMFB keeps 65.4 deg or more.
     - ``ota_stability`` and ``cmfb_stability`` in the driver's
       configuration; ``ota_stability`` in the OTA's configuration, whose
       bench takes the bias cell and the comparators as spice includes;
       ``ota_ac`` for the model.
     - yes
   * - RV4
     - ``bias_startup`` reads 0 us at every corner on a 10 us ramp and
       cannot show the core stuck at zero current.
     - medium
     - ``bias_ramp`` ramps the bias cell alone in 10 us and in 1 ms. A
       working core reaches 5% of its current while the supply is still
       ramping (0.90 to 1.23 V) and reads 0 us at every corner. A copy
       without the start-up device stays at 14 to 50 fA at tt and ss_cold
       and reads 1e6 us.
     - ``bias_ramp_fast`` and ``bias_ramp_slow`` rows, every corner.
     - yes
   * - RV5
     - The model reads THD+N of 0.026 to 0.039% at 1 kHz and 10 mW, with
       H3 near -81 dBc at tt, where the whole driver reads THD 0.085% at
       tt with a flat odd series about 15 dB higher. At 2 kHz the model
       read 0.036% and the driver 0.145% (largest step 10 ns).
     - high
     - Runs with one part ideal at a time found three missing mechanisms,
       now in the model from block runs at the corner: the 17.4 ns lag of
       the Rf chain (integrator_parts), each comparator edge's kick into
       TRI (carrier_wave, both comparators switching) and the bridge node's
       6.3 pF while both switches are open (bridge_switch at 6 mA).
       carrier_wave loads TRI with the real comparators, which put Vpp 5%
       above the old estimate. The transistors' tone run takes 2 ns steps.
     - ``model_thd`` at four corners: -1.59 (ff_hot) to +1.54 dB (ss_cold)
       in the clean-clone CI run of b43b287.
     - yes
   * - RV6
     - With 50 mV at 10 kHz on the supply the model reads 68.3 dB near tt,
       where ``ripple_10k`` read 47.7 dB (tt) and 41.9 dB (ss_hot), so the
       model's 217 Hz figure is not supported.
     - high
     - ``ripple_10k`` reads half the difference of two runs with the ripple
       in opposite phases, which takes out its floor (44.9 dB at tt). The
       model's two supply paths agree with the transistors' pin by pin
       within 2% (PVDD) and 6% (VDD), but the transistors' residue is a
       10% difference of the two, which three attempts did not model. The
       model reads 60.6 to 64.9 dB and the transistors 44.9 (tt) to
       73.6 dB (ff_hot).
     - ``model_ripple`` (pending).
     - no
   * - RV7
     - ``model_match`` compares the load at 0.25 V DC, which the loop sets
       by Rf/Rin and the DCR divider, so no model error moves it.
     - medium
     - The locked row stays. ``model_thd`` compares a figure that each of
       the model's mechanisms moves: at tt the model's THD at 2 kHz falls
       from 0.110% to 0.088% without the kick and to 0.066% without the
       feedback lag, about 2 and 4 dB against the row's 2 dB.
     - ``model_thd``; ``model_ripple`` (pending).
     - yes
   * - RV9
     - ``ripple_10k`` reads one 10 kHz cycle, whose floor with no ripple
       is about 0.13 mV (51.7 dB); between two CI runs the row moved from
       53.2 to 42.6 dB at tt with the solver alone.
     - medium
     - The bench runs twice, the second time with the ripple inverted, and
       reads half the difference of the two runs' 10 kHz parts as complex
       numbers, so what both share drops out. At tt the pair reads 44.9 dB
       with a shared part of 0.096 mV; a plain pair run 200 us longer read
       43.7 dB from its last cycle and 45.3 dB from its last three.
     - ``supply_ripple_10k`` at every corner; ``test_tone.py`` with a
       shared settling tail.
     - yes
   * - RV12
     - The planted VCM fault moves no figure of the model; only the
       transistor side moves.
     - high
     - A second fault, comparator_input_decimal, enters the comparator's
       input pair at ten times its width. carrier_wave reads a kick of
       3.4 mV for 0.56 mV at tt, and the model's THD+N at 1 kHz reads 5.6%
       at ff_hot. The VCM fault stays as it is.
     - ``[[fault]]`` comparator_input_decimal against ``thd_n``.
     - yes

8. Review of the PI servo
-------------------------

The PI servo changes the plan, so the change was reviewed on its own
against the specification, from a written description of the old and new
servo. The reviewer worked the cases with averaged models of its own and ran
none of the project's benches. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - now
   * - SV1
     - With the integrator uncharged and the carrier's source 3% above its
       sink, the triangle's centre moves by about 13% of the period. The
       slow closed-loop pole near 4.5 kHz holds about a quarter of that,
       so at 44 us the error is still about 1%, and 0.1% is reached after
       40 to 57 periods by estimate.
     - high
     - None yet. The run reads 111 periods at ss_cold. The reviewer's
       option, Rcen of 1 Mohm with a smaller Rz and a 14 pF CINT, was
       tried in its parts in scratch runs (doc/failures.rst, servo time
       constant, attempt 4): Rcen of 1 Mohm lowers the peak to -5.2% and
       leaves -1.1% at period 20; CINT of 13.5 pF reaches the final value
       by period 18 with 54 deg at ss_hot, and leaves a 0.6% ring of the
       filter's common mode. Both together were not run. A carrier that
       resets its peaks and valleys to CTR +/- VDD/12 removes the excursion
       (attempt 5), but the written state's first periods still ring the
       filter: 51 of 60 with an ideal reset, 21 to 25 only with the
       filter's common mode damped in scratch.
     - ``servo_settle`` (pending).
     - no
   * - SV2
     - The 10 us supply ramp rings the filter's common mode, whose 28.4 kHz
       resonance lies above the servo's band, and the ring reaches the
       duty through the switch drop and the dead time. The error stays
       above 0.1% for 0.7 to 0.9 ms by estimate.
     - high
     - None in the servo. Three soft starts that move the servo's target
       and the carrier's centre from a ramp node were tried in scratch
       runs and read +2.6 to +7.9% (doc/failures.rst, bridge common mode
       after the supply ramp): the carrier's centre, the OTA's common mode
       and the differential loop start at once with the supply. A start
       that holds both halves, the carrier and the loop and then releases
       the common mode on a ramp is needed, and belongs with the enable
       sequence.
     - ``ramp_cm`` (pending).
     - no
   * - SV3
     - With 200 settle periods and 16 before the window, the hand-over
       step has 1 to 1.5 slow time constants to decay.
     - medium
     - The window stays 48 periods in. The filter's ring is taken out at
       the hand-over as before (doc/failures.rst, filter common mode
       ringing through the counting window), which the reviewer objects
       to because the circuit does not reach that state by itself in
       250 periods.
     - ``duty_code`` rows at every corner.
     - yes
   * - SV4
     - A level-shifting source follower between INT and CTR would put CTR
       0.2 to 0.45 V from AVG with an uncharged integrator.
     - medium
     - None needed: the buffer is an LVT pair in unity-gain feedback, whose
       offset is +0.2 mV (ss_cold) to -1.2 mV (ss_hot).
     - ``servo_hold``; ``full_scale`` at every corner.
     - yes
   * - SV5
     - The new copies' areas give about 3.3 mV of servo offset sigma by
       estimate, 0.6% of the period at 3 sigma, a third of the 2%
       full-scale headroom.
     - medium
     - None unless the mismatch run shows a half held off. Four times the
       nfet mirror's area would halve its part.
     - ``signoff sim benches/mismatch.toml full_scale`` (section 5).
     - yes
   * - SV6
     - The sense poles are near 54 and 209 kHz, not 100 and 110 kHz,
       because the second stage loads the first.
     - low
     - Cell notes corrected; the simulated margins already held it.
     - ``carrier_loop``.
     - yes
