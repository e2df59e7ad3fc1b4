#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LATCHUP_REACH_UM = 20.0

# name, layer, width above, run above, minimum space (all um)
SPACING_RULES = [
    ("metal1_wide_space", "Metal1.drawing", 0.3, 1.0, 0.22),
    ("metal1_very_wide_space", "Metal1.drawing", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING_RULES += [
        (f"metal{number}_wide_space", f"Metal{number}.drawing", 0.39, 1.0, 0.24),
        (f"metal{number}_very_wide_space", f"Metal{number}.drawing", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("topmetal2_wide_space", "TopMetal2.drawing", 5.0, 50.0, 5.0))

LAYER_NAMES = sorted({rule[1] for rule in SPACING_RULES} | {
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
    "PWell.block", "DigiSub.drawing", "IND.drawing"})


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


def read_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = os.path.join(root, LAYER_TABLE)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read the layer table {path}: {error}")
    table = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name") or ""
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in LAYER_NAMES if name not in table]
    if missing:
        fail(f"layer table {path} lacks {' '.join(missing)}")
    return table


def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            fail(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            fail(f"{path} holds no cell")
        if len(tops) > 1:
            fail(f"{path} has several top cells ({' '.join(c.name for c in tops)}), give --top")
        cell = tops[0]
    return layout, cell


def flat_regions(layout, cell, table):
    regions = {}
    for name in LAYER_NAMES:
        index = layout.find_layer(*table[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


# the vertices lie on the circle, so between them the reach falls short by
# at most 8e-5 of the radius
def disk(radius, vertices=256):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * i / vertices)),
                 round(radius * math.sin(2 * math.pi * i / vertices)))
        for i in range(vertices)])


def latchup(regions, chip, dbu):
    activ = regions["Activ.drawing"]
    substrate = chip - regions["PWell.block"] - regions["NWell.drawing"]
    digisub = regions["DigiSub.drawing"]
    substrate -= digisub - digisub.sized(-round(0.001 / dbu))

    nplus = (activ - (regions["pSD.drawing"] + regions["nSD.block"])) & substrate
    ties = (activ & regions["pSD.drawing"]) & substrate
    nplus.merge()

    def uncovered(radius):
        return nplus - ties.minkowski_sum(disk(radius))

    if ties.is_empty() or nplus.is_empty():
        return [("lu_b_violations", nplus.count())]
    outside = uncovered(round(LATCHUP_REACH_UM / dbu))
    result = [("lu_b_violations", nplus.overlapping(outside).count())]

    # bisect on the radius, since a region has no distance transform
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    result.append(("lu_b_worst_distance_um", f"{high * dbu:.3f}"))
    return result


def spacing(regions, dbu):
    result = []
    for name, layer, width, run, space in SPACING_RULES:
        metal = regions[layer]
        lines = metal - regions["IND.drawing"] if layer == "TopMetal2.drawing" else metal
        half = round(width / dbu / 2)
        wide = lines.sized(-half).sized(half)

        # shielding stays off because a wide line shields itself: its own edges
        # coincide with the edges of the metal it is checked against
        pairs = metal.separation_check(
            wide, round(space / dbu), metrics=db.Region.Euclidian,
            min_projection=round(run / dbu) + 1, shielded=False)
        result.append((f"{name}_violations", pairs.polygons().merged().count()))
        if not pairs.is_empty():
            worst = min(pair.distance() for pair in pairs.each())
            result.append((f"{name}_worst_um", f"{worst * dbu:.3f}"))
    return result


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a flattened GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args()

    table = read_layer_table()
    layout, cell = load(args.gds, args.top)
    regions = flat_regions(layout, cell, table)
    if all(region.is_empty() for region in regions.values()):
        fail(f"cell {cell.name} has no shapes on the measured layers")

    chip = db.Region(cell.bbox())
    results = latchup(regions, chip, layout.dbu) + spacing(regions, layout.dbu)
    for name, value in results:
        print(f"{name} = {value}")

    counts = [value for name, value in results if name.endswith("_violations")]
    return 1 if any(counts) else 0


if __name__ == "__main__":
    sys.exit(main())
