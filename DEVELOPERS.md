# Developing ENNOR

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file; `ennor.spice` is the top level |
| `benches/` | plain ngspice decks, one a bench, `measure.py`, which turns their data into figures, `model.py`, the command bench of the model, and the controller's testbenches, command bench and co-simulation include |
| `rtl/` | the controller `ennor_ctrl` and its clock gate |
| `model/` | the Python model of VREF, its mismatch and its noise |
| `layout/` | `ennor.py`, which draws the reference, `picture.py`, which renders it, and `rules.py`, the project's own measurement of two of the kit's layout rules |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `tests/` | tests of the project's own measurements, of the model and its bench, of the seed generator and of the layout rules; `cases/` holds their inputs, `faults/` the planted faults |
| `doc/` | the design review table, the record of design failures, the crossing runs and `plots.py`, which draws the datasheet plots |

## Working on a bench

Run one bench at one corner while designing:

    signoff sim signoff/ennor.toml tempco --corner tt
    signoff sim signoff/ennor.toml psrr --corner slow --at temp=0,70

Each run leaves its deck, log and data files under `build/signoff/`. The whole sign-off, `make check`, is run once before a change lands.

## Benches

A deck instantiates the top level `ennor` from `cells/ennor.spice`, feeds it from `{vdd}` through 1 kohm, and loads VREF with 2 pF and one comparator input gate, its other terminals at VSS. Unless the table says otherwise, the supply ramps from zero in 10 us.

| Bench | What it runs | Figures |
|---|---|---|
| power_up | 10 ms transient from the ramp | `vref_v` and `idd_na`, means over the last 1 ms; `vref_peak_v`, the highest VREF of the run; `t_settle_ms`, the time after which VREF stays within 1% of `vref_v` |
| dead_start | 10 ms transient, the dead state held until 3 ms and released with the supply steady | `vref_v` and `idd_na` as in power_up; `t_release_ms`, the release; `t_settle_ms`, counted from the release |
| partial_start | as dead_start, with NG held at `ng_level` instead of VSS, one run for each level that the row names | as dead_start, and `ng_level_v`, the level of the hold source |
| startup_slow_ramp | 10 ms transient from a 1 ms ramp | `vref_v` and `idd_na` as in power_up; `t_ramp_ms`, the end of the ramp; `t_settle_ms`, counted from the end of the ramp |
| brown_out | supply dip to 0.5 V for 100 us at 3 ms | `t_restart_ms`, from the supply's return to VREF within 1% of its level before the dip |
| restart | NG shorted to VSS from 2 to 2.1 ms, supply steady | `t_restart_ms`, from the release |
| mismatch | one mismatch sample, 6 ms transient | `vref_v` and `idd_na`, means over the last 1 ms |
| tempco | seeded DC sweep over 0 to 70 C | `tc_ppm` (box method), headroom of each stage, flat point |
| line | seeded DC sweep of the supply over 1.08 to 1.32 V | `reg_pct_per_v` |
| psrr | seeded AC analysis from the supply | `psrr_db` at 100 Hz |
| noise | seeded `.noise` at VREF | `vn_uvrms` from 0.1 to 10 Hz |
| gate_share | seeded operating point | `ng_pct`, `pg_pct`, `pc_pct`, `vr_pct` and their largest, `gate_share_pct` |
| buffer_loop | follower loop broken at its inverting input, seeded AC | `pm_deg`, `gain_db`, offset and divider current |
| bias_start | current reference and start-up alone, 15 ms transient | `t_settle_ms` of the unit current, injected current, restart probe current |
| model | block runs and the whole reference over 0 to 70 C, a command bench described under Model | `vref_error_mv`, `tc_ppm`, `sigma_mv`, `vn_uvrms` and others |
| trim | the whole reference over 0 to 70 C at about 25 pairs of trim codes, a command bench described under Trim search | `slope_code`, `curv_code`, `tc_ppm`, `lift_mv`, `level_shift_pct`, `wrong_steps`, and the slope and bow of every run |

