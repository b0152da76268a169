Corner crossings
================

The limits file's corners pair slow process with low supply and high
passives, and fast process with high supply and low passives. The runs below
take each block's shortest bench, with ``full_scale`` and ``startup``, to the
four crossings that the specification's ranges also allow. They are
schematic runs with the OTA's schematic, made once and not by CI, with the
crossing corners of ``benches/crossings.toml``:

``signoff sim benches/crossings.toml ota_loop ota_cm comparator_delay carrier_wave carrier_loop bias_check sampler full_scale startup --corner CORNER``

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
   * - servo loop margin, deg (60)
     - 76.1
     - 74.8
     - 69.3
     - 67.2
   * - bias settle after the ramp, us (10)
     - 1.0
     - 0
     - 1.0
     - 1.0
   * - sampler trip error, mV (100)
     - 0.2
     - 51.2
     - 46.8
     - 6.5
   * - full-scale output, V (1.426)
     - 1.4554
     - 1.4535
     - 1.4539
     - 1.4540
   * - full-scale duties A / B, %
     - 100 / 3.90
     - 98.64 / 2.73
     - 90.41 / 12.43
     - 88.96 / 10.84
   * - duty step, % of period (0.5)
     - 100, missed
     - 0.19
     - 0.12
     - 0.40
   * - driver start-up, us (200)
     - 44.8
     - 48.0
     - 93.3
     - 81.8

At ss_low_cold_rc_low half A stays high at full scale, as it does at ss_cold
and ss_hot, and for the same cause (failure notes, half A stuck high at
full scale). The case is listed in signoff/pending. At ff_high_hot_rc_high
the duty step of 0.40% is the closest to its limit of any met case, because
the triangle is smallest there. Every other figure meets its row or budget.
