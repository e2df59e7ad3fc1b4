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
     - brown_out and restart (t_restart_ms); bias_start (restart_na)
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

Review of the first cut
-----------------------

The first cut changed the plan in eight places: the stage order P, P, P, N with a cascode on the NMOS pair input, NG chains of five 50 um segments, a triode gate built from a PMOS diode and two PTAT steps, a sixth port FB on the follower, a longer divider, a tunnelling pull-up, npn13G2 without self-heating, and operating points seeded on every net. The changed plan was reviewed in the same way, from the specification and the plan alone, with single-device runs on the kit's model cards.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Fast, 70 C. Gate tunnelling of the 3000 um2 of NMOS gates on NG takes 0.5 to 1.2 nA from the NG diode, so every NG sink falls 20 to 24% below its PG partner (3% at ss, 8 to 10% at tt). The stages then add a slope that no centring can hold within 150 ppm/C at both ss and ff.
     - high
     - Not fixed in the first cut. A source follower on NG that supplies the gate current, compensated for the 15 to 20 pF of the line, or NG sinks of 60 um2 with the NG diode at a higher density, is planned with the corner work. tc_box and line_regulation at fast are listed as pending.
     - tempco and line at fast
   * - 12
     - Any corner. A short self-cascode on the NMOS pair input leaves the input with a few mV of VDS, so the short device, whose drain is on VDD, sets the current and carries up to 5.7 %/V into VREF.
     - high
     - The input cascode is gated from the pair's own output, a step above its input, which holds the input's drain about 0.13 V above the common source. Line regulation at typical fell from 1.2 to 0.79 %/V.
     - line; mismatch
   * - 13
     - Fast, 70 C, 1.32 V. The tunnelling pull-up lifts the start-up node to 29 to 79 mV against a one-finger pull-down, so each injector passes up to 1.7% of I_U.
     - medium
     - The injector gates are driven from a detector and driver (finding 19), and the injectors are 2 um long. The start-up puts 4 pA into NG at fast, 0.19% of I_U.
     - bias_start (inj_pct) at fast
   * - 14
     - A 100 us dip discharges NG by only about 21 mV, so brown_out shows recovery, and the MIM kick of the rising edge helps it. The restart by the pull-up alone is never exercised.
     - medium
     - A restart bench that forces NG to VSS for 100 us with the supply steady and then releases it, with its own row.
     - restart (restart_steady)
   * - 15
     - Slow, 0 C. MID has an impedance of 0.49 Gohm, and any capacitance from MID to VSS with no partner to TOP leaves MID low by 5.5 mV for every 17 fF, so it settles over 0.4 to 0.65 ms more.
     - medium
     - None in the schematic, whose start-up at slow is 1.2 ms. A MIM from TOP to MID matching the extracted unpartnered capacitance is planned with the layout.
     - power_up (startup) at slow
   * - 16
     - The 0.15 um by 10 um tunnelling gate gives 35 pA at ss, 0 C, 1.08 V and 1.05 nA at ff, 70 C, 1.32 V, a 30:1 spread against the plan's 25:1 window.
     - low
     - The drawn current at ff, 70 C is budgeted at 1.1 nA, under 2% of the supply current. The whole start-up draws 0.88 nA there.
     - bias_start (idd_na) at fast
   * - 17
     - Fast. The divider takes 5 to 6% of the follower tail, so the follower input shifts by 3 to 4.6 mV and VREF drifts by about 20 ppm/C.
     - low
     - Follows from finding 11, which restores the tail at fast.
     - buffer_loop (idiv_pct, offset_mv) at fast
   * - 18
     - A bench that drives FB from a source removes the FB gate from TOP and reads the phase at the wrong frequency.
     - low
     - buffer_loop measures the return ratio in the closed loop by double injection in the wire from TOP to FB.
     - buffer_loop

Cases of a second review
------------------------