dead_start holds the dead state itself: PG and PC at VDD, NG and the start-up node `xdut.xstart.su` at VSS, each through a conductance of 1 mS of its own, through the supply ramp and until 3 ms. The conductances fall to zero over 10 us with the supply steady, so the start-up sees no supply edge. An ideal switch is not used, because the npn13G2 with its self-heating node stopped the transient on a timestep error at the step, and `.ic` is not used, because a failed operating point drops it. The measurement takes the release where the hold falls through half its height and prints no figure unless VREF and NG are within 0.1 V of VSS there.

partial_start holds the same state with NG at `ng_level` (the row runs 0, 0.05, 0.1, 0.15 and 0.2 V) in place of VSS, the partly alive state of a collapsed bias. The measurement prints no figure unless VREF is within 0.1 V of VSS and NG within 30 mV of the hold level at the release.

The ramp of startup_slow_ramp ends where VDD first reaches 99.9% of its final value. When VREF has already entered its 1% band for good by then, `t_settle_ms` is 0, never negative.

gate_share places the blocks of the top level itself, so that every device keeps its name whatever netlist the top level comes from. `benches/seeds.py` copies their placement from `cells/ennor.spice` into the deck's include. It sums the PSP operating-point gate current `ige` of every MOS device whose gate is on NG, PG, PC or the triode gate `xbias.vr`, and divides each sum by the drain current `ide` of the device that sets the line. The figures are magnitudes in percent, because every device reports its currents in its own sign. The setting devices are named at the head of the deck's control block (`feed_ng`, `feed_pg`, `feed_pc`, `feed_vr`) and must follow a rework of the bias.

### Operating-point seeds

DC, AC and noise decks and gate_share first run the ramp, copy the settled node voltages into the `.nodeset` parameters with `alterparam` and `reset`, and only then solve their operating point, because the zero-current state of the bias is also a valid DC solution. The parameters, the `.nodeset` lines and the list of nets (`seed_nets`) are in `benches/seeds.inc`, which the decks include after the cells, and each deck copies the seeds in one `foreach` over `seed_nets`. The list sits in a control block of its own in the include, which ngspice runs ahead of the deck's. buffer_loop and gate_share place blocks at their own top level and read `benches/buffer_loop_seeds.inc` and `benches/gate_share_seeds.inc` in the same way.

The three includes are generated by `benches/seeds.py` from `cells/` and from the nets of the two decks. The inner nodes of the trim banks (`UNSEEDED`) are left out, because they float behind off devices while the codes are 0 and the end of the ramp does not hold their DC level. Seeded there, they stopped the extracted operating point at tt on a NaN in the npn13G2. The model bench leaves the same nodes out of its own seeds. The include of gate_share also holds the blocks of the top level and the lists of devices on each gate line (`gates_ng`, `gates_pg`, `gates_pc`, `gates_vr`). After any change of the cells, run `python3 benches/seeds.py` and commit its output. A test fails while the committed includes differ from what the generator writes.

### Gates

Decks write their vectors with `wrdata` (names in the first row) or `echo`. `benches/measure.py BENCH` reads them from the run folder and prints the figures. It prints no gated figure unless VREF lies between 0.40 and 0.70 V and the supply current between 20 and 400 nA at the end of the seeding ramp and at every point of the analysis, or, for a transient, over its last 1 ms. A missing file or column, or a line that is not numbers, is an error.

The mismatch bench prints no figure unless VREF and the supply current stay inside these windows at every sample of its last 1 ms, and VREF changes over that window by at most 0.05% of its level. The change is twice the step between the means of the two halves of the window. The bias settles within 1% in under 0.5 ms at every corner, so the window lies far into the settled state, and a sample that has not settled gives no figure instead of a wrong mean.

dead_start and startup_slow_ramp are errors when their supply is not what the bench intends: dead_start when VDD moves by more than 1% from 0.5 ms before the release to the end, or when its hold is not closed at the start, never opens or closes again, startup_slow_ramp when VDD has no ramp or falls below 99% of its final value after the ramp.

## Model

The model writes VREF as the design does, with T0 at 27 C:

    VBE(T)  = VG0 - (VG0 - VBE0) T/T0 - eta VT ln(T/T0) + VT ln(I_Q(T)/I_Q(T0))
    TOP     = VBE + offset(T)
    MID     = ratio(T) TOP
    step_k  = n_k(T) VT ln(D_k rho_k(T))
    VREF    = MID + step_1 + step_2 + step_3 + step_4

