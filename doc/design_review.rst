Design review
=============

The plan was reviewed before the first circuit by reading it against the specification and the kit's model cards. Each finding below gives the failing case, its severity, the fix taken into the plan or the design, and the bench or run that covers it. Figures in the failing cases are the review's hand estimates; the covering runs give the simulated figures.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical, 27 C, slope cancelled. The npn13G2 card gives a VBE of 0.52 V at 5 nA falling 1.8 to 1.9 mV/K, so the zero-slope level lies near 0.53 to 0.55 V, not 0.60 to 0.64 V. A reference forced higher carries 80 to 160 ppm/C of PTAT slope.
     - high
     - Design centre taken from the card. The output windows are 0.52 to 0.60 V at typical and 0.50 to 0.62 V at every corner. The bias current is made to rise slightly with temperature, which keeps the zero-slope level near 0.53 V.
     - power_up (vref_typical, vref_corners); tempco (tc_box, vref_flat_v)
   * - 2
     - Typical, 50 mismatch samples. Every tail, feed and sink of a stage enters twice and a PG-to-NG ratio error enters all four stages with one sign, so 15 um2 mirrors give a sigma near 1.9% of VREF.
     - high
     - Stage tails, feeds and sinks of 60 um2 or more, the two NG-setting devices of the bias at 250 um2 or more, pair input devices of 15 um2, four repeated npn13G2 instances.
     - mismatch (mismatch_sigma)
   * - 3
     - Any corner, start of the ramp. An injector that pulls only PG leaves PC at VDD, so the loop cascodes pass leakage and the bias grows for tens of ms.
     - high
     - The injector pulls PG and PC, and both are released from NG.
     - bias_start (bias_startup); power_up (startup)
   * - 4
     - tempco, line, psrr, noise and mismatch at slow, 0 C. These analyses solve their own operating point, where the kick capacitor is open and the zero-current state can be the solution, so a dead circuit can pass.
     - high
     - Operating points seeded with .nodeset values from a settled ramp at the same corner, abstol of 1e-15 A, and every figure gated on supply current and VREF lying in their working windows, for the ramp and for every point of the analysis.
     - the planted start-up fault, which must fail startup and tc_box
   * - 5
     - Slow, 1.08 V, 0 C. The last stage alone charges the 2 pF load, so with I_P of 1.25 nA the slew takes 0.9 ms and the start-up exceeds 2 ms.
     - medium
     - The last stage runs at 4 I_P; the bias start budget is 0.5 ms.
     - power_up (startup) at slow
   * - 6
     - Brown-out with VDD present, slow, 0 C. A plain leakage pull-up gives 0.5 pA or less and needs 0.1 to 1 s to restart, and sizing it up breaks the 0.5 nA draw at fast and 70 C.
     - medium
     - A restart current of at least 20 pA at slow and 0 C from a source with a narrower spread than subthreshold leakage, and a brown-out bench.
     - brown_out (t_restart_ms); bias_start (ipu_pa)
   * - 7
     - Slow, 1.08 V, 70 C. VBE is lowest there, so the follower tail loses 25 to 60 mV while 4 VT grows, and it can enter triode.
     - medium
     - Headroom checked over the whole 0 to 70 C sweep at every corner with 4 VT at the actual temperature.
     - tempco (hr_* figures); buffer_loop
   * - 8
     - Fast, 70 C. A divider load of 2% of the follower tail shifts the follower input by 1.5 mV, and the shift changes with temperature.
     - medium
     - Divider current at most 1.3% of the tail at fast and 70 C and at least 20 pA at slow and 0 C.
     - buffer_loop (idiv_pct, offset_mv) at every corner
   * - 9
     - NMOS stage tails without a cascode at 100 mV. A subthreshold sink loses I exp(-VDS/VT), so two such stages drift about 3.4 mV over 0 to 70 C.
     - medium
     - Every uncascoded stage tail and sink keeps at least 150 mV. The stage order is P, P, N, N.
     - tempco (hr_s3_tail, hr_s4_tail, hr_s1_sink, hr_s2_sink); tc_box
   * - 10
     - CI time. 10 ms transients at nA currents take tens of seconds, and 50 mismatch samples of that length take minutes.
     - medium
     - The mismatch bench uses a 2 ms ramp and settle.
     - the CI log's run times
