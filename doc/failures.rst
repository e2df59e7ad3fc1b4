Design failures
===============

Each failure met while the first cut was designed, with its cause and the fix that was taken. The runs are schematic simulations at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every mirror on NG was off by up to a third at ff and 70 C.
     - A short NMOS diode in this kit carries its current at VGS = VDS of about 30 mV there, below 4 VT, so the diode conducted less than its saturated copies.
     - Every NMOS on NG is a chain of five 50 um segments, which holds VGS = VDS above 5 VT.
   * - I_U spread 7:1 over the corners and fell by half from 0 to 70 C.
     - The two diodes that set the triode gate were wired with the gate on the source, so the gate voltage was set by the ratio of two leakages.
     - Diodes wired gate to drain.
   * - With two PMOS diodes on the triode gate, the zero-slope level of VREF lay at 0.60 to 0.64 V, above the typical window.
     - The triode overdrive fell with temperature, so I_U fell by half from 0 to 70 C and steepened VBE.
     - The triode gate is a diode plus two PTAT steps, which sets the overdrive with little temperature and process spread.
   * - The reference fell back to zero current 0.1 ms after the kick and grew again from leakage for 10 ms.
     - The start-up overdrives NG, so the NG sinks of the PMOS-pair PTAT steps on the triode gate pulled their outputs to VSS and turned the triode device off.
     - The PTAT steps of the bias are NMOS pairs, whose outputs cannot collapse that way.
   * - The NMOS stage added almost no PTAT slope.
     - Its wide diode ran at VGS = VDS below 4 VT, where the subthreshold law depends on VDS.
     - A narrow 0.5 um by 60 um diode, with the density ratio set by the input's finger count.
   * - Line regulation was 3.9 %/V at typical.
     - The NMOS pair inputs have their drains on VDD, and drain-induced barrier lowering moved each step by 7 mV/V.
     - A self-cascode on every NMOS pair input. The remaining 1.2 %/V is listed as pending.
   * - After the self-cascodes the zero-slope level of VREF fell to 0.51 V, below the typical window.
     - The cascodes lowered each NMOS step by about 12 mV, and I_U, which no longer fell with temperature, gave a lower extrapolated VBE.
     - The triode gate starts from the VSG of a PMOS diode, so I_U falls about 20% from 0 to 70 C, and the stage order is P, P, P, N with a density ratio of 8 in the NMOS stage.
   * - The follower tail drew 6.3 times the unit current where 3 was intended.
     - A single 15 um by 50 um device does not scale with the 250 um NG chains.
     - The tail is a chain at the NG density, six fingers of 0.5 um per segment.
   * - The follower offset reached 10 to 78 mV.
     - A wide pair left the feedback device, which runs at VDS = VGS, at about 2 VT.
     - A narrow pair of eight series 12 um segments per side.
   * - The follower loop could not be opened in its bench.
     - The inverting input and the output were one net inside the cell.
     - The inverting input is a port (FB), tied to TOP at the top level.
   * - The power-up transient stopped on a timestep error as the npn13G2 passed 0.6 V.
     - The default charge tolerance of 1e-14 C is coarse against the femtocoulombs that move here.
     - chgtol is set to 1e-18 C for every simulation.
   * - The DC, AC and noise analyses found a zero-current or a false operating point at ss and 0 C.
     - Seeds on a dozen nets left the long NMOS chains and the follower's inner nets to Newton's starting guess, and the seed ramp began from a DC solution at full supply.
     - Every net below the top is seeded (benches/seeds.py writes the seeds into the decks), the seed ramp starts from zero with uic, and the iteration limits are raised to 1000.
   * - Decks failed on undefined parameters.
     - A parameter named ln hid ngspice's logarithm, and parameter names with dots are not valid.
     - Seed parameters are numbered (s0, s1, ...).
   * - With VDD steady and NG released from VSS, the reference at slow stayed near 0.5 nA for the whole 12 ms restart run.
     - The tunnelling pull-up gives 22 pA at VSS but only 6 pA at 0.3 V, and the pull-down on the node still sinks about 8 pA with NG at 0.1 V, so the node stalled near 0.28 V while the injector gates needed about 0.5 V above NG.
     - The node drives a detector, an NMOS stack working against a PMOS copy of I_U from PG, and a driver that lifts the injector gates to VDD while the loop is dead.
   * - With the detector in place the start-up drew 2 to 3 nA at fast.
     - The driver NMOS held its gate at VDD once the loop ran, and a thin-oxide gate at full supply tunnels about 2 nA at ff and 70 C.
     - The driver output is pulled down by a 50 um NMOS on NG, so only PMOS gates see the detector output.
   * - The restart took 3.6 ms at slow.
     - The pull-up of about 15 pA had to charge the 5 um by 5 um kick capacitor and 12 um2 of detector gate before the detector tripped.
     - A 2 um by 2 um kick capacitor and a 6 um2 detector stack. The restart takes 1.8 ms at slow.
   * - bias_start stopped on a timestep error within 0.2 ms at every corner.
     - Zero-volt meters in series with PG and PC, lines of about 20 pF driven by nanoamps, left their branch currents unresolved.
     - The bench measures the injected current with a meter on the start-up's NG port and the bias current with a meter at the source of a load diode.
   * - bias_start printed no settling time.
     - At fast the unit current was still falling at the end of the 2 ms run.
     - The run is 15 ms long, and the settling time is printed at every corner.
   * - tc_box reached 184 ppm/C and line regulation 2.28 %/V at fast, and a quarter of I_U left NG as gate current there.
     - At ff and 70 C the thin-oxide gates on NG tunnel about 0.25 pA/um2, and in long narrow devices a term that grows with gate length at the channel edges adds 0.06 to 0.16 pA/um. 3000 um2 on NG drew about 0.5 nA against an I_U of 2 nA, so every NG sink ran short of its PG partner.
     - Every NMOS on NG is cut to the least gate that its matching allows, in 0.35 um fingers of 44 to 131 um. The triode device is 0.15 um wide. tc_box is 52 ppm/C and line regulation 0.47 %/V at fast.
   * - The NG copies drifted apart by several percent between corners once their fingers were narrowed.
     - Fingers under about 0.5 um shift the threshold with width, so copies of different finger width do not track.
     - Every NMOS copy of I_U has 0.35 um fingers, and ratios are set by finger count and length only.
   * - The triode gate current took 0.8 nA of its 1.06 nA feed at fast, which starved the PTAT step that sets the triode gate.
     - The triode device ran in strong inversion with 60 um2 of gate, fed by a fraction of I_U.
     - The triode gate is an NMOS diode plus one NMOS step of density ratio 30, fed by a full I_U, and the triode device is 0.15 um by 110 um. Its gate current is 3.3% of the feed at fast.
   * - The unit current took 2.6 to 5.2 ms to settle within 1% after power-up (bias_start).
     - The injector left the loop at about 40 I_U, and with a mirror ratio of 2 and a triode gate that rises with current, the loop gain at the operating point was about 0.8, so the excess decayed with a time constant of 0.26 ms.
     - Attempt 1: a weaker injector (10 um and 30 um gates) did not shorten the settling and stretched the restart at slow to 2.07 ms. Attempt 2: every PG source at 4u/10u in place of 8u/20u, which halves the PG line, gave 0.95, 0.72 and 1.01 ms at tt, slow and fast. Attempt 3: a 1 pF MIM capacitor on the triode gate gave 0.90, 1.34 and 1.34 ms. Fix: a mirror ratio of 4 with the lighter PG line, which gives 0.35, 0.34 and 0.47 ms.
   * - With the mirror ratio of 4 the tempco vertex moved to -95 C and tc_typical rose to 81 ppm/C.
     - The triode drop doubled to about 47 mV, which changed the temperature law of I_U and so the slope of VBE.
     - The output stage density ratio goes from 4 to 6. A ratio of 8 overshot the vertex to 133 C. tc_box is 5.3, 14.9 and 52 ppm/C at tt, slow and fast.
   * - The gate current on NG is 8.7% of I_U at fast, above the 3% of the plan (gate_share, a stretch row).
     - NG still carries about 850 um2 of gate, of which m1 and m2 are two thirds, and m2 doubled with the mirror ratio of 4.
     - Attempt 1: every NG device in 0.35 um fingers of 44 to 131 um, which brought the share from 25.6% to 4.5% at fast with a mirror ratio of 2. Attempt 2: the mirror ratio of 4, which the bias start-up needs, raised it to 8.7%. Attempt 3: every NG device and the triode gate generator at three times the density, a third of the gate area. The loop then settled at 0.35 nA at tt with VREF near 0.1 V, so no share was measured. By hand, the higher gate voltage that a third of the area needs raises the leakage per um2 about twofold, which leaves the share near 6%, and the mismatch would grow by the square root of 3 to about 1.4%. The row is pending at 8.7%.
   * - On the extracted netlist the restart took 2.09 ms at slow, against 0.78 ms on the schematic.
     - The start-up node and the detector output were neighbours in name order, so their trunks ran side by side with 22 fF between them. The two swing in opposite directions, and the coupling slowed the start-up node that a 22 pA pull-up charges.
     - The start-up node and the injector gate are wired first in every channel, away from the detector output. The restart takes 1.00 ms at slow on the extracted netlist.
   * - Two layout builds at once failed on a missing module file of the kit's PCell library.
     - The library writes its preprocessed modules under fixed names in the temporary folder and deletes them, so parallel builds removed each other's files.
     - Each build of layout/ennor.py uses a temporary folder of its own.
   * - The dead-state start-up at slow began its transient with VREF at 0.36 V, 640 nA drawn and NG at 0.45 V, so its 0.56 ms came from a live state.
     - The deck set the dead state with `.ic`. Its operating point failed over to ngspice's transient fallback, which drops `.ic`.
     - dead_start holds PG and PC at VDD and NG and the start-up node at VSS, each through 1 kohm of its own, until 3 ms and releases them with the supply steady. The measurement prints no figure unless VREF and NG are within 0.1 V of VSS at the release.
   * - Released by ideal switches, dead_start stopped on a timestep error at the release at tt and at four crossings. Held through 1 Mohm, NG sat at 0.17 V during the hold.
     - The npn13G2 with its self-heating node did not follow the step of a switch opening, and 1 Mohm could not hold NG against the injector.
     - Each hold is a conductance of 1 mS that falls to zero over 10 us.
   * - With the npn13G2 at the kit's self-heating, the extracted reference had no operating point at sf, 1.08 V, 70 C with wcs passives, so tempco, line, psrr and noise failed there.
     - The middle node of the start-up driver's two series PMOS was held only by the leakage of two off devices, about 1e-14 S. A 1 pS shunt on every node moved it by 0.43 V. The first Newton step also reports a NaN at the npn13G2 thermal node at every corner, which the following gmin steps recover from.
     - The driver is one 0.15 um by 50 um PMOS. The operating point converges at the three corners and at the twelve crossings, sf and fs among them (psrr 56.9 dB at sf, 1.08 V, 70 C on the extracted netlist). On the extracted netlist VREF stayed within 1 mV and tc_box within 0.2 ppm/C of the runs before at tt, slow and fast (5.4, 14.4 and 50.4 ppm/C).
   * - From the held dead state the reference settled 2.09 ms after the release at slow and 2.22 ms at ss, 1.08 V, 0 C on the schematic, and 2.51 ms at slow on the extracted netlist.
     - The injection that follows the release stopped once NG reached 0.12 to 0.23 V, where the PG copy in the detector already outweighs its NMOS stack. The loop was then left at about 4% of I_U and grew on its own against 7 pF on NG for over 1 ms. On the extracted netlist 16 fF from the injector gate trunk pulled the start-up node 0.1 V below VSS when the gate fell.
     - Attempt 1: a detector stack of a quarter of the gate area gave 1.54 ms on the schematic and 2.95 ms on the extracted netlist, and its shorter devices raised the start-up current after start at fast from 0.85 to 1.36 nA. Attempt 2: a pull-down of a third of the strength gave 0.96 ms but 1.69 nA after start and 2% of I_U drawn from NG. Attempt 3: a three times longer driver sink on NG gave 0.78 ms but doubled the start-up's gate current on NG to 1.9% of I_U. Attempt 4: a pull-down gated at two diode drops of a PG copy gave 1.27 ms but a restart of 4.6 ms at slow. Attempt 5: a series NMOS on the detector output in the pull-down gave 0.53 ms but a bias start-up of 1.5 ms at slow. Fix: a 7 um by 7 um MIM capacitor on the injector gate holds the injection for a few hundred microseconds after the detector lets go, and the start-up node's trunk has VDD beside it. The dead-state start-up takes at most 1.05 ms on the schematic and 0.61 ms on the extracted netlist at the corners and crossings, and the start-up current after start stays at 0.85 nA at fast.
   * - The noise from 0.1 to 10 Hz is 81 uVrms at tt, above the 50 uVrms of its stretch row. The model gives 69 uVrms of it to the bias, 72% of the noise power, mostly from the PG and NG mirror pair xp3 and xp4 of 40 um2 each.
     - The flicker noise of the loop mirror sets the noise of I_U, which reaches every stage.
     - One attempt: xp3 and xp4 at 8 um by 20 um cut the noise to 59.5 uVrms at tt (schematic), but the longer devices no longer matched the 4u/10u sources, so VREF rose to 0.572 V, the supply current to 62 nA and the tempco at tt to 52.8 ppm/C. The binding rows held. The change was not taken, because it needs the PTAT steps re-centred and still misses the stretch row. The row stays pending at 81 uVrms.
   * - From a partly alive state (the dead-state hold with NG held near 0.1 V instead of VSS) the signed-off reference settled 3.44 ms after the release at slow.
     - The detector judged the loop by the level of NG. NG sat at 0.24 V at the release, so the NG-gated driver sink and pull-down stopped the injector while the loop carried a small part of I_U, and the loop grew alone for about 3 ms.
     - Attempt 1: a copy of m2 at half its density over one copy of the triode device, on the detector output against the PMOS copy of PG. With NG held at 0.2 V and PG free it took 3.58 ms at slow (partial_start, schematic), because at a small current the triode drop is negligible and the copy sinks half of what the PG copy carries. Attempt 2: a copy at one and a half times the density of m2 over two copies of the triode device. The extracted reference met the row (1.24, 1.08 and 0.58 ms at tt, slow and fast), but the schematic took 4.21 ms at slow with NG at 0.2 V, where the loop was held with VR at 0.03 V, so that m2, its copy and the PG copy were all off and the detector read alive. The two triode copies also put 33 um2 of gate on VR, and tc_box at tt rose from 5.3 to 14.1 ppm/C and at fast from 50.4 to 65.2 ppm/C (tempco, extracted). Attempt 3: a tenth of m1 on the detector output without triode devices gave 0.51 ms there, but its 56 um2 of gate on NG raised the start-up's current into NG at fast from -31 to -107 pA and VREF at fast by 4.7 mV. Fix: the loop current is judged by the ratio of the currents of m2 and m1, which is up to 4 while the triode drop is small and 1 once the loop runs. A PMOS copy of half the PG current works against a copy of m1 at 1.5 times its density, and their node pulls the detector output down until the triode drop nears its running value. Nothing of the detector is on VR. The start-up node's pull-down is in series with an NMOS gated from VR, so the node rises while VR is low. The bench holds PG and PC at VDD, as dead_start does, because with PG free and NG held at VSS the injector pulled PG to NG and drew 11 uA from the bench's hold. partial_start takes at most 0.47, 0.55 and 0.56 ms at tt, slow and fast (extracted), tc_box is 5.6, 14.3 and 52.6 ppm/C, and restart_steady 0.49, 0.43 and 0.56 ms.
   * - The start-up draws 5.5 nA at fast after start, 2.6 nA at tt and 2.7 nA at slow (bias_start, schematic), against 0.85 nA at fast before the loop-current detector.
     - The detector's comparison node carries the smaller of its two currents, half of I_U (2.4 nA at fast), for as long as the loop runs. The NMOS that it drives leaked 1.9 nA from the detector output at fast as a 0.3 um by 10 um device, because the node rests 17 mV above VSS. The ALIVE output inverter leaks 1.6 nA and the start-up node's pull-up gives 0.4 nA.
     - The NMOS on the detector output is 0.3 um by 30 um, which leaks 1.1 nA. The rest stands in the pending plan budgets, because a smaller PG copy needs a longer copy of m1 on NG, whose gate current the gate-share rows count.
   * - dead_start at sf, 1.32 V, 70 C printed no figure, because VREF sat at 0.104 V at the release.
     - With the bias held, the leakage of the output stage alone lifted VREF above the dead level of 0.1 V.
     - The bench holds VREF as well. The held state is dead at the three corners and at the sixteen crossings, and the reference settles 0.41 to 0.65 ms after the release (extracted).
   * - At ff and 70 C the current ratio of each PMOS stage fell from 1.241 at 0 C to 1.203 at 70 C, most of it above 40 C, and VREF bowed by 1.8 mV against its chord.
     - The NG diode m1 of ennor_bias runs at VDS = VGS, 0.144 V or 4.9 VT at ff and 70 C, where a subthreshold channel loses exp(-VDS/VT), 0.8% of its current, while every NG copy in the stages sits at 0.28 V or more and loses none. NG settles higher, so the sink of stage 1 carries 33 pA more at 70 C than its share of the PG tail at 0 C, 1.842 nA in all, and 29 pA of it arises above 40 C. The diode carries what its sink draws within 6 pA, its own gate current and drain junction. The sinks' 87.5 um segments against the 131.25 um of m1 add a ratio drift of 1.4% that is linear in temperature.
     - Left at its source in ennor_bias. With the drain of m1 held at 0.3 V by an ideal mirror in a copy of the cells, the bow at fast fell to 0.67 mV, so a cascoded NG diode would remove most of it. The curvature code of the trim corrects it on each die.
   * - The first slope units of the trim made the slope more negative as the code rose.
     - Each unit was a single 0.15 um PMOS copy of the 4 um feed. A narrow PMOS at PG carried 2.2 times its share at ff and 0 C and 1.9 times at 70 C, so the units were too large and fell 27% over the sweep, and the step gained a CTAT term larger than its PTAT one.
     - Each slope bit draws a copy of about half the feed and splits it over 16 identical cascode fingers, of which 1, 2 or 4 pass into OUT.
   * - Curvature units switched at their source raised the output of each PMOS stage by 1.5 to 4 pA at ff and 70 C with every bit off.
     - A PMOS unit with its source on the code line keeps its gate at VDD over its drain on OUT, and that overlap tunnels 0.4 to 0.6 pA for each 0.15 um finger.
     - The units sit at VDD and a minimum NMOS passes each into OUT, so no gate at VDD faces OUT while a bit is off. The off pass leaks under 0.03 pA.
   * - The trim search stopped on a timestep error in the npn13G2 at the end of the supply ramp, at some codes at tt and slow.
     - Each code had its own seed ramp with its code lines on, and the self-heating node of the npn13G2 failed at the corner of the supply ramp at some of them, whatever the time step.
     - One ramp at code 0 seeds every code, and a ramp that stops is run again with another time step.
   * - On the extracted netlist the operating point after the seed ramp failed at tt on a NaN in the npn13G2, in tempco and in the whole-reference run of the model bench.
     - The inner nodes of the trim banks float behind off devices while the codes are 0, so their level at the end of the ramp is not their DC level, and as seeds they sent the solver astray.
     - The seed generator and the model bench leave them out.
   * - At ff on the extracted netlist the first point of a trim sweep, at 0 C, failed its operating point.
     - The seeds came from the ramp at 70 C.
     - Each sweep starts at the end nearer the corner's temperature.
   * - At ff the best pair of the trim search is at the end of the slope code, slope -8 with curvature 7.
     - The off-state leakage of the curvature units grows about 1.5 times every 10 C at ff, not twice as the plan assumed, so every curvature code also adds about 20 ppm/C of slope, which the slope code has to take back.
     - None, because trimmed_tc holds at fast. The trim search figures are in the README.
   * - The nine inverter pairs of the mode inputs and ALIVE draw about 14 nA at ff and 70 C in the normal mode, against the plan's 1 nA for the mode circuitry.
     - Each first inverter holds two 0.15 um by 1 um NMOS off at full supply, which leak 1.6 nA there.
     - None in this reference. Eight minimum NMOS in series with minimum on-state devices drew 38 pA for each input in a first build of the fast mode, which is not taken. The budget stands in the pending list.