D_k is the density ratio of the pair at equal currents, taken from the sizes of its input device `xin` and diode device `xdi`, and rho_k the ratio of their currents that the tail and the diode feed leave. A PMOS pair steps up by the density of its input over that of its diode, and an NMOS pair the other way round. ln I_Q is a cubic in T - T0, and offset, ratio, rho_k and n_k are quadratics. `model/vref.py` holds these laws, `model/mismatch.py` the mismatch and `model/noise.py` the noise.

Every parameter comes from a block run at the corner of the run, written and simulated by `benches/model.py`. Each run places `ennor_bias` and `ennor_start` under the top level's instance names, the block under test, and the next block as its load. A stage's input and the follower's input are fed from a polynomial of temperature through 1 kohm, at the level that the model built so far gives that node, so the runs go in the order of the table.

| Run | Blocks under test | Input | Gives |
|---|---|---|---|
| `model_ctat` | `ennor_ctat`, with a meter on its supply | none | VBE0, VG0 and eta, and I_Q(T) |
| `model_follower` | `ennor_buffer` and `ennor_divider` | VBE from the VBE law | offset(T) and ratio(T) |
| `model_s1` to `model_s4` | one stage | the model's MID, O1, O2 or O3 | D_k, rho_k(T) and n_k(T) |
| `model_whole` | the whole reference, `ennor` from the netlist that signoff gives | none | VREF over temperature |

VG0 and eta are fitted values, not the card's gap and saturation-current exponent. At these currents the base current of the npn13G2 bends VBE, and the fit gives VG0 of 0.97 V and eta of 4.7 to 4.9 at all three corners, within 12 uV of the run.

Each run seeds its operating point from a 3 ms ramp as the other benches do and ends with a sweep of the temperature from 0 to 70 C in 5 C steps. Before its sweep, a block run takes the gain from its feed by a step of 1 mV each way. It then shifts the threshold (`delvto`) of every device of its blocks and of the bias block by 1 mV each way, and the emitter area of every npn13G2 by 2%, one device at a time, and runs `.noise` at its output from 0.1 to 10 Hz with a summary at every point. The gains of the later runs carry each run's output to VREF.

The mismatch sigma of VREF is Pelgrom's law applied to each device. A device's shift of VREF is the sum over every run that holds it, so a device of the bias acts through all the blocks at once. Its threshold sigma is A_VT over the square root of its gate area, with 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos. The kit's current-factor terms (0.5% um and 0.33% um) and its width and length sigmas (4 nm and 2 nm) are referred to the gate through gm/Id at the run's operating point, and each npn13G2 has a 10% area sigma. At tt the model gives 4.84 mV, 0.87% of VREF, against 0.82% over the 300 extracted samples of `make datasheet`, and the sensitivities agree within 2% with shifts of the same devices in the whole reference.

The noise of each device at each run output is referred to VREF by the gain of that output. The densities of one device from several runs add in amplitude with the sign of its threshold shift in each run, because every transfer is real so far below the loop bandwidths, and devices add in power. At tt the bench gives 81.3 uVrms, as the noise bench does, of which 69.0 uVrms come from the bias block and 20 to 23 uVrms from each stage.

The bench prints these figures.

| Figure | Meaning |
|---|---|
| `vref_error_mv` | largest difference between the model and `model_whole` over the sweep |
| `tc_ppm`, `tc_whole_ppm` | box temperature coefficient of the model and of `model_whole` |
| `vref_v`, `vbe_v`, `vg0_v`, `iq_na`, `offset_mv`, `step_s1_mv` to `step_s4_mv` | the model at the corner temperature |
| `sigma_mv`, `sigma_pct` | mismatch sigma of VREF, in mV and in percent of `vref_v` |
| `sigma_BLOCK_mv` | the share of each block: bias, ctat, buffer, divider, s1 to s4 |
| `vn_uvrms`, `vn_BLOCK_uvrms` | noise from 0.1 to 10 Hz at VREF, in all and by block |

It also writes `model.dat`, with the temperature, the model's VREF and the simulated VREF, for the datasheet. It exits with 1 and prints no figure when ngspice reports an error or falls back to a transient operating point, when a data file is missing, cut or holds a field that is not a number, or when a run leaves its working state. A run has left it when its operating point is more than 1 mV from the end of its ramp, when its supply current leaves 5 to 400 nA (20 to 400 nA for the whole reference), when VBE, I_Q or VREF leaves the windows of the other benches, or when one threshold or area shift moves its output by more than 20 mV or its supply current by more than 50%. The bench takes about 15 s at each corner.

