# Developing ENNOR

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file; `ennor.spice` is the top level |
| `benches/` | plain ngspice decks, one a bench, and `measure.py`, which turns their data into figures |
| `layout/` | `ennor.py`, which draws the reference, and `picture.py`, which renders it |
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

## Layout

The reference is drawn by `layout/ennor.py` into `build/gds/ennor.gds`, with `make layout`. The script reads every device, its nets and its w, l and ng from `cells/*.spice`, so the drawing follows the circuit without edits. It holds only the arrangement: for each block, its stacks of units from the bottom up (`STACKS`), and the order of the blocks in three tiers (`TIERS`).

Every MOS device is drawn as single-finger PCells of the kit (library SG13_dev), one above the other. A token `xdi/2` places half of a device's fingers, so a pair can be interdigitated, and `|` starts a new group. A group of PMOS fingers shares one n-well, tied to the bulk net of its first finger, and every group gets a substrate or well tie at its foot and another after about every 12 um of height. The npn13G2 is the kit's own cell from `sg13g2_pr.gds`, and the MIM capacitors come from the cmim PCell.

The wiring is one scheme throughout:

| Layer | Use |
|---|---|
| Metal1 | a stub from each gate, source, drain or tie to its channel |
| Metal2 | one vertical trunk per net in the channel on each side of a stack (gates and sources on the left, drains on the right, swapped where that saves a trunk) |
| Metal3 | one horizontal bus line per net above each tier, for every net on more than one channel |
| Metal4 | one vertical spine per net at the left edge, for every net on more than one tier |

MID is a node of about 0.5 Gohm. Its trunks and bus line lie between one of TOP and one of VSS, and a TOP trunk runs beside it where no device needs TOP, so its wiring couples about equally to TOP and VSS and no supply net runs beside it. `signoff extract signoff/ennor_layout.toml ennor` gives the extracted netlist in a few seconds, and the capacitors on `mid` in `build/extracted/ennor.spice` show the balance.

`make picture` renders the drawing into `doc/ennor_layout.png` with `layout/picture.py`.

DRC, LVS and the rows on the extracted netlist are judged by `signoff run signoff/ennor_layout.toml`. While the layout is being changed, `--only drc,lvs` is enough.

## Measurements

`benches/measure.py` is product code. Every function that it adds gets a test in `tests/test_measure.py` with a signal of known answer, tight enough to catch a factor of 2 or a swapped edge or sign, unequal values in both orders wherever it picks a worst, and a missing or garbled input, which must fail. Run them with `make test`.

## Planted faults

A planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project through a `[[fault]]` entry and requires the named row to fail. Nothing in the product switches a fault on.

## Pending items

`signoff/pending` lists every row that is not met, with its figure and reason, and every part of the specification that is not built yet. A row under which nothing fails is removed.
