odedrive
========

Closed-loop class-D earpiece driver with duty-code self-test, SKY130

1. Description
--------------

odedrive drives a 32 ohm earpiece receiver through an off-chip LC filter from
a single 1.62 to 1.98 V supply. It delivers 20 mW at an efficiency of 85% or
more and reads the PWM duty of each bridge half back as a serial code for
production test.

The loop is an attenuated-feedback integrating PWM loop with BD modulation.
A fully differential two-stage OTA integrates the input against the bridge
outputs, which return through resistors three times the input resistors, so
the gain is 3.0 V/V. Two comparators slice the integrator outputs against one
triangle carrier, reversed by the 450 kHz clock. Break-before-make drivers
switch the H-bridge. The carrier's amplitude tracks the supply (Vpp = VDD/6),
which holds the loop's unity-gain frequency at 6/(2 pi Rf Cint) over supply
and process. A PI servo near 17 kHz centres the carrier so that the bridge
common mode sits at VDD/2. Its integrating capacitor returns to the OTA
outputs' average, so the carrier's centre starts at the OTA's output common
mode.

The self-test samples each bridge node through a threshold inverter and
counts, over a window of exactly 16 switching periods, the counter clocks on
which the node is high. The counter clock runs at 2049/16 times the switching
frequency, so the sampling phase walks across the period.

2. Block diagram
----------------

The blocks and their nets are shown below. Every analog block is an xschem
leaf cell; the top level is SPICE.

.. code-block:: text

    INP ──Rin──┬── VGP ─┐        ┌─ VOP ──► comparator A ─► driver A ─► bridge A ─► OUTP ─ L ─┬─┐
    OUTN ──Rf──┘        │  ota   │                                                           │ 32 ohm
    INN ──Rin──┬── VGN ─┘        └─ VON ──► comparator B ─► driver B ─► bridge B ─► OUTN ─ L ─┴─┘
    OUTP ──Rf──┘      Cint from VGP to VON and from VGN to VOP
    CLK 450 kHz ─► carrier: TRI on the (-) inputs of both comparators, Vpp = VDD/6
    OUTP, OUTN, VOP, VON ─► cm_servo ─► CTR, the return of the carrier's centring resistor
    bias (beta multiplier) ─► ota, comparators, carrier, cm_servo; VCM = VDD/2
    decap ─► VDD and PVDD
    OUTP, OUTN ─► sampler ─► SAMP_A, SAMP_B ─► duty_counter (TCLK) ─► SDO, SDO_VALID

3. Pins
-------

The analog macro (``odedrive`` in ``spice/odedrive.spice``) has the pins
below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - pin
     - type
     - function
   * - INP, INN
     - input
     - differential audio input, 0.6 V common mode, 200 kohm to each
       virtual ground; 0.5 V differential is full scale
   * - CLK
     - input
     - 450 kHz switching clock, 0 to VDD
   * - OUTP, OUTN
     - output
     - bridge outputs to the LC filter
   * - SAMP_A, SAMP_B
     - output
     - sampled bridge nodes, inverted, to the duty counter
   * - VDD, VSS
     - supply
     - analog supply and ground
   * - PVDD, PVSS
     - supply
     - bridge and gate-driver supply and ground

The duty counter (``rtl/duty_counter.sv``) has the pins below. It runs in
the SoC's logic domain.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - pin
     - type
     - function
   * - clk
     - input
     - counter clock TCLK, 16/2049 of the switching period (57.628125 MHz)
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test_en
     - input
     - starts one count and frame when high; synchronised
   * - samp_a, samp_b
     - input
     - from SAMP_A and SAMP_B; synchronised
   * - sdo
     - output
     - serial frame, count A then count B, MSB first
   * - sdo_valid
     - output
     - high for the 24 clocks of the frame

4. Operating conditions
-----------------------

The characteristics of section 5 hold over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - parameter
     - range
     - corners run
   * - supply VDD = PVDD
     - 1.62 to 1.98 V
     - 1.62, 1.8, 1.98 V
   * - junction temperature
     - -20 to 85 C
     - -20, 27, 85 C
   * - process
     - ss, tt, ff with res and cap corners
     - see below
   * - input common mode
     - 0.6 V
     -
   * - switching clock
     - 450 kHz
     -
   * - filter, each side
     - 180 uH with 0.5 ohm DCR, 175 nF
     -
   * - load
     - 32 ohm receiver
     -