A stage run holds both trim codes at 0, with the curvature bits low and the on and off lines of each slope bit low and high.

In `signoff/ennor.toml` the bench lists the top level and every block, so the top level is the extracted one and the blocks are their schematics. `signoff/ennor_layout.toml` lists the top level alone, and the bench then reads the blocks from `cells/`.

The model's error comes mostly from the bias lines. In the whole reference every block's gate current loads NG and PG, while a block run loads them with two blocks, so NG sits 0.5 mV lower in the whole reference at tt and every stage steps 0.2 to 0.5 mV further. The error is 1.4 mV at tt, 0.6 mV at slow and 3.2 mV at fast, where the gates tunnel most.

## Trim search

The trim has two codes, and both at 0 leave the reference exactly as it is without them. Every other bench holds them at 0 through `benches/normal_mode.inc`.

| Code | Pins | Circuit | Effect |
|---|---|---|---|
| slope, two's complement | SLOPE3 (sign) to SLOPE0 | in the output stage `ennor_ptat_n`, three bits of switched current units into OUT and a sign finger beside the diode | a PTAT step of about 15 ppm/C a code, from about -120 to +105 ppm/C against code 0 |
| curvature | CURV2 to CURV0 | in each PMOS stage `ennor_ptat_p`, off PMOS units of 1, 2 and 4 fingers whose leakage passes into OUT | a lift of VREF that grows about 1.5 times every 10 C, about 6 mV at 70 C for code 7 at fast and under 1 mV at tt and slow |

A slope bit draws a copy of about half the output stage's diode feed from PG and splits it over 16 identical cascode fingers on PC, of which 1, 2 or 4 pass into OUT through an NMOS and the rest go to VSS. A unit is therefore 1/32 of the feed at every corner, which a single narrow copy would not be, because the current density of a narrow PMOS drifts by up to 27% against the 4 um feed over 0 to 70 C. The copy draws its current only while its bit is on. The sign bit switches a 0.3 um by 66 um NMOS finger beside the diode, which lowers the density ratio by as much as eight units raise the current ratio. A curvature unit is a 0.15 um by 4 um PMOS with its gate and source at VDD, passed into OUT by a minimum NMOS whose gate is the bit. While a bit is off, no device on OUT has its gate at VDD, because the gate overlap of such a device alone leaks about 0.5 pA into the node. An on pass gate tunnels about 1.7 pA into OUT at ff and 70 C, which the curvature code carries as a part of its lift.

`benches/trim.py` runs the search on the whole reference through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. One transient run settles the reference from the supply ramp at code 0, as the tempco bench does, and writes its node voltages. Every run after it loads them as the `.nodeset` seeds of `benches/seeds.inc` with `alterparam` and sweeps the temperature over 0 to 70 C in 5 C steps at one pair of codes, starting from the end nearer the corner's temperature, because a first point 70 C away from its seeds failed its operating point at fast on the extracted netlist. On an extracted top level the bench names the inner nets of the seeds as signoff does in a plain deck (`xdut.xs1_s` for `xdut.xs1.s`). The code pins are driven through 10 kohm from sources that ramp with the supply, and FAST is held low as in the normal mode. The search has three phases.

1. Every slope code at curvature code 0.
2. Every curvature code at the slope code of the flattest curve of phase 1, the base slope code.
3. The pair whose curve, read as its slope code's curve from phase 1 plus its curvature code's change from phase 2, has the least box temperature coefficient, with the slope codes on either side of it.

The best pair is the run with the least box temperature coefficient. The slope of a run is its least-squares slope over its mean, and its bow the height of VREF at 35 C over the chord from 0 to 70 C. A step against the code is one where the slope falls from a slope code to the next, over phase 1, or the bow rises from a curvature code to the next, over phase 2, by more than 0.1 ppm/C or 5 uV. The solver's tolerances move a curve by a few microvolts between runs, so smaller steps count as flat.

