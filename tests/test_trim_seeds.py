import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
specification = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(specification)
specification.loader.exec_module(trim)

NETS = ["vcc", "out", "xdut.curv2_on", "xdut.curv2_off", "xdut.xcurv2_n1", "xdut.slope0_on",
        "xdut.slope0_off", "xdut.xslope0.n1", "xdut.xs4_copy0"]
VALUES = [1.2, 0.55, 1e-9, 1.2, 0.02, 2e-9, 1.19, 0.03, 0.4]


def levels(text):
    return [float(line.split("=")[1]) for line in text.splitlines()]


def test_high_pins_take_their_rails():
    # curvature code 4 sets CURV2 alone, slope code 1 sets SLOPE0 alone
    got = levels(trim.code_seeds(NETS, VALUES, 1, 4))
    assert got == [1.2, 0.55, 1.2, 0.0, 0.0, 1.2, 0.0, 0.0, 0.4]


def test_code_zero_keeps_the_ramp():
    assert levels(trim.code_seeds(NETS, VALUES, 0, 0)) == VALUES


def test_negative_slope_sets_the_sign_pin_only_where_named():
    # slope -8 is 1000 in two's complement, so only SLOPE3 is high and no net here is its own
    assert levels(trim.code_seeds(NETS, VALUES, -8, 0)) == VALUES


def test_parameters_in_order():
    lines = trim.code_seeds(NETS, VALUES, 0, 1).splitlines()
    assert [line.split()[1] for line in lines] == [f"s{index}" for index in range(len(NETS))]


def test_count_mismatch_fails():
    with pytest.raises(trim.BenchError):
        trim.code_seeds(NETS[:-1], VALUES, 0, 0)


def test_seed_nets_read_from_the_include(tmp_path):
    include = tmp_path / "seeds.inc"
    include.write_text("* seeds\n.control\nset seed_nets = ( vcc out )\n"
                       "set seed_nets = ( $seed_nets xdut.pg xdut.ng )\n.endc\n")
    assert trim.seed_nets(include) == ["vcc", "out", "xdut.pg", "xdut.ng"]
