# ENNOR

ENNOR is a resistorless sub-bandgap voltage reference for the always-on domain of a wearable sensor chip in IHP SG13G2. It delivers about 0.56 V from a 1.08 to 1.32 V supply over 0 to 70 C, into the 2 pF input of a wake-up comparator and a battery monitor, and draws about 58 nA at typical. A slope and curvature trim, and a fast-settling bias mode for starts and restarts whose switched copies are not yet built, are set by a small SystemVerilog controller, ennor_ctrl, on the reference's own VDD. Every figure of the specification is taken in the normal mode with both trim codes at 0, so it is untrimmed.

The output is half the base-emitter voltage of four parallel npn13G2 devices plus four subthreshold source-coupled-pair steps:

    VREF = VBE/2 + sum(k = 1..4) n_k VT ln(D_k)

A five-transistor OTA follower copies VBE to TOP, so that the divider current does not load the bipolar. Two matched diode-connected PMOS devices in series halve TOP to MID. Three PMOS pairs with a density ratio of 10 and one NMOS pair with a ratio of 6 add the PTAT voltage that cancels the slope of VBE/2. A nanoamp current reference, whose resistor is a deep-triode NMOS with a gate that tracks the NMOS threshold, biases every block through the PMOS lines PG and PC and the NMOS line NG, and has its own start-up.

## Block diagram

```
            +-------------+ PG PC NG VR +---------------------------------------+
 VDD ---+---| ennor_bias  |------------>| every PMOS source and NMOS sink below |
        |   +-------------+             +---------------------------------------+
        |      ^ FAST (the switched copies are not yet built)
        |   +-------------+
        +---| ennor_start |--> ALIVE   tunnelling pull-up, MIM kick, loop-current
        |   +-------------+            detector, driver, injector into PG, PC and NG
        |
        |   +------------+ VBE +--------------+ TOP +---------------+ MID
        +---| ennor_ctat |---->| ennor_buffer |---->| ennor_divider |----+
            +------------+     +--------------+     +---------------+    |
                                FB tied to TOP                           |
     +-------------------------------------------------------------------+
     |   +--------------+ O1 +--------------+ O2 +--------------+ O3 +--------------+
     +-->| ennor_ptat_p |--->| ennor_ptat_p |--->| ennor_ptat_p |--->| ennor_ptat_n |---> VREF
         +--------------+    +--------------+    +--------------+    +--------------+
              SLOPE, CURV trim the stages                              k = 2, 4 I_P

   32.768 kHz, rst_n, load, code_in          fast, slope, curv
  ----------------------------> +------------+ ---------------> FAST SLOPE0..3 CURV0..2
                    alive <---- | ennor_ctrl | ---------------> ready
                                +------------+   on the reference's VDD
```

Every input of ennor passes an inverter pair of sg13_lv devices (ennor_input) inside the IP, which gives the switches both polarities with full swings. ALIVE leaves through an inverter pair as well.