| Figure | Meaning |
|---|---|
| `slope_code`, `curv_code`, `tc_ppm` | best pair and its box temperature coefficient |
| `tc_untrimmed_ppm` | box temperature coefficient at both codes 0 |
| `base_slope_code` | slope code of phase 2 |
| `lift_mv` | VREF at 70 C at curvature code 7 less at code 0, at the base slope code |
| `level_shift_pct` | the same change at 27 C over VREF, from the 5 C points by linear interpolation |
| `slope_wrong_steps`, `bow_wrong_steps`, `wrong_steps` | steps against the code, and their sum |
| `slope_LABEL_ppm`, `bow_LABEL_mv` | slope and bow of every run, labelled `s3_c0` for slope code 3 and curvature code 0, `sm5_c2` for -5 and 2 |

`benches/measure.py trim` computes the figures from the run folder, and the bench calls the same functions between its phases. The bench runs three ngspice processes at a time, so it is run with one signoff job. It takes about a minute at each corner on the schematic and two on the extracted netlist:

    signoff sim signoff/ennor.toml trim --corner fast -j 1

It exits with 1 and prints no figure when a run reports an error, when a data file is missing or cut, or when the seed ramp or any point of any sweep leaves the working windows of the other benches. The npn13G2 can stop the seed ramp on a timestep error at the end of the supply ramp, so a stopped ramp is run again with a time step of 1 us and then 5 us.

## Layout

The reference is drawn by `layout/ennor.py` into `build/gds/ennor.gds`, with `make layout`. The script reads every device, its nets and its w, l and ng from `cells/*.spice`, so the drawing follows the circuit without edits. It holds only the arrangement: for each block, its stacks of units from the bottom up (`STACKS`), and the order of the blocks in three tiers (`TIERS`).

Every MOS device is drawn as single-finger PCells of the kit (library SG13_dev), one above the other. A token `xdi/2` places half of a device's fingers, so a pair can be interdigitated, `dummy` adds a copy of the nearest finger with every terminal on its bulk, and `|` starts a new group. A group of PMOS fingers shares one n-well, tied to the bulk net of its first finger, and every group gets a substrate or well tie at its foot and another after about every 12 um of height. The npn13G2 is the kit's own cell from `sg13g2_pr.gds`, and a token such as `xq1+xq2` sets transistors with the same nets side by side in one row, with their collector, base and emitter wires running through it. The MIM capacitors come from the cmim PCell, and `~` turns one over.

The blocks that need matching are arranged as follows.

| Block | Arrangement |
|---|---|
| `ennor_ptat_p` | the ten diode fingers in two halves around the input finger, a dummy at each end, all in one n-well at `s` |
| `ennor_ptat_n` | the six input fingers in two halves around the diode finger, a dummy at each end |
| `ennor_buffer` | the segments of the two inputs alternating, `xinp1 xinn1` up to `xinp8 xinn8`, a dummy at each end |
| `ennor_divider` | common centroid, two upper segments, the four lower ones, then the other two upper ones, each group in its own n-well |
| `ennor_ctat` | the four npn13G2 in one row |

`TRIM_STACKS` gives each trim bank stacks of its own beside its stage, the curvature bank of a PMOS stage in one and each slope bit of the output stage in one, with its copy and its 16 cascode fingers in one n-well. The sign finger is as long as the output stage's pair, so it joins the pair's stack.

The wiring is one scheme throughout:

| Layer | Use |
|---|---|
| Metal1 | a stub from each gate, source, drain or tie to its channel |
| Metal2 | one vertical trunk per net in the channel on each side of a stack (gates and sources on the left, drains on the right, swapped where that saves a trunk) |
| Metal3 | one horizontal bus line per net above each tier, for every net on more than one channel |
| Metal4 | one vertical spine per net at the left edge, for every net on more than one tier |

MID is a node of about 0.5 Gohm. Its trunks and bus line lie between one of TOP and one of VSS, and a TOP trunk runs beside it where no device needs TOP, so its wiring couples about equally to TOP and VSS and no supply net runs beside it. `signoff extract signoff/ennor_layout.toml ennor` gives the extracted netlist in a few seconds, and the capacitors on `mid` in `build/extracted/ennor.spice` show the balance.

