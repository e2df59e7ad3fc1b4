# Developing ENNOR

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file; `ennor.spice` is the top level |
| `benches/` | plain ngspice decks, one a bench, and `measure.py`, which turns their data into figures |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `layout/` | the layout scripts and `rules.py`, the project's own measurement of two of the kit's layout rules |
| `tests/` | tests of the project's own measurements; `cases/` holds their inputs, `faults/` the planted faults |
| `doc/` | the design review table and the record of design failures |

## Working on a bench

Run one bench at one corner while designing:

    signoff sim signoff/ennor.toml tempco --corner tt
    signoff sim signoff/ennor.toml psrr --corner slow --at temp=0,70

Each run leaves its deck, log and data files under `build/signoff/`. The whole sign-off, `make check`, is run once before a change lands.

## Benches

A deck instantiates the top level `ennor` from `cells/ennor.spice`, feeds it from `{vdd}` through 1 kohm with a 10 us ramp, and loads VREF with 2 pF and one comparator input gate. DC, AC and noise decks first run the ramp, copy the settled node voltages into the `.nodeset` parameters with `alterparam` and `reset`, and only then solve their operating point, because the zero-current state of the bias is also a valid DC solution.

Decks write their vectors with `wrdata` (names in the first row). `benches/measure.py BENCH` reads them from the run folder and prints the figures. It prints no gated figure unless VREF lies between 0.40 and 0.70 V and the supply current between 20 and 400 nA at the end of the seeding ramp and at every point of the analysis. A missing file or column, or a line that is not numbers, is an error.

## Measurements

`benches/measure.py` is product code. Every function that it adds gets a test in `tests/test_measure.py` with a signal of known answer, tight enough to catch a factor of 2 or a swapped edge or sign, unequal values in both orders wherever it picks a worst, and a missing or garbled input, which must fail. Run them with `make test`.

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

## Planted faults

A planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project through a `[[fault]]` entry and requires the named row to fail. Nothing in the product switches a fault on.

## Pending items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the specification that is not built yet. A row under which nothing fails is removed.