The four corners of the limits are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, res and cap high), ss_hot (ss, 1.62 V, 85 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low). The four crossings of
doc/corners.rst add ss and ff at the other supply end with res and cap on
the other side.

5. Electrical characteristics
-----------------------------

Every row of the driver's limits and its own rows are given below. In every
whole-driver bench the OTA is its extracted layout and the other blocks are
schematics; signoff marks such a figure by the netlist of the cells it
judges. Rows read from the model are marked model. The table is generated by
``make characteristics`` from the values of the sign-off run that it names.
``signoff run signoff/ota.toml`` judges the drawn OTA's DRC and LVS and its
loop row, whose bench takes the schematic bias cell and comparators as
spice includes beside the extracted OTA (79.4 deg or more in the clean-clone
CI run of e9b691c, SIGNOFF PASS).

.. include:: characteristics.rst

``supply_ripple_10k`` reads one 10 kHz cycle of the load in two runs with the
ripple in opposite phases, and takes half their difference. What both runs
share, 0.04 to 0.10 mV at 10 kHz of the load's settling from the written
state, drops out; a single run read between 42.6 and 53.2 dB at tt in
earlier CI runs for that reason (doc/failures.rst, whole-loop benches on the
default solver). At ff_hot the ripple's own part (0.010 mV) lies ten times
under the shared part, so its 73.6 dB rests wholly on the difference and
on the two runs' solver steps.

In the netlist column, schematic means that the blocks other than the OTA
were simulated from their schematics, with the OTA extracted wherever the
bench holds it; configured means the netlist that the configuration names
for the bench (the RTL and the routed counter for the self-test and flow
rows). The OTA's loop rows now read schematic because their bench holds the
schematic bias cell and comparators beside the extracted OTA.

Every row of the specification was met in that run. Three own rows were
not, and stand in signoff/pending: ``servo_settle`` (40 periods, the whole
of its run, against 20), ``ramp_cm`` (-4.4% of VDD against 1%) and
``model_ripple`` (+16.7 dB at tt against 3 dB). Each duty-code case settles
the loop for 250 periods without the co-simulated counter and then counts in
a run that starts the window 48 periods in, with a digital test clock; the
highest high-time spread over the window was 0.84 ns (tt, 0.1 V) against
the bench's 1 ns steadiness check.

The THD+N, 217 Hz rejection and agreement rows come from the Python model of
the loop (``odedrive/model/``), fitted at each corner from block runs made
inside the one ``model`` bench: the integrator's parts and the lag of the Rf
chain, the OTA's gain and pole, the carrier's amplitude and ramp bend under
both comparators and the kick that each comparator edge gives it, the
comparators' delays, and the bridge's on-resistance, dead time and node
capacitance, with the noise bench's output noise. Between switching events
the model steps the integrator, the feedback lag, the OTA's pole, the
carrier, both filter sides and any open bridge node exactly with the matrix
exponential, and it solves each comparator crossing and each diode clamp as
a root. THD+N is taken from 20 Hz to 20 kHz over a Hann-windowed 20 ms record
after a 2 ms settle. Its N holds, besides the harmonics, the modulator's idle
tones and intermodulation products that fold into the band, what is left of
the settle, and a seeded white sequence sized from the .noise figure as an
estimate of the circuit's noise (the comparators' and carrier's noise are not
in it). The same bench runs the whole driver at 0.25 V for the agreement row.

The ``model_check`` bench holds the model to the transistors on the two
figures that the model exists for, from its own block runs and fit. At 2 kHz
and 10 mW, one cycle after 100 us, the model's THD over the whole driver's
(harmonics to 20 kHz, largest step 2 ns) is the ``model_thd`` row. The
model's rejection of 10 kHz supply ripple less that of ``ripple_10k``'s pair
of runs is the ``model_ripple`` row. The model's supply paths are the
carrier's amplitude, which follows VDD, and the bridge's rail. The two
nearly cancel, and the transistors' residue (schematic blocks with the
extracted OTA, 44.9 dB at tt and 73.6 dB at ff_hot in the clean-clone CI
run of 6a4f882) comes from a difference of the two paths' sizes that the
model does not have, so the model reads 60.6 to 64.9 dB in the same run and
``model_ripple`` stands in signoff/pending. Its 217 Hz rejection is that of the modelled
paths alone.