| Cell | Function | Ports |
|---|---|---|
| ennor_bias | nanoamp current reference with a deep-triode NMOS, cascoded PMOS mirror and cascode bias; FAST_ON and FAST_OFF are reserved for the switched copies of the fast mode | VDD VSS PG PC NG VR FAST_ON FAST_OFF |
| ennor_start | start-up: gate-tunnelling pull-up with a MIM kick, a detector of the loop's current, a driver, an injector into PG, PC and NG, and the ALIVE output | VDD VSS PG PC NG VR ALIVE |
| ennor_input | inverter pair of one mode input | VDD VSS IN ON OFF |
| ennor_ctat | cascoded source of I_U into four npn13G2 | VDD VSS PG PC VBE |
| ennor_buffer | five-transistor OTA follower with MIM compensation | VDD VSS NG VBE FB TOP |
| ennor_divider | two matched diode-connected PMOS, each in its own well | TOP MID VSS |
| ennor_ptat_p | PMOS source-coupled pair, tail 2 I_P | VDD VSS PG PC NG IN OUT |
| ennor_ptat_n | NMOS source-coupled pair with a cascoded input, tail 2k I_P | VDD VSS PG PC NG IN OUT |
| ennor | the reference | VDD VSS VREF ALIVE FAST SLOPE0 SLOPE1 SLOPE2 SLOPE3 CURV0 CURV1 CURV2 |
| ennor_ctrl | the controller, SystemVerilog in `rtl/` | clk rst_n alive load code_in[6:0] fast slope[3:0] curv[2:0] ready |

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| ennor | VDD, VSS | supply | 1.08 to 1.32 V |
| ennor | VREF | out | the reference, into a 2 pF static load |
| ennor | ALIVE | out | rises once the bias loop carries most of I_U. After a collapse of the loop with the supply steady it falls only once the start-up node has charged, so it stays high through a collapse of 100 us at tt and slow |
| ennor | FAST | in | 1 selects the fast-settling bias mode, which is not yet built, so FAST drives nothing |
| ennor | SLOPE0 to SLOPE3 | in | slope code, two's complement, SLOPE3 the sign; 0 is the untrimmed design |
| ennor | CURV0 to CURV2 | in | curvature code; 0 injects no correction |
| ennor_ctrl | clk | in | always-on clock, 32.768 kHz |
| ennor_ctrl | rst_n | in | asynchronous reset, active low, from the chip's power-on reset |
| ennor_ctrl | alive | in | ALIVE, asynchronous, through a two-flop synchroniser |
| ennor_ctrl | load | in | asynchronous request to copy code_in into the trim codes |
| ennor_ctrl | code_in[6:0] | in | slope code (6:3) and curvature code (2:0) |
| ennor_ctrl | fast | out | drives FAST |
| ennor_ctrl | slope[3:0], curv[2:0] | out | drive SLOPE3 to SLOPE0 and CURV2 to CURV0 |
| ennor_ctrl | ready | out | 1 once the count after a start or a load has ended; it does not sense VREF |

While rst_n is low the controller holds fast at 1, both codes at 0 and ready at 0. After the release fast stays 1 for FAST_CYCLES clock cycles (3 by default) once alive is high, and ready rises SETTLE_CYCLES cycles (4 by default) after fast falls. A fall of alive restarts the sequence in the fast mode with ready low, and a load copies code_in to the codes and drops ready for SETTLE_CYCLES cycles. Every output comes from a flop. Every row of the specification is judged in the normal mode with both codes at 0.

ready does not show that VREF has settled. After a power-up it rises before VREF is within 1% of its final value, and it stays high through a collapse of the bias that leaves alive high.

## Results

Every row of the specification is judged in the normal mode with both trim codes at 0. The figures below come from `signoff run signoff/ennor.toml` in `.ci/run` on a clean clone of the present design, on its extracted netlist, except the rows marked "blocks", which place single blocks and run on the schematic, and the model rows, which come from the model bench. Where one range is given it spans tt, slow and fast. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives at wcs) and fast (ff, 1.32 V, 70 C, passives at bcs). Each cell gives tt / slow / fast. `signoff run signoff/ennor.toml` runs every row, and its table is `build/signoff/ennor/spec/table.md`.

### Normal mode

| Row | Bench | Figure | Limit | Status |
|---|---|---|---|---|
| vref_typical, vref_corners | power_up | 0.558 / 0.572 / 0.550 V | 0.52 to 0.60 V at tt, 0.50 to 0.62 V | met |
| supply_current | power_up | 58.2 nA at tt | at most 200 nA | met |
| startup | power_up | 0.35 to 0.56 ms | at most 2 ms | met |
| tc_box | tempco | 5.6 at tt, at most 52.7 ppm/C | at most 150 ppm/C | met |
| mismatch_sigma | mismatch, 50 samples, schematic | 0.85% at tt | at most 1% | met |
| line_regulation | line | 0.28 to 0.46 %/V | at most 1 %/V | met |
| psrr_100hz | psrr, slow at 0 and 70 C | 55.3 and 54.6 dB | at least 35 dB | met |
| buffer_phase_margin | buffer_loop (blocks) | 76.9 to 78.6 deg | at least 60 deg | met |
| bias_startup | bias_start (blocks) | 0.38 / 0.36 / 0.51 ms | at most 1 ms | met |
| model_tracking | model | 1.36 mV at tt | at most 2 mV | met |
| dead_start | dead_start | 0.47 to 0.56 ms | at most 2 ms | met |
| partial_start | partial_start, NG held at 0 to 0.2 V from the supply ramp | 0.45 to 0.57 ms | at most 2 ms | met |
| startup_slow_ramp | startup_slow_ramp | at most 0.14 ms | at most 2 ms | met |
| restart_steady | restart, NG shorted to VSS for 100 us | 0.43 to 0.56 ms | at most 2 ms | met |
| restart_brown_out | brown_out | 0.27 to 0.39 ms | at most 2 ms | met |
| restart_fast_low_supply | restart, fast at 1.08 V | 0.55 ms | at most 2 ms | met |
| model_tc | model | 11.4 ppm/C at tt | at most 150 ppm/C | met |
| tc_typical (stretch) | tempco | 5.6 ppm/C | at most 60 ppm/C | met |
| noise_0p1_10hz (stretch) | noise | 81.2 uVrms at tt | at most 50 uVrms | missed |
| vref_peak (stretch) | power_up | 0.58 to 0.64 V | at most 0.65 V | met |
| gate_share (stretch) | gate_share (blocks) | 9.0% at fast | at most 3% | missed at fast |