A second reading of the plan raised two cases, each checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Slow, 0 C. In brown_out the rising edge of VDD lifts the start-up node through the MIM capacitor, so a dead pull-up passes every row, while on the chip the bias can collapse with VDD steady and no kick. The case held: with NG forced to VSS for 100 us and then released, the reference at slow stays near 0.5 nA for the rest of the 12 ms run, with the start-up node stalled near 0.28 V.
     - high
     - The restart bench and its row at every corner. The start-up node now drives the injector through a detector and a driver (findings 21 to 26), and the reference restarts in 1.82 ms at slow, 0.37 ms at typical and 1.76 ms at fast.
     - restart (restart_steady)
   * - 20
     - Slow, 1.08 V, 0 and 70 C. Line regulation and PSRR are specified on the extracted netlist, but the configuration of kind models judges the schematic, and 40 fF from VDD to MID would cost PSRR its margin.
     - medium
     - The drawn reference and its configuration ennor_layout, with the line and PSRR rows at the same limits, corners and temperatures, and the model compared with the extracted netlist. Not built yet and listed as pending.
     - the ennor_layout configuration, when it is built

Review of the start-up change
-----------------------------

The start-up node alone could not turn the injector on at slow, 0 C, because the tunnelling pull-up falls to 6 pA at 0.3 V while the injector needs about 0.5 V above NG. Two inverting stages were therefore placed between the start-up node and the injector gates: a detector, in which an NMOS stack on the start-up node works against a PMOS copy of I_U from PG, and a driver. The change was reviewed from the specification, the plan and a description of the change, with DC runs of single devices and of the start-up cell. The fixes below are in the cell as committed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Fast, 70 C, 1.32 V, loop running. The driver NMOS has its gate at VDD and tunnels 2.05 nA, the detector stack leaks 0.38 nA and the pull-up takes 0.40 nA, so the start-up draws 2.0 to 2.9 nA against the 0.5 nA budget.
     - high
     - The driver output is pulled down by a 50 um NMOS on NG, so no NMOS gate sits at VDD once the loop runs. The start-up draws 0.88 nA at fast, still above the 0.5 nA budget, of which the pull-up takes 0.40 nA and the detector stack most of the rest.
     - bias_start (idd_na) at fast
   * - 22
     - Fast, 70 C. The unit current settles near 1.4 nA, outside its 2.5 to 12 nA window, and every figure of the change at fast was taken in that state.
     - high
     - Not fixed. The cause is finding 11, and tc_box and line_regulation at fast are listed as pending.
     - tempco and line at fast
   * - 23
     - Fast, 70 C. The 40 um2 pull-down draws 12 to 46 pA of gate current from NG and the detector PMOS puts 3 to 19 pA into PG, 1.1 to 1.3% of I_U against the 1% budget.
     - medium
     - One pull-down of 0.15 um by 60 um, 9 um2. The start-up's net current into NG is 4 pA at fast, -10 pA at slow and -23 pA at typical, under 0.5% of I_U.
     - bias_start (inj_pa, inj_pct)
   * - 24
     - Slow, 0 C. The injector is released as soon as the pull-down sinks the pull-up's 22 pA, so the start-up drive stops near 1% of I_U and the restart takes 1.5 ms for the bias alone.
     - medium
     - No hysteresis was added. The kick capacitor is 2 um by 2 um and the detector stack 6 um2, so the pull-up charges the node quickly, and the whole reference restarts within 2 ms at every corner. In each restart run VREF stays within 1% of its final value from the restart time to the end of the 12 ms run, which an oscillation would break.
     - restart (restart_steady)
   * - 25
     - Fast, 70 C, 1.08 V, loop collapsed with NG 20 mV above VSS. The pull-down's leakage can exceed the whole pull-up, and restart then rests on the detector's leakage.
     - medium
     - Partly: the single l = 60 um pull-down leaks about 0.6 times the reviewed one. The case at 1.08 V and 70 C on ff is not a corner of the sign-off and was not run, and it is listed as pending.
     - none yet
   * - 26
     - Slow, 0 C. With the start-up node at VSS and PG at VDD the injector is off, so a supply ramp of milliseconds, which gives almost no kick, relies on the pull-up.
     - low
     - The kick is kept. The restart bench, where VDD is steady and there is no kick at all, shows the pull-up starting the reference at every corner. A bench with a slow ramp was not run.
     - restart (restart_steady)

