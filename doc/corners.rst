Corner crossings
================

The limits file's corners pair slow process with low supply and high
passives, and fast process with high supply and low passives. The runs below
take each block's shortest bench, with ``full_scale`` and ``startup``, to the
four crossings that the specification's ranges also allow. They are
schematic runs with the OTA's schematic, made once and not by CI, with the
crossing corners of ``benches/crossings.toml``:

``signoff sim benches/crossings.toml ota_loop ota_cm comparator_delay carrier_wave carrier_loop bias_check sampler full_scale startup --corner CORNER``

After the servo's integrator was returned to the OTA outputs' common mode,
the benches that the servo bears on were run again at the four crossings,
now with the extracted OTA, as in every whole-driver run:

``signoff sim benches/crossings.toml carrier_loop full_scale startup --corner ss_low_cold_rc_low,ff_low_hot_rc_low,ss_high_cold_rc_high,ff_high_hot_rc_high``

The rows marked (servo) in the table below come from that second run.

1. Corners
----------

The crossings are given in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res and cap
   * - ss_low_cold_rc_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_low_hot_rc_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_high_cold_rc_high
     - ss
     - 1.98 V
     - -20 C
     - high
   * - ff_high_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

2. Results
----------

The table gives the figures that the rows and the block budgets read. A
missed row is marked.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_low_cold_rc_low
     - ff_low_hot_rc_low
     - ss_high_cold_rc_high
     - ff_high_hot_rc_high
   * - OTA phase margin, deg (60)
     - 87.4
     - 78.2
     - 103.6
     - 94.1
   * - CMFB phase margin, deg (45)
     - 70.5
     - 65.6
     - 80.7
     - 75.9
   * - OTA tail at 0.69 V input, V
     - 0.240
     - 0.604
     - 0.600
     - 0.964
   * - OTA output CM error at 0.69 V, mV
     - 10.7
     - 3.8
     - 4.2
     - -0.5
   * - comparator delay fall / rise, ns (20)
     - 10.1 / 5.2
     - 8.8 / 7.1
     - 10.1 / 11.2
     - 10.7 / 13.1
   * - carrier Vpp over VDD
     - 0.232
     - 0.206
     - 0.138
     - 0.122
   * - carrier droop, %
     - 6.4
     - 5.9
     - 3.8
     - 3.4
   * - carrier loop margin, deg (60)
     - 82.3
     - 82.9
     - 83.4
     - 83.7
   * - servo loop margin, deg (60) (servo)
     - 77.6
     - 76.7
     - 71.8
     - 70.3
   * - bias settle after the ramp, us (10) (servo)
     - 0
     - 0.15
     - 0
     - 0
   * - sampler trip error, mV (100)
     - 0.2
     - 51.2
     - 46.8
     - 6.5
   * - full-scale output, V (1.426) (servo)
     - 1.4557
     - 1.4538
     - 1.4539
     - 1.4540
   * - full-scale duties A / B, % (servo)
     - 100 / 3.89
     - 97.51 / 1.57
     - 88.54 / 10.58
     - 88.27 / 10.17
   * - duty step, % of period (0.5) (servo)
     - 100, missed
     - 0.11
     - 0.12
     - 0.20
   * - driver start-up, us (200) (servo)
     - 42.7
     - 27.2
     - 54.9
     - 62.7

At ss_low_cold_rc_low half A stays high through the window. Unlike ss_cold
and ss_hot, the cause here is the short pulse itself. A plain 300 us run at
this crossing (with the servo's strings at 1 Mohm and CINT at 10 pF, an
intermediate version) settles with CTR 15 mV above the OTA outputs' common mode and
the halves near 98.0% and 2.3%, but half A's low pulse of about 44 ns is
still lost in about one period of five, so two periods merge and the duty
step reads a whole period. The triangle's larger swing (0.233 VDD) with its
6.4% droop leaves the comparator only about 7.5 mV of overdrive at that
pulse at -20 C (an estimate from the triangle's slope, not a run). The case is listed in signoff/pending. Every other figure
meets its row or budget.
