# Developing ENNOR

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file; `ennor.spice` is the top level |
| `benches/` | plain ngspice decks, one a bench, and `measure.py`, which turns their data into figures |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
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

## Planted faults

A planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project through a `[[fault]]` entry and requires the named row to fail. Nothing in the product switches a fault on.

## Pending items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the specification that is not built yet. A row under which nothing fails is removed.