Cases of the first cut at the corners
-------------------------------------

The first cut was run at its own corners and at crossings, on the schematic. Each case below is one of those runs, with the change it led to and the run of the present design that covers it. The present figures are schematic runs of `signoff sim` at tt, slow and fast, in that order, and of the crossing runs in the crossings document.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case of the first cut
     - Change
     - Covered by, with the present figure
   * - 27
     - Gate current drawn from NG was 9.2% of I_U at tt, 3.1% at slow and 25.6% at fast.
     - NG devices cut to about 850 um2 in 0.35 um fingers of 44 to 131 um.
     - gate_share (stretch row): 2.7%, 0.9% and 8.7%. Still above the 3% budget at fast, and pending.
   * - 28
     - The triode devices drew 0.80 nA of gate current at fast against a 1.06 nA feed of the triode gate.
     - One 0.15 um by 110 um triode device, with a gate fed by a full I_U through an NMOS diode and one NMOS step.
     - gate_share, line vr: 1.3%, 0.5% and 3.3%.
   * - 29
     - The NG sinks carried 0.91, 0.97 and 0.80 of their PG partners.
     - The same gate cut, and every NG copy at 0.35 um fingers.
     - tempco (tc_box): 5.3, 14.9 and 52 ppm/C.
   * - 30
     - tc_box was 224 ppm/C at ff, 1.08 V, and 184 ppm/C at ff, 1.32 V.
     - The same gate cut, a mirror ratio of 4 and an output stage density ratio of 6.
     - tempco at the crossings: 77.9 ppm/C at ff, 1.08 V, and 80.6 ppm/C at ff, 1.32 V, with the passives at wcs.
   * - 31
     - An ideal buffer on NG alone made tc_box worse at fast, 380 ppm/C.
     - The gate area was cut at its source, and the stages were centred again at every corner.
     - tempco (tc_box) at fast: 52 ppm/C.
   * - 32
     - An ideal buffer on the triode gate alone gave 124 ppm/C and 1.87 %/V at fast.
     - The new triode gate generator, and cascodes of 2u/1u on every PMOS source with a cascode on m2.
     - tempco and line at fast: 52 ppm/C and 0.47 %/V.
   * - 33
     - The bias current peaked at 40 I_U and relaxed with a time constant of 0.86 ms at tt.
     - A mirror ratio of 4, which lowers the loop gain at the operating point, and PG sources at 4u/10u, which halve the PG line.
     - bias_start (bias_startup): 0.35, 0.34 and 0.47 ms; 0.31 to 0.47 ms at the crossings.
   * - 34
     - After a 1 ms supply ramp the reference took 15.4 to 21.5 ms to start.
     - The same bias change.
     - startup_slow_ramp: 0.44, 0.27 and 0 ms after the ramp ends.
   * - 35
     - From the dead state with the supply steady the reference had not started 24 ms after release at slow.
     - The same bias change.
     - dead_start: 0.40, 0.27 and 0.48 ms; 0.36 to 0.55 ms at the crossings.
   * - 36
     - The restart took 8.6 ms at ss, 1.08 V, 70 C.
     - The same bias change.
     - restart at the crossings: 1.24 ms at ss, 1.08 V, 70 C, and at most 0.77 ms elsewhere.
   * - 37
     - VREF rose up to 0.4 V above its final level after a fast ramp, and up to 0.76 V after the restart clamp at ff, 1.32 V, 0 C.
     - None beyond the bias change.
     - power_up (vref_peak, stretch row): 0.558, 0.577 and 0.550 V, against 0.65 V. After the restart clamp VREF still peaks at 0.79 to 0.83 V at the ss crossings and at the supply at ff, where the clamp on NG cuts the output stage tail. No row bounds the restart peak, and it is listed as pending.
   * - 38
     - At fast the injector put 38 pA into NG and took 20 pA from PG, and the gates of xdc and xpd drew 32 pA from NG.
     - None.
     - bias_start (inj_pa, inj_pct): the start-up's net current into NG is -18, -6 and -38 pA, 0.4%, 0.1% and 0.9% of I_U.
   * - 39
     - The cascode gates took 108 pA from PC at fast, about 10% of the xpb branch.
     - Cascodes of 2u/1u in place of 10 um by 2 um.
     - gate_share, line PC: 0.004%, 0.03% and 0.48%.
   * - 40
     - At fast the divider drew 5.8% of the follower tail, and the follower offset was -3.15 mV.
     - None.
     - buffer_loop: 3.9% and -2.2 mV at fast, and 4.7 to 7.2% and -3.1 to -5.1 mV at the ff crossings. Both stay above the plan's budgets of 1.3% and 1 mV, and are listed as pending.
   * - 41
     - The mismatch bench read VREF at 2 ms while the bias still relaxed.
     - The bench runs 6 ms and prints no figure unless the supply current and VREF have stopped moving over the last millisecond.
     - mismatch (mismatch_sigma): 0.82% of the mean over 50 samples.
   * - 42
     - Comments gave headrooms that the simulation at fast did not show.
     - The comments of the bias and the stages were checked against operating points at tt, slow and fast of the present design.
     - Operating points at the three corners: NG diode at 0.147 V at fast (5.0 VT), stage diodes at 0.105 V (3.5 VT), main PMOS sources at 89 to 121 mV, output stage input drain 0.09 to 0.14 V above its source.
   * - 43
     - About 230 of the 285 lines of each DC, AC and noise deck were generated seeds.
     - The seeds moved into generated includes beside benches/seeds.py.
     - The decks tempco, line, psrr, noise and gate_share read benches/seeds.inc, and buffer_loop reads benches/buffer_loop_seeds.inc.

