import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

LAYERS = {
    "activ": (1, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal5": (67, 0), "topmetal2": (134, 0), "ind": (27, 0), "text": (63, 0),
}

# name, layer, width above, run above, minimum space, width of the narrow line
SPACING = [
    ("metal1_wide_space", "metal1", 0.3, 1.0, 0.22, 0.16),
    ("metal1_very_wide_space", "metal1", 10.0, 10.0, 0.6, 1.0),
    *[(f"metal{n}_wide_space", f"metal{n}", 0.39, 1.0, 0.24, 0.2) for n in range(2, 6)],
    *[(f"metal{n}_very_wide_space", f"metal{n}", 10.0, 10.0, 0.6, 1.0) for n in range(2, 6)],
    ("topmetal2_wide_space", "topmetal2", 5.0, 50.0, 5.0, 2.0),
]
SPACING_IDS = [rule[0] for rule in SPACING]
COUNTS = {"lu_b_violations"} | {f"{rule[0]}_violations" for rule in SPACING}


def draw(path, shapes, top="ennor"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options, env=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options],
        capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = value
    return result.returncode, figures


# latch-up

def tie(x):
    return [("activ", (x, 0, x + 2, 40)), ("psd", (x - 0.1, -0.1, x + 2.1, 40.1))]


def nplus(near, far):
    left, right = sorted((near, far))
    return [("activ", (left, 19, right, 20)), ("nsd", (left - 0.1, 18.9, right + 0.1, 20.1))]


@pytest.mark.parametrize("side", [1, -1], ids=["right", "left"])
@pytest.mark.parametrize("distance, violations", [(19.0, 0), (21.0, 1)])
def test_latchup_reach(tmp_path, side, distance, violations):
    # the tie spans x 0 to 2, so its edge facing the N+ area is at 2 or 0
    edge = 2 if side > 0 else 0
    shapes = tie(0) + nplus(edge + side * (distance - 1), edge + side * distance)
    code, figures = run(draw(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == str(violations)
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(distance, abs=0.002)
    assert code == (1 if violations else 0)
    assert COUNTS <= figures.keys()


@pytest.mark.parametrize("first, second", [(12.0, 17.0), (17.0, 12.0)])
def test_latchup_worst_of_two(tmp_path, first, second):
    shapes = tie(0) + nplus(2 + first - 1, 2 + first) + nplus(-second + 1, -second)
    code, figures = run(draw(tmp_path / "lu.gds", shapes))
    assert code == 0
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(17.0, abs=0.002)


def test_latchup_counts_every_part(tmp_path):
    shapes = tie(0) + nplus(3, 23)
    code, figures = run(draw(tmp_path / "lu.gds", shapes))
    assert code == 1
    assert figures["lu_b_violations"] == "1"
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(21.0, abs=0.002)


def test_latchup_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0) + nplus(6, 7) + [("nwell", (-1, -1, 3, 41))]
    code, figures = run(draw(tmp_path / "lu.gds", shapes))
    assert code == 1
    assert figures["lu_b_violations"] == "1"
    assert "lu_b_worst_distance_um" not in figures


def test_latchup_ignores_nplus_in_nwell(tmp_path):
    shapes = tie(0) + nplus(30, 31) + [("nwell", (28, 17, 33, 22))]
    code, figures = run(draw(tmp_path / "lu.gds", shapes))
    assert code == 0
    assert figures["lu_b_violations"] == "0"


def test_latchup_sees_ties_in_subcells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ennor")
    child = layout.create_cell("ennor_tie")
    for layer, box in tie(0):
        child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for layer, box in nplus(31, 32):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(11, 0))))
    path = tmp_path / "lu.gds"
    layout.write(str(path))
    code, figures = run(path)
    assert code == 0
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(19.0, abs=0.002)


# wide-metal spacing

def beside(layer, wide_width, space, narrow_width, run, wide_first=True, length=None):
    length = length or 2 * run + 2
    wide = (wide_width, 0, length)
    narrow = (narrow_width, 1, 1 + run)
    shapes, x = [], 0
    for width, bottom, top in (wide, narrow) if wide_first else (narrow, wide):
        shapes.append((layer, (x, bottom, x + width, top)))
        x += width + space
    return shapes


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("offset, violations", [(-0.01, 1), (0.01, 0)], ids=["under", "over"])
@pytest.mark.parametrize("name, layer, width, run, space, narrow", SPACING, ids=SPACING_IDS)
def test_spacing_limit(tmp_path, name, layer, width, run, space, narrow, offset, violations, wide_first):
    shapes = beside(layer, width + 0.01, space + offset, narrow, run + 0.1, wide_first)
    code, figures = run_checked(tmp_path, shapes)
    assert figures[f"{name}_violations"] == str(violations)
    assert code == (1 if violations else 0)
    if violations:
        assert float(figures[f"{name}_worst_um"]) == pytest.approx(space + offset, abs=0.0005)
    assert COUNTS <= figures.keys()


