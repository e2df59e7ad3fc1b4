Crossings
=========

The sign-off corners pair each process corner with one supply, one temperature and one extreme of the passives. The runs below cross them: ss and ff devices, each at 1.08 and 1.32 V and at 0 and 70 C, with the resistor, capacitor and npn13G2 cards at the other extreme (bcs with ss, wcs with ff). Each block's shortest bench was run once on the schematic with `signoff sim` from a configuration that held these eight corners and the project's benches, outside CI. The tempco bench sweeps 0 to 70 C itself, so its two temperature columns repeat one sweep at the corner's supply.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Supply, temperature
     - bias_start, settling (ms)
     - dead_start, settling (ms)
     - tempco, tc (ppm/C)
     - buffer_loop, phase margin (deg)
   * - ss, bcs
     - 1.08 V, 0 C
     - 0.34
     - 0.55
     - 55.3
     - 75.5
   * - ss, bcs
     - 1.08 V, 70 C
     - 0.31
     - 0.36
     - 55.2
     - 76.2
   * - ss, bcs
     - 1.32 V, 0 C
     - 0.34
     - 0.53
     - 53.7
     - 75.5
   * - ss, bcs
     - 1.32 V, 70 C
     - 0.31
     - 0.38
     - 53.7
     - 76.2
   * - ff, wcs
     - 1.08 V, 0 C
     - 0.42
     - 0.41
     - 77.8
     - 82.0
   * - ff, wcs
     - 1.08 V, 70 C
     - 0.47
     - 0.47
     - 77.9
     - 80.9
   * - ff, wcs
     - 1.32 V, 0 C
     - 0.43
     - 0.40
     - 80.5
     - 82.0
   * - ff, wcs
     - 1.32 V, 70 C
     - 0.47
     - 0.47
     - 80.6
     - 80.8

The power-up bench at the same eight corners settled within 0.37 to 0.52 ms, with VREF between 0.555 and 0.566 V, a peak at most 7 mV above the final level and a supply current of 52 to 58 nA. Every crossing meets the rows of the sign-off corners (bias_startup at most 1 ms, dead_start at most 2 ms, tc_box at most 150 ppm/C, buffer phase margin at least 60 deg, startup at most 2 ms), so no crossing was added as a row of its own.

The follower leaves its budgets of the plan at ff. Its DC gain is 20.9 to 22.7 dB, its offset -3.1 to -5.1 mV and its divider current 4.7 to 7.2% of the tail. VREF takes the offset at half its size, and the tempco runs include it. At ss the offset is 0.08 to 1.17 mV and the divider current 0.26 to 0.34% of the tail.

Mismatch
--------

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Run
     - Samples
     - VREF mean and sigma
     - Sigma over mean
   * - mismatch, in the sign-off
     - 50
     - 0.559 V, 4.58 mV
     - 0.82%
   * - mismatch, outside CI
     - 300
     - 0.559 V, 4.65 mV
     - 0.83%

Both runs are schematic runs at tt with the sign-off's fixed seeds. The bench prints a figure only once the supply current and VREF have stopped moving over the last millisecond of its 6 ms run.