Review of the bias and start-up rework
--------------------------------------

The rework changed the architecture of ennor_bias: a mirror ratio of 4 with a cascode on m2, a triode gate made of an NMOS diode and one NMOS step of density ratio 30 fed by a full I_U, a minimum-width triode device, and NG devices in 0.35 um fingers. It was reviewed from the specification, the plan and a description of the change. The review simulated its own rebuild of ennor_bias and ennor_start from that description, which reproduced the reported gate shares within about 1 percentage point, and calculated the rest by hand. The answers give the project's runs of the committed design.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - 44
     - Fast, 0 to 70 C. The NG gate current is 6.0 to 8.7% of I_U, so every NG sink runs short of its PG source and the four stages move VREF by about 8 n VT times that share, 15 to 24 mV. The fast tc may rest on terms that do not track the gate current, and ff devices with wcs passives could reach about 90 ppm/C.
     - high
     - Open. The crossings with wcs passives give 77.8 to 80.6 ppm/C at ff, within the 150 ppm/C limit but above the plan's 75 ppm/C. The gate share is pending.
     - gate_share (stretch); tempco at the crossings
   * - 45
     - Fast, 70 C. The triode device draws 152 pA from the triode gate, 3.2 to 3.4% of its feed, which lowers the step by about 2.5 mV and I_U by 1 to 2%.
     - low
     - Open. A step of density ratio 15 with a shorter triode device cut the share to 2.2 to 2.5% but raised tc_box to 58 ppm/C at fast and 39 ppm/C at tt, so it was not taken. The share is pending with the NG share.
     - gate_share (stretch), line vr
   * - 46
     - Fast. The divider draws 3.9% of the follower tail against the 1.3% budget, and the offset is -2.2 mV against 1 mV.
     - medium
     - Open, listed as pending. The offset enters VREF at half its size and is included in every tempco run.
     - buffer_loop at fast and at the crossings
   * - 47
     - Fast, 70 C. The start-up draws about 0.85 nA after start, against the 0.5 nA budget, mostly the tunnelling pull-up and the detector stack's leakage.
     - medium
     - Open, listed as pending. bias_start prints 0.12, 0.024 and 0.85 nA at tt, slow and fast, and 0.58 nA at ff, 1.08 V, 70 C.
     - bias_start (idd_na)
   * - 48
     - ff, 1.08 V, 70 C. The bias start-up at that crossing was not run and sits near the 0.5 ms budget.
     - low
     - Run: 0.47 ms at ff, 1.08 V, 70 C, and 0.31 to 0.47 ms at every crossing.
     - bias_start at the crossings
   * - 49
     - Typical. Every PMOS source is 40 um2, under the plan's 60 um2 and 250 um2, so the mismatch may grow to 0.86% by hand.
     - medium
     - Run: 0.82% of the mean over 50 samples and 0.83% over 300, within the 1% limit and above the plan's 0.7%.
     - mismatch (mismatch_sigma)
   * - 50
     - A sweep of the broken loop at nine corners found one crossing of unit return ratio, at 3.9 to 4.9 nA, and no high-current state. Without the start-up the bias starts from leakage at ff, 70 C, and stays dead at ss, 0 C.
     - note
     - The start-up is needed at slow and fires from the dead state at every corner.
     - dead_start; dead_start at the crossings
   * - 51
     - The triode device runs at VDS of 48 to 66 mV against a saturation voltage of 0.19 to 0.24 V, about 0.26 of it at every corner.
     - note
     - None. The ratio is the same at every corner.
     - tempco (tc_box)
   * - 52
     - At ss, 0 C, the main PMOS sources have 89 mV (3.8 VT), just under the 4 VT rule. At ff, 70 C, the cascode of the PG diode has 55 mV and leaves saturation.
     - note
     - None. Every main PMOS source sees the same VDS within a few mV, so the mirror ratio holds, and the cascode of the diode side carries no copy.
     - tempco (headroom figures)
   * - 53
     - The description gave I_U as about 2 nA at fast, which disagrees with its 58 nA supply.
     - note
     - The description was wrong. The operating point at fast gives 4.0 nA in m1, and 4.3, 4.9 and 4.0 nA at tt, slow and fast.
     - gate_share (operating point)

