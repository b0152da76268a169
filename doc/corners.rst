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

The rows marked (servo) in the table below come from that second run. After
the comparator's load pfets were made LVT, the comparator and the
whole-driver benches were run a third time, also with the extracted OTA:

``signoff sim benches/crossings.toml comparator_delay full_scale startup --corner ss_low_cold_rc_low,ff_low_hot_rc_low,ss_high_cold_rc_high,ff_high_hot_rc_high``

The rows marked (comparator) come from that third run.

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
   * - comparator delay fall / rise at VDD/2, ns (20) (comparator)
     - 6.5 / 5.3
     - 3.8 / 7.1
     - 4.7 / 7.5
     - 1.3 / 11.4
   * - comparator worst delay, 0.62 to 1.30 V input, ns (20) (comparator)
     - 19.1
     - 11.2
     - 14.8
     - 11.9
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
   * - full-scale output, V (1.426) (comparator)
     - 1.4537
     - 1.4538
     - 1.4539
     - 1.4540
   * - full-scale duties A / B, % (comparator)
     - 97.62 / 1.51
     - 97.09 / 1.14
     - 88.44 / 10.49
     - 88.01 / 9.91
   * - duty step, % of period (0.5) (comparator)
     - 0.15
     - 0.13
     - 0.13
     - 0.21
   * - driver start-up, us (200) (comparator)
     - 42.7
     - 26.7
     - 54.9
     - 62.9

Before the comparator's change, half A stayed high through the window at
ss_low_cold_rc_low, and in a 200 us run its low pulse was lost in about one
period of two. The triangle's top lies near 1.0 V there, and the
comparator's pfet loads needed about 1.2 V of gate drive at ss and -20 C, so
the input pair's INP side sank into triode and the comparator's delay grew
from 8 ns at VDD/2 to 85 ns at 1.01 V (plain runs of the comparator bench
with its level moved). LVT loads keep the delay at 4.7 ns
there. The comparator bench now also runs at the ends of its input range,
0.62 and 1.30 V, and an own row of the driver's configuration
(``comparator_range_delay``) holds its worst delay to 20 ns at every corner.
Every figure in the table meets its row or budget.
