# ENNOR

ENNOR is a resistorless sub-bandgap voltage reference for the always-on domain of a wearable sensor chip in IHP SG13G2. It delivers about 0.56 V from a 1.08 to 1.32 V supply over 0 to 70 C, into the 2 pF input of a wake-up comparator and a battery monitor, and draws about 56 nA at typical. Every figure is untrimmed.

The output is half the base-emitter voltage of four parallel npn13G2 devices plus four subthreshold source-coupled-pair steps:

    VREF = VBE/2 + sum(k = 1..4) n_k VT ln(D_k)

A five-transistor OTA follower copies VBE to TOP, so that the divider current does not load the bipolar. Two matched diode-connected PMOS devices in series halve TOP to MID. Three PMOS pairs with a density ratio of 10 and one NMOS pair with a ratio of 6 add the PTAT voltage that cancels the slope of VBE/2. A nanoamp current reference, whose resistor is a deep-triode NMOS with a gate that tracks the NMOS threshold, biases every block through the PMOS lines PG and PC and the NMOS line NG, and has its own start-up.

## Block diagram

```
            +-------------+ PG PC NG VR +---------------------------------------+
 VDD ---+---| ennor_bias  |------------>| every PMOS source and NMOS sink below |
        |   +-------------+             +---------------------------------------+
        |      ^ FAST (switched copies, N = 8)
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
| ennor_bias | nanoamp current reference with a deep-triode NMOS, cascoded PMOS mirror and cascode bias, and the switched copies of the fast mode | VDD VSS PG PC NG VR FAST_ON FAST_OFF |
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
| ennor | ALIVE | out | 1 while the bias loop carries most of I_U |
| ennor | FAST | in | 1 selects the fast-settling bias mode |
| ennor | SLOPE0 to SLOPE3 | in | slope code, two's complement, SLOPE3 the sign; 0 is the untrimmed design |
| ennor | CURV0 to CURV2 | in | curvature code; 0 injects no correction |
| ennor_ctrl | clk | in | always-on clock, 32.768 kHz |
| ennor_ctrl | rst_n | in | asynchronous reset, active low, from the chip's power-on reset |
| ennor_ctrl | alive | in | ALIVE, asynchronous, through a two-flop synchroniser |
| ennor_ctrl | load | in | asynchronous request to copy code_in into the trim codes |
| ennor_ctrl | code_in[6:0] | in | slope code (6:3) and curvature code (2:0) |
| ennor_ctrl | fast | out | drives FAST |
| ennor_ctrl | slope[3:0], curv[2:0] | out | drive SLOPE3 to SLOPE0 and CURV2 to CURV0 |
| ennor_ctrl | ready | out | 1 while VREF is valid |

While rst_n is low the controller holds fast at 1, both codes at 0 and ready at 0. After the release fast stays 1 for FAST_CYCLES clock cycles (3 by default) once alive is high, and ready rises SETTLE_CYCLES cycles (4 by default) after fast falls. A fall of alive restarts the sequence in the fast mode with ready low, and a load copies code_in to the codes and drops ready for SETTLE_CYCLES cycles. Every output comes from a flop. Every row of the specification is judged in the normal mode with both codes at 0.

## Results

The model figures come from the model bench (`signoff sim signoff/ennor.toml model --corner CORNER`), which fits the model of `model/` to block runs at the corner and compares it with the extracted reference. The schematic figures come from `signoff sim signoff/ennor.toml BENCH --schematic`, which runs every row at its own corners, with 50 mismatch samples. The extracted figures come from `signoff run signoff/ennor.toml`, which simulates the extracted top level wherever a bench places it (the rows marked "blocks" place single blocks and are schematic runs in both columns), and the drawn rows from `signoff run signoff/ennor_layout.toml`. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives at wcs) and fast (ff, 1.32 V, 70 C, passives at bcs). Each cell gives tt / slow / fast. A dash marks a row that the model does not cover.

| Row | Bench | Model | Schematic | Extracted | Limit | Status |
|---|---|---|---|---|---|---|
| vref_typical | power_up | 0.557 V | 0.558 V | 0.558 V | 0.52 to 0.60 V | met |
| vref_corners | power_up | 0.557 / 0.571 / 0.547 V | 0.558 / 0.572 / 0.550 V | 0.558 / 0.572 / 0.550 V | 0.50 to 0.62 V | met |
| supply_current | power_up | - | 55.5 nA | 55.6 nA | at most 200 nA | met |
| startup | power_up | - | 0.40 / 0.29 / 0.46 ms | 0.46 / 0.54 / 0.53 ms | at most 2 ms | met |
| tc_box, tc_box_drawn | tempco | 12.1 / 17.9 / 37.2 ppm/C | 5.4 / 14.6 / 52.0 ppm/C | 5.3 / 14.4 / 50.4 ppm/C | at most 150 ppm/C | met |
| mismatch_sigma | mismatch, 50 samples | 0.87 / 0.83 / 0.97% | 0.80% | 0.79% | at most 1% | met |
| line_regulation, line_regulation_drawn | line | - | 0.28 / 0.29 / 0.48 %/V | 0.28 / 0.29 / 0.41 %/V | at most 1 %/V | met |
| psrr_100hz, psrr_100hz_drawn | psrr, slow | - | 53.9 dB at 0 C, 53.1 dB at 70 C | 55.3 dB at 0 C, 55.6 dB at 70 C | at least 35 dB | met |
| buffer_phase_margin | buffer_loop (blocks) | - | 76.9 / 77.2 / 78.6 deg | same run | at least 60 deg | met |
| bias_startup | bias_start (blocks) | - | 0.36 / 0.35 / 0.48 ms | same run | at most 1 ms | met |
| model_tracking, model_tracking_drawn | model | - | 1.36 mV | 1.38 mV | at most 2 mV | met |
| dead_start | dead_start | - | 0.41 / 0.85 / 0.48 ms | 0.46 / 0.54 / 0.55 ms | at most 2 ms | met |
| startup_slow_ramp | startup_slow_ramp | - | 0.01 / 0.17 / 0 ms | 0.16 / 0.06 / 0.18 ms | at most 2 ms | met |
| restart_steady | restart | - | 0.42 / 0.81 / 0.32 ms | 0.58 / 1.35 / 0.42 ms | at most 2 ms | met |
| restart_brown_out | brown_out | - | 0.16 / 0.16 / 0.13 ms | 0.28 / 0.33 / 0.13 ms | at most 2 ms | met |
| restart_fast_low_supply | restart, fast at 1.08 V | - | 0.44 ms | 0.49 ms | at most 2 ms | met |
| model_tc | model | 12.1 ppm/C | - | - | at most 150 ppm/C | met |
| tc_typical (stretch) | tempco | 12.1 ppm/C | 5.4 ppm/C | 5.3 ppm/C | at most 60 ppm/C | met |
| noise_0p1_10hz (stretch) | noise | 81.3 / 83.4 / 81.3 uVrms | 81.2 uVrms | 81.3 uVrms | at most 50 uVrms | missed |
| vref_peak (stretch) | power_up | - | 0.558 / 0.577 / 0.550 V | 0.558 / 0.578 / 0.550 V | at most 0.65 V | met |
| gate_share (stretch) | gate_share (blocks) | - | 2.7 / 0.9 / 8.7% | same run | at most 3% | missed at fast |
| gate_share_fast_low_supply (stretch) | gate_share (blocks), fast at 1.08 V | - | 8.7% | same run | at most 3% | missed |

The rows from dead_start on are the project's own. The model rows are judged at tt alone. model_tc is the model's own temperature coefficient, and a planted fault in a stage diode must move it past its limit. The model's mismatch comes from Pelgrom's law on every device with the sensitivities of the block runs, and its noise from a `.noise` run of each block referred to VREF. At tt it gives 69.0 uVrms of the noise to ennor_bias, 20.2 to 23.0 uVrms to each stage, 5.5 to the divider, 5.3 to the follower and 3.1 to the bipolar. The start-up times count to VREF within 1% of its final value: dead_start from the release of a held dead state with the supply steady, startup_slow_ramp from the end of a 1 ms ramp, and the restart rows from the release of NG or the return of the supply. The crossings of the corners are in `doc/crossings.rst`, and the datasheet is `doc/datasheet.rst`. `signoff/pending` gives each open row with its reason.

## Layout

![Drawn reference](doc/ennor_layout.png)

`layout/ennor.py` draws the reference from the kit's PCells and its npn13G2 cell into `build/gds/ennor.gds` (`make layout`). The drawing is 341 um by 145 um, 0.049 mm2, and passes the kit's DRC deck with no errors and LVS against `cells/`. `layout/rules.py` measures the latch-up tie distance and the wide-metal spacing rules on it (`make rules`). The extraction finds 2.48 pF of wiring in all. MID sees 51 fF to TOP and 47 fF to VSS from its wiring, which TOP guards, and under 0.1 fF to VDD. The n-well of the lower divider half sits at MID, and its junction capacitance to the substrate is not in the extracted netlist.

## Using the project

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy and pytest runs the measurements, the model and their tests, and its klayout module draws the layout. matplotlib draws the plots of the datasheet. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make          # the layout, then the extracted reference at typical: VREF, supply current, temperature coefficient
    make check    # the tests, the layout and its rule measurement, signoff run on each configuration in signoff/, the pending list

`make datasheet` runs the benches of the datasheet and draws its plots into `doc/` (about 10 minutes on 8 cores). `.ci/run` installs what the project uses and runs `make check`. `doc/datasheet.rst` is the product's datasheet. `DEVELOPERS.md` describes the benches, the measurements and the model, `doc/design_review.rst` the reviews of the plan, of the first cut, of the start-up changes, of the bias rework and of the drawn reference, `doc/crossings.rst` the crossing runs, and `doc/failures.rst` the design failures met on the way.