Review of the drawn reference
-----------------------------

The drawn reference was run on a clean clone at its own corners and at further corners, crossings, supply ramps and dips, mostly on the extracted netlist. Each case below gives what that run found and the run of the present design that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - tempco, line, psrr, power_up, buffer_loop, restart, bias_start and gate_share at sf and fs and at the crossings, power-up after 100 us and 10 ms ramps, and supply dips to 0, 0.3 and 0.7 V for 100 us and 2 ms.
     - note
     - None. Every figure was within its row, apart from the cases below. Rerun on the present design, extracted, at tt, slow, fast, ss, 1.08 V, 70 C and ff, 1.08 V, 0 C: a 100 us ramp settles in 0.41 to 0.64 ms, a 10 ms ramp is settled at its end, and dips to 0, 0.3 and 0.7 V for 100 us and 2 ms restart in 0.12 to 0.52 ms.
     - the crossings document; the ramps and dips were run once outside CI
   * - 55
     - dead_start at slow started its transient from a live state (VREF 0.364 V, 640 nA drawn, NG 0.45 V), because the operating point failed over to the transient fallback, which drops `.ic`.
     - high
     - The bench holds the dead state through conductances of its own until 3 ms and counts from the release. The measurement prints no figure unless VREF and NG are within 0.1 V of VSS at the release.
     - dead_start (dead_start); tests of the dead_start measurement
   * - 56
     - Held dead state, released with VDD steady: 2.36 ms at slow, 1.80 ms at ss, 1.32 V, 0 C. The start-up node climbed to 0.11 V in 1.5 ms while NG rested near 0.1 V.
     - high
     - Driver of one PMOS, a 7 um by 7 um hold-up capacitor on the injector gate and a VDD trunk beside the start-up node. The record is in the design failures.
     - dead_start at the corners and at the crossings: 0.41 to 0.61 ms extracted, 0.33 to 1.05 ms on the schematic
   * - 57
     - psrr at sf, 1.08 V, 70 C, wcs: no operating point, with a NaN at the first npn13G2. The extracted netlist runs the kit's self-heating, the schematic ran without it.
     - high
     - Both netlists run the kit's default npn13G2. The start-up driver's leakage-held middle node, which stalled the operating point, is gone.
     - psrr, tempco, line and noise at sf and fs crossings (psrr 56.9 dB at sf, 1.08 V, 70 C, extracted)
   * - 58
     - buffer_loop at ff, 1.32 V, 0 C: divider current 5.98% of the tail and offset -3.64 mV, beyond the figures of the pending plan budgets.
     - medium
     - None in the circuit. The pending row gives the worst crossing, 7.2% and -5.1 mV at ff, 0 C with wcs passives. VREF stays within its rows there.
     - buffer_loop at the crossings; plan_budgets in the pending list
   * - 59
     - restart at ss, 1.08 V, 70 C: 1.54 ms against 2 ms.
     - low
     - None. 1.56 ms extracted and 1.24 ms on the schematic, the largest of the restart runs.
     - restart at the crossings
   * - 60
     - 300 mismatch samples: sigma over mean 0.823%, VREF 0.544 to 0.570 V, supply current 39.8 to 78.2 nA.
     - note
     - None. The 300 samples of `make datasheet` give 0.82% on the extracted netlist, with VREF from 0.544 to 0.574 V and a supply current of 42 to 73 nA. The model gives 0.87% from Pelgrom's law, 4.1 mV of its 4.8 mV from the bias.
     - mismatch (mismatch_sigma); model (sigma_pct)
   * - 61
     - The kit's DRC deck passes an N+ strip whose far end lies 49.5 um from its tie when its near end is within reach (LU.b), and two wide lines 0.20 um apart on Metal1.
     - note
     - The pending row drc_deck_rules stands, and layout/rules.py measures both rules on the drawn reference.
     - make rules