Trunks and bus lines follow the order of their net names, except that MID and its guards come last and the start-up node and the injector gate come first (`FIRST_NETS`), with the start-up node's VDD guard (`GUARDS`) between them. The detector output and the injector gate swing against the start-up node while the start-up fires. Beside it, the detector output more than doubled the restart time at slow on the extracted netlist, and the injector gate pulled it 0.1 V below VSS and held the dead-state start-up at slow past 2 ms.

`make picture` renders the drawing into `doc/ennor_layout.png` with `layout/picture.py`.

DRC, LVS and the rows on the extracted netlist are judged by `signoff run signoff/ennor_layout.toml`. While the layout is being changed, `--only drc,lvs` is enough.

## Measurements

`benches/measure.py` is product code. Every function that it adds gets a test in `tests/test_measure.py` with a signal of known answer, tight enough to catch a factor of 2 or a swapped edge or sign, unequal values in both orders wherever it picks a worst, and a missing or garbled input, which must fail. Run them with `make test`.

## Datasheet plots

`make datasheet` draws the plots of the datasheet into `doc/`. It builds the layout, runs model, line, psrr, noise, power_up and dead_start at tt, slow and fast, each into its own folder `build/datasheet/BENCH`, runs 300 mismatch samples at tt into `build/datasheet/mismatch`, and then calls `doc/plots.py`. `JOBS` sets the cores that signoff uses (8 by default), and `SAMPLES` the number of mismatch samples. The script needs matplotlib.

| Plot | Contents | Bench |
|---|---|---|
| `vref_temperature.png` | VREF over 0 to 70 C, the extracted reference solid and the model dashed | model |
| `vref_supply.png` | VREF over 1.08 to 1.32 V | line |
| `psrr.png` | PSRR from 1 Hz to 100 kHz, at 0 and 70 C at each corner | psrr |
| `noise.png` | output noise density at VREF from 0.05 to 20 Hz | noise |
| `startup.png` | VREF over the first 3 ms after the supply ramp and after the release of the dead state | power_up, dead_start |
| `vref_mismatch.png` | histogram of VREF over the mismatch samples, with their mean and sigma | mismatch |

The psrr bench keeps the temperatures of its row even when the corners are given on the command line, so its plot has two curves for each corner. `spec/values.csv` of a mismatch run holds only the sigma over the mean, so the script takes the VREF of each sample from its `post.log` and checks that their sample sigma over the mean matches the value that signoff judged.

Each plot carries a note with its run folders, benches, corners and netlist. The netlist is given as `spec/values.csv` reports it, followed by the cells that `cells.spice` marks as extracted. Every datasheet bench but model, the mismatch samples included, runs on the extracted top level. model reads the whole reference from the extracted top level too, but signoff reports it as a schematic run, because the blocks come from their schematics.

signoff sim exits with 1 whenever a row misses its limit, as model_tracking does at fast, so the target goes on after that status and leaves failed runs to the script. The script reads and checks every run before it draws anything. A missing run folder, data file or column, a field that is not a number, a run that left no figure in `spec/values.csv`, or a run that does not cover what its plot shows ends it with exit status 1, and no plot is written. Commit the plots after a full run.

## Layout rules

`layout/rules.py` measures two of the kit's layout rules on the drawn reference, apart from the kit's DRC deck that signoff runs. It flattens the top cell, takes the layer numbers from the kit's layer table (`sg13g2.lyp` under `$PDK_ROOT`), prints one `name = count` line for each rule below and exits with 1 when any count is not zero. An unreadable or missing GDS, a missing top cell, a missing layer table or a cell with nothing on the measured layers ends it with exit status 2. `make rules` runs it on `build/gds/ennor.gds` once `make layout` has written it, and `make check` runs it after the tests and ahead of signoff:

    python3 layout/rules.py build/gds/ennor.gds --top ennor

The layers are derived as in the kit's deck. N+ is Activ outside pSD and the nSD block, and a substrate tie is Activ inside pSD, both taken where the substrate is, that is outside NWell, the PWell block and the edge of DigiSub. LU.b requires every part of every N+ area to lie within 20 um of a tie. The script counts the N+ areas that have any part beyond that and prints the largest distance from N+ to the nearest tie as `lu_b_worst_distance_um`. The distance is Euclidean, measured by growing the ties with a disk and bisecting on its radius. Note that the deck grows the ties in octagonal steps and flags only N+ areas that lie wholly out of reach, so it passes a long N+ area that this script fails.