A partly alive state entered after a normal start restarts more slowly at slow, because the start-up waits for its node to charge. No row covers it.

### Modes

| Row | Bench | Figure | Limit | Status |
|---|---|---|---|---|
| trimmed_tc | trim | 2.6 / 3.1 / 17.3 ppm/C | at most 20 ppm/C | met |
| trim_monotonic | trim | 0 / 0 / 0 steps | 0 | met |
| curvature_range | trim, fast | 5.70 mV | at least 4 mV | met |
| trim_level | trim | 0.015 / 0.002 / 0.175% | at most 0.5% | met |
| ctrl_bench_failures, ctrl_bench_checks | ctrl_bench | 0 failures in 299131 checks | 0, at least 1000 | met |
| ctrl_reset | ctrl_reset | 0 unknown outputs | 0 | met |
| ctrl_route_violations and the four slacks | the controller's flow | not built | 0, at least 0 ns | pending |
| fast_startup, fast_restart, bias_start_fast, fast_current, mode_step, mode_step_sigma, normal_mode_added | the fast mode | not built | as the plan's budgets | pending |

The trim search picks slope code -1 and curvature code 6 at tt, 1 and 1 at slow, and -8 and 5 at fast, from untrimmed box coefficients of 5.6, 14.3 and 52.6 ppm/C. At fast the best pair sits at the end of the slope code. `signoff/pending` gives each open row and part with its reason and best figure, and `doc/failures.rst` the attempts. The crossings of the corners are in `doc/crossings.rst`, and `doc/datasheet.rst` is the datasheet of the reference before the modes.

## Layout

![Drawn reference](doc/ennor_layout.png)

`layout/ennor.py` draws the reference from the kit's PCells and its npn13G2 cell into `build/gds/ennor.gds` (`make layout`). The drawing is 425.9 um by 191.0 um, 0.081 mm2, and passes the kit's DRC deck with no errors and LVS against `cells/` (`signoff run signoff/ennor_layout.toml`). `layout/rules.py` measures the latch-up tie distance and the wide-metal spacing rules on it (`make rules`). The trim banks and the inverters of the mode inputs are placed at first-cut quality, the banks in stacks of their own (`TRIM_STACKS`). Their matching and the final floorplan come with the second step of the modes. The n-well of the lower divider half sits at MID, and its junction capacitance to the substrate is not in the extracted netlist.

## Using the project

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy and pytest runs the measurements, the model and their tests, and its klayout module draws the layout. matplotlib draws the plots of the datasheet. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make          # the layout, then the extracted reference at typical: VREF, supply current, temperature coefficient
    make check    # the tests, the layout and its rule measurement, signoff run on each configuration in signoff/, the pending list

`make datasheet` runs the benches of the datasheet and draws its plots into `doc/` (about 10 minutes on 8 cores). `.ci/run` installs what the project uses and runs `make check`. `doc/datasheet.rst` is the product's datasheet. `DEVELOPERS.md` describes the benches, the measurements and the model, `doc/design_review.rst` the reviews of the plan, of the first cut, of the start-up changes, of the bias rework, of the drawn reference, of the signed-off reference and of the modes, `doc/crossings.rst` the crossing runs, and `doc/failures.rst` the design failures met on the way.
