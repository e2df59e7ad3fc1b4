Crossings
=========

The sign-off corners pair each process corner with one supply, one temperature and one extreme of the passives. The runs below cross them: ss and ff devices, each at 1.08 and 1.32 V and at 0 and 70 C, with the resistor, capacitor and npn13G2 cards at the other extreme (bcs with ss, wcs with ff). They were run once with `signoff sim` from a configuration that held these eight corners, the four sf and fs corners below and the project's benches, outside CI. Benches that place the top level ran on its extracted netlist, and buffer_loop and bias_start, which place blocks, on the schematic. The tempco bench sweeps 0 to 70 C itself, so its two temperature columns repeat one sweep at the corner's supply.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 10 10 10 10 9 9

   * - Corner
     - Supply, temperature
     - dead_start (ms)
     - restart (ms)
     - power_up, settling (ms)
     - tempco, tc (ppm/C)
     - psrr at 100 Hz (dB)
     - noise (uVrms)
     - buffer_loop, phase margin (deg)
     - bias_start (ms)
   * - ss, bcs
     - 1.08 V, 0 C
     - 0.61
     - 1.34
     - 0.61
     - 55.2
     - 55.5
     - 83.6
     - 75.5
     - 0.35
   * - ss, bcs
     - 1.08 V, 70 C
     - 0.42
     - 1.56
     - 0.43
     - 54.9
     - 55.9
     - 91.1
     - 76.2
     - 0.32
   * - ss, bcs
     - 1.32 V, 0 C
     - 0.60
     - 0.81
     - 0.60
     - 53.7
     - 59.5
     - 83.6
     - 75.5
     - 0.35
   * - ss, bcs
     - 1.32 V, 70 C
     - 0.44
     - 0.75
     - 0.43
     - 53.7
     - 59.8
     - 91.1
     - 76.2
     - 0.32
   * - ff, wcs
     - 1.08 V, 0 C
     - 0.47
     - 0.54
     - 0.46
     - 77.1
     - 58.1
     - 73.3
     - 82.0
     - 0.44
   * - ff, wcs
     - 1.08 V, 70 C
     - 0.54
     - 0.49
     - 0.52
     - 77.1
     - 53.4
     - 81.3
     - 80.9
     - 0.49
   * - ff, wcs
     - 1.32 V, 0 C
     - 0.47
     - 0.46
     - 0.47
     - 79.0
     - 60.1
     - 73.3
     - 82.0
     - 0.44
   * - ff, wcs
     - 1.32 V, 70 C
     - 0.55
     - 0.41
     - 0.52
     - 78.9
     - 53.2
     - 81.2
     - 80.8
     - 0.48

The power-up bench at the same eight corners gave VREF between 0.555 and 0.566 V, a peak at most 7 mV above the final level and a supply current of 52 to 58 nA. Brown-out restarts took 0.08 to 0.39 ms and the start after a 1 ms ramp at most 0.17 ms. Line regulation was 0.27 to 0.41 %/V. Every crossing meets the rows of the sign-off corners, so no crossing was added as a row of its own.

The follower leaves its budgets of the plan at ff. Its DC gain is 20.9 to 22.7 dB, its offset -3.1 to -5.1 mV and its divider current 4.7 to 7.2% of the tail. VREF takes the offset at half its size, and the tempco runs include it. At ss the offset is 0.08 to 1.17 mV and the divider current 0.26 to 0.34% of the tail.

At sf and fs, each at 1.08 V and 70 C with wcs passives and at 1.32 V and 0 C with bcs passives, the extracted reference settled from the dead state in 0.40 to 0.53 ms, and its operating point gave psrr of 55.5 to 61.7 dB, tc of 7.1 to 45.5 ppm/C, line regulation of 0.25 to 0.36 %/V and noise of 77 to 87 uVrms.

Held starts
-----------

dead_start and partial_start were run on the present start-up at all sixteen crossings of ss, ff, sf and fs with 1.08 and 1.32 V and 0 and 70 C, on the extracted netlist, with `signoff sim` from a configuration that held these corners, outside CI. The passives are at bcs with ss and wcs with ff, and for sf and fs at wcs at 1.08 V and bcs at 1.32 V. partial_start holds NG at 0, 0.05, 0.1, 0.15 and 0.2 V in five runs. Every held state was dead at its release, and every run settled.

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 24 24

   * - Process
     - Passives
     - Supply, temperature
     - dead_start (ms)
     - partial_start, fastest to slowest level (ms)
   * - ss
     - bcs
     - 1.08 V, 0 C
     - 0.60
     - 0.60 to 0.62
   * - ss
     - bcs
     - 1.08 V, 70 C
     - 0.44
     - 0.41 to 0.44
   * - ss
     - bcs
     - 1.32 V, 0 C
     - 0.59
     - 0.59 to 0.61
   * - ss
     - bcs
     - 1.32 V, 70 C
     - 0.45
     - 0.43 to 0.45
   * - ff
     - wcs
     - 1.08 V, 0 C
     - 0.47
     - 0.46 to 0.47
   * - ff
     - wcs
     - 1.08 V, 70 C
     - 0.55
     - 0.54 to 0.55
   * - ff
     - wcs
     - 1.32 V, 0 C
     - 0.48
     - 0.47 to 0.48
   * - ff
     - wcs
     - 1.32 V, 70 C
     - 0.56
     - 0.55 to 0.56
   * - sf
     - wcs
     - 1.08 V, 0 C
     - 0.41
     - 0.37 to 0.41
   * - sf
     - wcs
     - 1.08 V, 70 C
     - 0.52
     - 0.50 to 0.52
   * - sf
     - bcs
     - 1.32 V, 0 C
     - 0.41
     - 0.39 to 0.41
   * - sf
     - bcs
     - 1.32 V, 70 C
     - 0.52
     - 0.51 to 0.52
   * - fs
     - wcs
     - 1.08 V, 0 C
     - 0.43
     - 0.39 to 0.43
   * - fs
     - wcs
     - 1.08 V, 70 C
     - 0.53
     - 0.53 to 0.53
   * - fs
     - bcs
     - 1.32 V, 0 C
     - 0.42
     - 0.40 to 0.42
   * - fs
     - bcs
     - 1.32 V, 70 C
     - 0.53
     - 0.53 to 0.53

At the sign-off corners the same benches give 0.47, 0.53 and 0.56 ms for dead_start and at most 0.47, 0.55 and 0.56 ms for partial_start at tt, slow and fast.

Mismatch
--------

The sign-off's mismatch run draws 50 samples at tt on the schematic with fixed seeds, and `make datasheet` draws 300 with the same command. The bench prints a figure only once the supply current and VREF have stopped moving over the last millisecond of its 6 ms run. The results are in the datasheet.