A line is wide when it is wider than the threshold below, found by shrinking the metal by half the threshold and growing it back. Every metal edge that faces a wide line over a parallel run longer than the run below must be at least the space below from it. Each count is the number of separate markers, and `NAME_worst_um` gives the smallest such space where there is a violation.

| Output | Deck rule | Layer | Wider than | Run above | Space |
|---|---|---|---|---|---|
| `metal1_wide_space` | M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| `metal1_very_wide_space` | M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| `metalN_wide_space` | Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| `metalN_very_wide_space` | Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| `topmetal2_wide_space` | TM2.bR | TopMetal2 outside IND | 5 um | 50 um | 5 um |

The spacing check runs without shielding, because a wide line would otherwise shield itself. The kit's deck keeps shielding on for these rules, so it misses a space between two wide lines and flags only a wide line beside a narrow one. TM2.bR is one of the deck's recommended rules.

`tests/test_rules.py` draws small layouts of known answer for every rule and runs the script on them.

## Controller

`ennor_ctrl` (`rtl/ennor_ctrl.sv`) sequences the start of the reference and holds its trim codes. It runs on the always-on 32.768 kHz clock, and every flop is reset asynchronously by the chip's power-on reset, so the reference starts in the fast mode before the clock runs.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | in | 1 | always-on 32.768 kHz clock |
| `rst_n` | in | 1 | power-on reset, asynchronous, active low |
| `alive` | in | 1 | the reference is up, asynchronous |
| `load` | in | 1 | request to take `code_in`, asynchronous, acts on its rising edge |
| `code_in` | in | 7 | slope code in [6:3], two's complement, and curvature code in [2:0] |
| `fast` | out | 1 | fast mode of the reference |
| `slope` | out | 4 | slope code |
| `curv` | out | 3 | curvature code |
| `ready` | out | 1 | the count has ended |

While `rst_n` is low, `fast` is 1, `ready` is 0 and both codes are 0. `alive` and `load` each pass a two-flop synchroniser and an edge flop. Once the synchronised `alive` has been high for `FAST_CYCLES` clock cycles (3 by default), `fast` falls, and `ready` rises `SETTLE_CYCLES` cycles later (4 by default). A fall of the synchronised `alive` sets `fast`, drops `ready` and runs the same counts again once `alive` returns, and the codes are kept. A load copies `code_in` to `slope` and `curv` on one edge and drops `ready` for `SETTLE_CYCLES` cycles, restarting that count if one runs. A load during the fast phase changes the codes alone. Every output comes from a flop, so the bits of a code change together. `code_in` must be held from the rise of `load` for three clock cycles.

The synchronisers, edge flops and output flops run on the free clock, so a load or a fall of `alive` long after the counts have ended is still seen. The one counter that both counts share sits behind the clock gate `ennor_ctrl_clock_gate` (`rtl/ennor_ctrl_clock_gate.sv`), a latch that is transparent while `clk` is low followed by an AND. It has the function of the kit's `sg13g2_lgcp_1`, and its file is the one to replace when the gate is mapped to that cell. The gate is open while a count runs and for the one edge that clears an abandoned count, and closed in every steady state.

### Logic benches

Both benches are command benches of `signoff/ennor.toml`, run by `benches/ctrl.py`, which compiles the RTL with its testbench with `iverilog -g2012` into `$SIGNOFF_DIR` (or `--out`), runs `vvp` and prints the testbench's figures:

    signoff sim signoff/ennor.toml ctrl_bench --out build/ctrl_bench
    python3 benches/ctrl.py bench --out build/logic/ctrl_bench
    python3 benches/ctrl.py reset --out build/logic/ctrl_reset

| Bench | Testbench | Figures |
|---|---|---|
| ctrl_bench | `benches/ennor_ctrl_tb.sv` | `checks`, the comparisons made, and `failures`, those that differ from the model |
| ctrl_reset | `benches/ennor_ctrl_reset_tb.sv` | `unknown_outputs`, output bits that are X or Z, summed over every sample |

