# ENNOR

ENNOR is a resistorless sub-bandgap voltage reference for the always-on domain of a wearable sensor chip in IHP SG13G2. It delivers about 0.56 V from a 1.08 to 1.32 V supply over 0 to 70 C, into the 2 pF input of a wake-up comparator and a battery monitor, and draws about 65 nA at typical. Every figure is untrimmed.

The output is half the base-emitter voltage of four parallel npn13G2 devices plus four subthreshold source-coupled-pair steps:

    VREF = VBE/2 + sum(k = 1..4) n_k VT ln(D_k)

A five-transistor OTA follower copies VBE to TOP, so that the divider current does not load the bipolar. Two matched diode-connected PMOS devices in series halve TOP to MID. Three PMOS pairs with a density ratio of 10 and one NMOS pair with a ratio of 8 add the PTAT voltage that cancels the slope of VBE/2. A nanoamp current reference, whose resistor is a deep-triode NMOS, biases every block through the PMOS lines PG and PC and the NMOS line NG, and has its own start-up.

## Block diagram

```
            +-----------+   PG PC NG   +------------------------------------------+
 VDD ---+---| ennor_bias |------------->| every PMOS source and NMOS sink below    |
        |   +-----------+              +------------------------------------------+
        |   +------------+
        +---| ennor_start |  tunnelling pull-up and MIM kick, detector, injector into PG and PC
        |   +------------+
        |
        |   +-----------+ VBE +--------------+ TOP +---------------+ MID
        +---| ennor_ctat |--->| ennor_buffer |---->| ennor_divider |----+
            +-----------+     +--------------+     +---------------+    |
                               FB tied to TOP                            |
     +-------------------------------------------------------------------+
     |   +-------------+ O1 +-------------+ O2 +-------------+ O3 +-------------+
     +-->| ennor_ptat_p |--->| ennor_ptat_p |--->| ennor_ptat_p |--->| ennor_ptat_n |---> VREF
         +-------------+    +-------------+    +-------------+    +-------------+
                                                                    k = 2, 4 I_P
```

| Cell | Function | Ports |
|---|---|---|
| ennor_bias | nanoamp current reference with a deep-triode NMOS, cascoded PMOS mirror and cascode bias | VDD VSS PG PC NG |
| ennor_start | start-up: gate-tunnelling pull-up with a MIM kick, a detector that compares it with a copy of I_U, a driver, and an injector into PG, PC and NG | VDD VSS PG PC NG |
| ennor_ctat | cascoded source of I_U into four npn13G2 | VDD VSS PG PC VBE |
| ennor_buffer | five-transistor OTA follower with MIM compensation | VDD VSS NG VBE FB TOP |
| ennor_divider | two matched diode-connected PMOS, each in its own well | TOP MID VSS |
| ennor_ptat_p | PMOS source-coupled pair, tail 2 I_P | VDD VSS PG PC NG IN OUT |
| ennor_ptat_n | NMOS source-coupled pair with a cascoded input, tail 2k I_P | VDD VSS PG PC NG IN OUT |
| ennor | the reference, with estimated wire loads on every net | VDD VSS VREF |

## Results

The figures below come from one `signoff run signoff/ennor.toml` of the schematic with estimated wire loads, at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C). Nothing is drawn or extracted yet, although the specification sets tc_box, line_regulation and psrr_100hz on the extracted netlist. The bench column names the deck in `benches/` that made each figure.

| Row | Bench | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|---|
| vref_typical | power_up | 0.566 V | | | 0.52 to 0.60 V | met |
| vref_corners | power_up | 0.566 V | 0.566 V | 0.561 V | 0.50 to 0.62 V | met |
| supply_current | power_up | 65.3 nA | | | at most 200 nA | met |
| startup | power_up | 1.44 ms | 0.90 ms | 1.40 ms | at most 2 ms | met |
| tc_box | tempco | 11.1 ppm/C | 55.2 ppm/C | 184 ppm/C | at most 150 ppm/C | pending at fast |
| mismatch_sigma | mismatch, 50 samples | 0.34% | | | at most 1% | met |
| line_regulation | line | 0.79 %/V | 0.90 %/V | 2.28 %/V | at most 1 %/V | pending at fast |
| psrr_100hz | psrr | | 43.9 dB at 0 C, 43.0 dB at 70 C | | at least 35 dB | met |
| buffer_phase_margin | buffer_loop | 73.6 deg | 72.2 deg | 81.4 deg | at least 60 deg | met |
| bias_startup | bias_start | 3.78 ms | 2.63 ms | 5.24 ms | at most 1 ms | pending |
| model_tracking | model | | | | at most 2 mV | pending, no bench |
| restart_steady | restart | 0.37 ms | 1.82 ms | 1.76 ms | at most 2 ms | met |
| restart_brown_out | brown_out | 0.15 ms | 0.15 ms | 0.22 ms | at most 2 ms | met |
| tc_typical (stretch) | tempco | 11.1 ppm/C | | | at most 60 ppm/C | met |
| noise_0p1_10hz (stretch) | noise | 38.7 uVrms | | | at most 50 uVrms | met |

restart_steady and restart_brown_out are the project's own rows. At fast the unit current settles near 2 nA, because the gate current of the devices on NG is of the order of I_U at ff and 70 C; this sets the misses at fast. `signoff/pending` gives each open row with its reason.

## Using the project

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy and pytest runs the measurements and their tests. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make          # the whole reference at typical: VREF, supply current, temperature coefficient
    make check    # the tests, then signoff run on each configuration in signoff/, then the pending list

`.ci/run` installs what the project uses and runs `make check`. `DEVELOPERS.md` describes the benches and the measurements, `doc/design_review.rst` the reviews of the plan, of the first cut and of the start-up change, and `doc/failures.rst` the design failures met on the way.