@pytest.mark.parametrize("name, layer, width, run, space, narrow", SPACING, ids=SPACING_IDS)
def test_spacing_line_at_width_is_not_wide(tmp_path, name, layer, width, run, space, narrow):
    shapes = beside(layer, width, space - 0.01, narrow, run + 0.1)
    code, figures = run_checked(tmp_path, shapes)
    assert code == 0
    assert figures[f"{name}_violations"] == "0"


@pytest.mark.parametrize("shortfall", [0.1, 0.0], ids=["below", "at"])
@pytest.mark.parametrize("name, layer, width, run, space, narrow", SPACING, ids=SPACING_IDS)
def test_spacing_short_run(tmp_path, name, layer, width, run, space, narrow, shortfall):
    shapes = beside(layer, width + 0.01, space - 0.01, narrow, run - shortfall)
    code, figures = run_checked(tmp_path, shapes)
    assert code == 0
    assert figures[f"{name}_violations"] == "0"


def test_spacing_run_of_0p9_um(tmp_path):
    shapes = beside("metal1", 0.31, 0.2, 0.16, 0.9)
    code, figures = run_checked(tmp_path, shapes)
    assert code == 0
    assert figures["metal1_wide_space_violations"] == "0"


@pytest.mark.parametrize("name, layer, width, run, space, narrow", SPACING, ids=SPACING_IDS)
def test_spacing_two_wide_lines(tmp_path, name, layer, width, run, space, narrow):
    shapes = beside(layer, width + 0.01, space - 0.01, width + 0.01, run + 0.1)
    code, figures = run_checked(tmp_path, shapes)
    assert code == 1
    assert figures[f"{name}_violations"] == "1"


@pytest.mark.parametrize("left, right", [(0.2, 0.21), (0.21, 0.2)])
def test_spacing_worst_of_two(tmp_path, left, right):
    shapes = [
        ("metal1", (0, 1, 0.16, 3)),
        ("metal1", (0.16 + left, 0, 0.47 + left, 4)),
        ("metal1", (0.47 + left + right, 1, 0.63 + left + right, 3)),
    ]
    code, figures = run_checked(tmp_path, shapes)
    assert code == 1
    assert figures["metal1_wide_space_violations"] == "2"
    assert figures["metal1_wide_space_worst_um"] == "0.200"


def test_spacing_topmetal2_inductor_is_not_wide(tmp_path):
    shapes = beside("topmetal2", 5.01, 4.99, 2.0, 50.1) + [("ind", (-1, -1, 6, 103))]
    code, figures = run_checked(tmp_path, shapes)
    assert code == 0
    assert figures["topmetal2_wide_space_violations"] == "0"


def run_checked(tmp_path, shapes):
    code, figures = run(draw(tmp_path / "metal.gds", shapes))
    assert code in (0, 1)
    return code, figures


# inputs that cannot be measured

def test_missing_gds(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code == 2
    assert not figures


@pytest.mark.parametrize("content", [b"", b"not a layout\n", None], ids=["empty", "text", "truncated"])
def test_garbled_gds(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content is None:
        draw(path, tie(0) + nplus(5, 6))
        content = path.read_bytes()[:120]
    path.write_bytes(content)
    code, figures = run(path)
    assert code == 2
    assert not figures


def test_missing_top_cell(tmp_path):
    code, figures = run(draw(tmp_path / "lu.gds", tie(0)), "--top", "ennor_absent")
    assert code == 2
    assert not figures


def test_empty_layout(tmp_path):
    code, figures = run(draw(tmp_path / "empty.gds", []))
    assert code == 2
    assert not figures


def test_nothing_on_measured_layers(tmp_path):
    code, figures = run(draw(tmp_path / "text.gds", [("text", (0, 0, 1, 1))]))
    assert code == 2
    assert not figures


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("ennor", "ennor_spare"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*LAYERS["metal1"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run(path)[0] == 2
    assert run(path, "--top", "ennor_spare")[0] == 0


def test_missing_layer_table(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, figures = run(draw(tmp_path / "lu.gds", tie(0)), env=env)
    assert code == 2
    assert not figures