`ennor_ctrl_tb.sv` holds its own cycle model of the sequence, which takes every input as the first synchroniser flop samples it and works from run lengths (cycles of `alive` high, cycles since the last start of a settle count) rather than from the counter of the RTL. From a fixed seed it drives falls and returns of `alive`, loads with random codes and resets over 60000 cycles, with quiet stretches of up to 3000 cycles, so that loads and falls arrive long after the counts have ended. Every input moves between 0.1 and 10 us after a falling clock edge, well clear of the rising edge. On every cycle it compares the four outputs with the model and checks that the gated clock has no edge where the model is ready, or fast with `alive` low. A scenario that the run never reaches (a load during the fast phase or during a settle count, a late fall or load, a reset) counts as a failure.

`ennor_ctrl_reset_tb.sv` holds `rst_n` low with the clock stopped low and high, with `alive`, `load` and `code_in` unknown or floating, and with the clock running, then releases it and runs on.

`ctrl.py` exits with 1 and prints no figure when the compile fails, when `vvp` exits non-zero or does not end within 600 s, or when the output lacks a figure, prints one twice, or holds an `ERROR` or `FATAL` line or any other line with `=`. Each testbench ends itself after a fixed number of cycles. `tests/test_ctrl.py` tests this on the cases of `tests/cases/ctrl/`, runs both benches and runs the planted fault.

### Co-simulation in ngspice

`benches/ctrl.inc` places the RTL in an ngspice transient run through the XSPICE `d_cosim` model with Icarus Verilog (`simulation="ivlng"`). It runs `build/logic/ennor_ctrl_cosim.vvp`, which `make logic` compiles from the wrapper `benches/ennor_ctrl_cosim.sv` and the RTL, and which `make check` builds before signoff. The wrapper packs the inputs into one vector and the outputs into another, because `d_cosim` connects one of each, most significant bit first. A deck includes it with `.include ctrl.inc` from `benches/`, holds the code pins and defines the parameter `vdd`:

| Node | Direction | Function |
|---|---|---|
| `clk`, `rst_n`, `alive`, `load` | in | driven by the deck |
| `code6` to `code0` | in | `code_in[6]` to `code_in[0]`, held by the deck |
| `fast`, `slope3` to `slope0`, `curv2` to `curv0`, `ready` | out | each behind 10 kohm |

The inputs pass an `adc_bridge` with one threshold at `vdd/2`. The outputs come from a `dac_bridge` between 0 and `vdd` with 100 ns edges, on the nodes `ctrl_NAME_a`, and reach the named nodes through 10 kohm, so the inverters of the reference see the source resistance of a real driver. The model path holds `$ROOT`, which signoff replaces by the project's root in every run folder. A plain ngspice run needs a copy of the include with `$ROOT` replaced, as `tests/test_ctrl_cosim.py` makes.

`d_cosim` gives every output as 0 at the operating point, whatever the reset holds. `fast` must be 1 from time zero, so the wrapper gives it out inverted and an XSPICE inverter in the include turns it back. The output delay of `d_cosim` is set to 10 ns, because with its default of 1 ns the outputs that follow the reset at time zero are scheduled behind the first time step and ngspice warns.

`tests/cases/ctrl/cosim.sp` is a plain deck on this include: a 32.768 kHz clock with 100 ns edges through 1 kohm, `rst_n` low for 50 us, `alive` high from 100 us with a fall from 500 to 560 us, a load at 800 us, 5 fF on every output and a 1 ms transient. `tests/test_ctrl_cosim.py` runs it, checks that `fast` alone is high at the operating point, and compares every edge of every output with the sequence above, within 0.3 us of the clock edge that should cause it.

## Planted faults

A planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project through a `[[fault]]` entry and requires the named row to fail. Nothing in the product switches a fault on.

| Patch | What it breaks | Row that fails |
|---|---|---|
| `injector_gate_vss.patch` | the injector gates tied to VSS, so the start-up never injects | `startup`, `tc_box` |
| `divider_one_well.patch` | the lower divider half drawn in the upper half's n-well | LVS |
| `stage_diode_five_fingers.patch` | the PMOS stage diode drawn with five fingers, a density ratio of 5 | `model_tc`, 460 ppm/C at tt |
| `ctrl_alive_keeps_ready.patch` | a fall of alive in ennor_ctrl restarts the counts but leaves ready high | `ctrl_bench_failures` |

## Pending items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the specification that is not built yet. A row under which nothing fails is removed.