6. Typical curves
-----------------

The curves below are made by ``make curves`` (``odedrive/curves.py``) and
``make thd-long``. Each caption names its source.

.. figure:: efficiency.png

   Efficiency against load power at tt, DC input of 0.05 to 0.35 V, from
   ``signoff sim signoff/odedrive.toml efficiency --corner tt --at
   vin=0.05,0.1,0.15,0.2,0.275,0.35`` (schematic blocks, extracted OTA).
   The efficiency row reads the 20 mW point.

.. figure:: startup.png

   Start-up at tt and 0.25 V input: the supply source ramps from 0 V in
   10 us, from ``signoff sim signoff/odedrive.toml startup --corner tt``
   (schematic blocks, extracted OTA).

.. figure:: thd_long.png

   THD+N from the model against frequency at five output levels (1 mW to
   full scale), from one fit of the block runs at tt (``make thd-long``;
   table and fit in doc/thd_long.rst).

.. figure:: spectrum.png

   The model's load spectrum for a 1 kHz tone at 10 mW, from the block runs
   of the model bench at tt (``make curves``).

.. figure:: duty_codes.png

   Duty-code error of each half at the four corners and both inputs, from
   the values of the clean-clone CI run of commit 8834d2e (``make curves``
   draws it from a sign-off run's values).

7. Self-test
------------

Each sampler is a threshold inverter on its bridge node that trips within
0.1 V of VDD/2 at every corner. The counter synchronises both samples and
test_en through two flip-flops. While test_en is high it counts, over a
window of exactly 2049 TCLK cycles (16 switching periods), the cycles on
which each sample is low, that is, on which the bridge node is high. Because
TCLK is 2049/16 times the switching frequency, the sampling phase steps by
1/2049 of the period from one period to the next, and the code is the
node's duty in units of 1/2049 (0.049% of the period).

The frame is sent once for each assertion of test_en. Its format is given
below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - bits
     - clock
     - content
   * - 23 to 12
     - 1 to 12
     - code A, the high time of OUTP, MSB first
   * - 11 to 0
     - 13 to 24
     - code B, the high time of OUTN, MSB first

The timing is given below in TCLK cycles (17.352 ns each). Outputs change
just after a rising TCLK edge.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - interval
     - cycles
     - time
   * - test_en high to the start of the window (synchroniser and clear)
     - 3
     - 52 ns
   * - counting window
     - 2049
     - 35.56 us
   * - frame, sdo_valid high
     - 24
     - 0.42 us
   * - test_en low to sdo and sdo_valid low
     - 3 or less
     - 52 ns

Dropping test_en inside a window or a frame abandons it, and raising test_en
again starts a new window. rst_n clears both outputs at once.

.. code-block:: text

    TCLK       _|~|_|~|_|~|_|~|_  ...  _|~|_|~|_|~|_|~|_  ...  _|~|_|~|_|~|_
    test_en    __|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
    state      IDLE     |  COUNT, 2049 cycles   |  SHIFT, 24 cycles  | DONE
    sdo_valid  _____________________________________|~~~~~~~~~~~~~~~~~~~|___
    sdo        _____________________________________X A11 X A10 ... X B0 X___

The counter was taken through the stock OpenROAD flow on sky130hd
(``make flow``): 418 logic cells and 176 tap cells, 4,556 um2 of cells in a
118.7 x 118.7 um die. Its routed layout is timed one Liberty corner at a
time with the flow's parasitics and a 5% derate; the asynchronous inputs
land on synchronisers and are bounded to 5 ns.

``selftest`` runs the counter's RTL in Icarus Verilog 13. A self-checking
testbench compares every clock of sdo and sdo_valid with a reference model
written from the behaviour above, over random and edge-case duty streams
(0% and 100%, one-clock glitches, edges on the clock edge, test_en dropped
inside a window and inside a frame, reset inside a frame). A reset test
checks that no output is unknown on any clock after reset. The counter also
runs co-simulated through d_cosim and Verilator in the ``duty_code`` bench,
where its codes are compared with the bridge nodes' duty at VDD/2 crossings.

8. Application
--------------

The filter is one 180 uH inductor and one 175 nF capacitor to ground on each
side. Its differential corner is near 40 kHz. Its common mode has no load
and rings at 28 kHz with a Q near 35, which the differential loop does not
see, because BD modulation leaves the common-mode duty outside it. The ring
does reach the bridge common mode, through the switches' drop and the dead
time and through the servo, which senses the bridge nodes. After a 10 us
supply ramp the load common mode rings by about 2.2 V, and from 100 to
150 us after the ramp the bridge common mode still lies 2.3% (ff_hot) to
4.7% (ss_hot) of VDD from VDD/2 (``startup`` in the clean-clone CI run of
e9b691c, schematic blocks with the extracted OTA). A common-mode
soft start at power-up is not built; three tried in scratch runs did not
help, because the carrier's centre, the OTA's common mode and the loop all
start with the supply (design failures, bridge common mode after the supply
ramp).

The macro carries 200 pF from PVDD to PVSS with a damped branch, and 50 pF
from VDD to VSS. The benches model the package as 1 nH and 50 mohm in each
pin, and the board as 1 uF with 20 mohm ESR behind 0.1 ohm of source. VDD and
PVDD are one supply on the board; PVDD carries the bridge current.

The input is driven differentially at a 0.6 V common mode. Each input sees
200 kohm to a virtual ground at 0.65 to 0.7 V, so a source impedance of
100 ohm, as in the benches, changes the gain by 0.05%.

9. Behaviour at clock loss, overload and supply steps
------------------------------------------------------

The three cases below were run at tt (1.8 V, 27 C) with schematic blocks
and the extracted OTA, by the benches of ``benches/behaviour.toml``. The
supply-step row is from a run of commit a7cdf16. The overload and clock-loss
rows are from the runs made when the benches were added, before the PI
common-mode servo; they were not repeated on the current design.

``signoff sim benches/behaviour.toml supply_step overload clock_loss --corner tt``

(``make behaviour``). The load voltage is averaged over one switching period
before it is compared, and a departure counts as settled once it stays
within 1% of the level before the event.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - case
     - figure
     - tt
   * - supply step, 1.8 to 1.98 V in 1 us and back, 0.25 V input
     - largest departure of the load voltage, up / down
     - 4.1 / 5.5 mV, never outside 1%
   * - overload, input 0.25 to 0.75 V (1.5 times full scale) for 60 us
     - load voltage while overloaded
     - 1.689 V
   * -
     - recovery to within 1% after the input returns
     - 61.9 us
   * - clock loss, the clock stops low after 18 periods, 0.25 V input
     - load voltage before / 140 us after the stop
     - 0.726 / 0.728 V
   * -
     - largest load voltage after the stop
     - 0.729 V
   * -
     - bridge edges in the last 20 us, OUTP / OUTN
     - 111 / 0

A supply step keeps the load voltage within 1% of its level, because the
carrier's amplitude tracks the supply. Under overload the output clips at
1.69 V, and the loop needs about 62 us to return once the input is back in
range; the cause of that time was not examined. When the clock stops low the carrier runs into the rail
(TRI at 1.74 V). Half B then holds its state and half A oscillates through
its comparator's delay at about 2.8 MHz, so the loop still regulates the load
voltage, at a higher switching loss. No DC beyond the regulated level
reaches the receiver. The supply-step run took 95 s and the clock-loss run
813 s.

10. OTA layout
--------------

The OTA is drawn by ``layout/ota.tcl`` in Magic with the kit's device
generators and is about 477 x 101 um (48,000 um2). The input pair is
common-centroid (ABBA) with a dummy at each end. The folding sinks, top
sources and CMFB pair are interleaved ABBA, the tail is split either side of
the CMFB tail device, and the Miller capacitors and nulling resistors are
mirrored. ``signoff run signoff/ota.toml`` checks DRC (KLayout's deck and
Magic's full rules) and LVS, and runs ``ota_loop`` on the extracted netlist
at the four corners. ``make layout-png`` draws the picture below.

.. image:: ota_layout.png
   :width: 100%