Review of the dead-state start-up change
----------------------------------------

The start-up change (one driver PMOS in place of two, a VDD trunk beside the start-up node, and the kit's self-heating in both netlists) was reviewed from the specification, the plan and a description of the change, by hand estimates alone. The hold-up capacitor on the injector gate was added after the review, in answer to case 63. The answers give the project's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 62
     - ss, 1.08 V, 0 C. A dip that leaves the loop at 1.5 to 4% of I_U keeps the start-up node low through the NG pull-down, so the loop must regenerate alone, by hand in 3 to 8 ms.
     - high
     - Run: dips to 0.5 V lasting 0.3, 1, 2, 3 and 5 ms restart in 0.28, 0.28, 0.28, 0.28 and 0.28 ms at slow, 0.34 ms at ss, 1.08 V, 70 C and 0.37 to 0.38 ms at fast (extracted). The length of the dip does not slow the restart. A state left at a few percent of I_U with the supply steady is the held dead state's, case 63.
     - brown_out; the longer dips were run once outside CI
   * - 63
     - The injection still stops at about 4% of I_U, so the speed-up of the single driver device rests on a few tens of mV on the detector output and the injector gate.
     - high
     - Confirmed on the schematic, where the single device alone left 2.17 ms at slow and 2.30 ms at ss, 1.08 V, 0 C. A 75 fF hold-up capacitor on the injector gate now carries the injection past that point: 0.85 and 1.05 ms on the schematic.
     - dead_start at the corners and at the crossings
   * - 64
     - The restart benches never reach a partly alive state, because shorting NG turns the pull-down off.
     - medium
     - dead_start starts from a held state in which the start-up node is at VSS, and its injection leaves the loop partly alive. Case 62 covers dips.
     - dead_start; brown_out
   * - 65
     - The injector node inj is still held only by leakage once the loop runs, the kind of node that stalled the operating point.
     - medium
     - Run: the operating points of tempco, line, psrr and noise converge at the three corners and the twelve crossings on the extracted netlist. The node was kept, because its injector devices need it.
     - tempco, line, psrr and noise at the crossings
   * - 66
     - The tunnelling pull-up falls to about a third near 0.15 V, so by hand the detector arms 0.8 to 1 ms after the release with 70 fF on the start-up node.
     - medium
     - Run: the start-up node reaches 0.1 V 0.2 ms after the release at ss, 1.08 V, 0 C on the schematic. With 35 fF more on the node the extracted reference still settles 0.61 ms after the release there, 0.54 ms at slow and 0.42 ms at ss, 1.08 V, 70 C.
     - dead_start; the added capacitance was run once outside CI
   * - 67
     - ff, 1.32 V, 70 C. The start-up draws 0.85 nA after start against the plan's 0.5 nA.
     - medium-low
     - None. The figure is unchanged by the change and stays in the pending plan budgets.
     - bias_start (idd_na)
   * - 68
     - The description gave I_U as 2 nA and the pull-down as 2.5 nA at fast, which disagree.
     - low
     - I_U is 4.0 to 4.4 nA at fast (model bench, iq_na 4.42 nA), so the pull-down's 0.6 I_U is about 2.5 nA.
     - model (iq_na)
   * - 69
     - The VDD trunk couples supply steps into the start-up node, about 0.6 of the step by hand.
     - low
     - Run: steps of the supply from 1.08 to 1.32 V and back in 1 us, on the extracted netlist at slow, at ss, 1.08 V, 70 C and at ff, 1.08 V, 0 and 70 C. The injector gate rises at most 47 mV, far below the level that injects, and VREF moves up to 19 mV above and 27 mV below its level for a moment and settles back within 0.1 mV of it.
     - steps run once outside CI
   * - 70
     - Self-heating raises the npn13G2 by about 10 uK at 2.5 nW and changes no figure.
     - note
     - None.
     - tempco

Review of the signed-off reference
----------------------------------

The signed-off reference was run on a clean clone and at further corners, crossings, ramps, dips and held states, on the extracted netlist. Each case below gives what that run found, the change it led to and the run of the present design that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 71
     - Partly alive state: the dead-state hold with NG held through 1 Mohm near 0.1 V instead of VSS, released at 3 ms. The reference settled 3.44 ms after the release at slow and 1.11 ms at tt. NG sat at 0.24 V and PG at 0.86 V at the release, the NG-gated sink pulled the driver output down within 0.2 ms and the NG-gated pull-down held the start-up node at VSS, so the injector stopped while the loop carried a small part of I_U.
     - high
     - The detector reads the loop's current. A PMOS copy of half the PG current works against a copy of m1 at 1.5 times its density, and wins while the triode drop is small, because m2 then carries up to four times the current of m1. The start-up node's pull-down passes only while VR is up. The three attempts before this fix are in the design failures.
     - partial_start (partial_start), NG held at 0, 0.05, 0.1, 0.15 and 0.2 V: at most 0.47, 0.55 and 0.56 ms at tt, slow and fast (extracted)
   * - 72
     - dead_start at sf, 1.32 V, 70 C: the bench's hold left VREF at 0.104 V at the release, so the measurement refused and printed no figure.
     - medium
     - The bench holds VREF at VSS as well. The measurement still refuses a state that is not dead.
     - dead_start at the three corners (0.47, 0.53 and 0.56 ms, extracted) and at the sixteen crossings in the crossings document
   * - 73
     - The model bench at fast: VREF bows by 1.66 mV over 0 to 70 C, and the model places 1.54 mV of the bow in the three PMOS stages. The model's fit is judged at tt only.
     - note
     - The slope and curvature trim, case 77.
     - trim at tt, slow and fast
   * - 79
     - Extracted runs outside the benches: ready rises before VREF settles; ALIVE stays high through short collapses; a conducting comparator load moves VREF; partly alive states entered after a start restart slower.
     - note
     - Documents state these limits.
     - No bench

Review of the modes
-------------------

The Modes section of the plan was reviewed by one reviewer, who read the specification, the plan and the cells of the drawn reference and worked each case by hand from the kit's model cards, its standard-cell Liberty files and the stock flow's platform settings. Nothing was simulated in that review. The plan was changed as each fix says, and the last column gives the project's runs of the present design.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 74
     - Typical, one mismatch sample, a fast mode built from copies sized by W/L alone. The copies set the PG-to-NG ratio together with the originals, and a ratio error enters VREF about eight times (about 0.27 V per unit). The copies' 4 to 6% current sigma gives a step of about 16 mV (2.9%) between the modes, and even perfect copies leave the originals' own 1.3% ratio error, a 0.5% sigma. A 0.2% budget on the step cannot hold while ready stays high through it.
     - high
     - VREF is not held valid in the fast mode. ready falls while fast is 1 and rises SETTLE_CYCLES after fast falls. The step is budgeted at 1%, with its sigma printed from a mismatch run, and the start-up row counts to within 1% of the normal-mode value after FAST falls. The wake input is dropped.
     - ctrl_bench (ctrl_bench_failures, ctrl_bench_checks), which holds ready low while fast is 1. The fast mode is not yet built, so the mode step and its sigma have no run; they stand in the pending list
   * - 75
     - Typical, 1.2 V, 25 C, from the typical standard-cell Liberty. Twenty reset flops leak about 9.5 nA and 40 gates with a clock gate 3 to 5 nA more. The stock flow fills with decap cells, whose gates leak about 50 pA/um2, so 6000 um2 of fill at 20% utilisation draws up to 300 nA on the reference's VDD, and no ngspice run sees it, because the controller runs as RTL.
     - high
     - Zero-leakage filler cells (sg13g2_fill_1 and sg13g2_fill_2), never decaps. The flow's command bench prints the routed controller's leakage and clock current at typical, and a budget of 20 nA holds them.
     - Not yet covered. The flow is not built, so ctrl_leakage and the five locked flow rows stand in the pending list.
   * - 76
     - After power-up the counts end and the clock gate closes. A later load or fall of alive reaches synchroniser flops that get no clock edge, so it is lost. Opening the gate from the raw request instead is asynchronous to clk and can send a runt clock to every flop.
     - high
     - The synchronisers, their edge flops and the output flops run on the free clock, and only the counter sits behind the gate.
     - ctrl_bench: 60000 cycles with quiet stretches of up to 3000 cycles, so that loads and falls of alive arrive long after the counts have ended, 299131 checks and no failure; the planted fault ctrl_alive_keeps_ready fails it
   * - 77
     - Fast corner, box 50 ppm/C, bow 1.66 mV, PMOS stages flat below 40 C. A term that grows twofold every 10 C is an eighth of its 70 C value at 40 C, so it cannot undo the 0 to 40 C rise, and the best curvature code alone leaves about 34 ppm/C.
     - medium
     - The trim gains a slope part, a stepped current ratio in one stage, beside the curvature part. The trim search picks the slope code and then the curvature code.
     - trim at tt, slow and fast: the best pairs (-1, 6), (1, 1) and (-8, 5) give 2.6, 3.1 and 17.8 ppm/C with no step the wrong way, and curvature code 7 lifts VREF at 70 C by 5.70 mV at fast (trimmed_tc, trim_monotonic, curvature_range, trim_level)
   * - 78
     - A bias that collapses with VDD present (the restart case, or a dip that the chip's power-on reset does not see). rst_n stays high, so ready stays 1 and fast 0 while VREF is invalid for up to 2 ms, and the restart runs in the slow mode.
     - medium
     - ennor gains ALIVE from a detector of the loop's current, through an inverter pair. The controller synchronises it and treats its fall as a reset of the sequence, so the restart runs in the fast mode with ready low.
     - ALIVE is built and read by the controller, whose side ctrl_bench and the planted fault ctrl_alive_keeps_ready cover. The restart with the controller in the run is not yet covered, because the fast mode is not built. A first build of it showed that ALIVE does not fall for the two clock cycles that the synchroniser needs while NG is clamped for 100 us, so ready stayed high. It stands in the pending list
