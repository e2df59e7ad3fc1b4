import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "ctrl"

specification = importlib.util.spec_from_file_location("ctrl_bench", ROOT / "benches" / "ctrl.py")
ctrl = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ctrl)

NAMES = ["checks", "failures"]
LOG = """cover: 85 fast ends, 24 late alive falls
gated clock: 828 edges of 60000, closed check on 59130 edges
checks = 299131
failures = 7
benches/ennor_ctrl_tb.sv:245: $finish called at 1831054680000 (1ps)
"""


# parsing

def test_known_answer():
    assert ctrl.parse_figures(LOG, NAMES) == {"checks": 299131, "failures": 7}


def test_missing_figure():
    with pytest.raises(ctrl.BenchError, match="failures"):
        ctrl.parse_figures(LOG.replace("failures = 7\n", ""), NAMES)


@pytest.mark.parametrize("line", ["failures = 7x", "failures =", "failures = 1.5", "fails = 0",
                                  "checks == 3"])
def test_garbled_line(line):
    with pytest.raises(ctrl.BenchError):
        ctrl.parse_figures(LOG + line + "\n", NAMES)


def test_figure_twice():
    with pytest.raises(ctrl.BenchError, match="twice"):
        ctrl.parse_figures(LOG + "failures = 0\n", NAMES)


def test_error_message():
    with pytest.raises(ctrl.BenchError):
        ctrl.parse_figures(LOG + "ERROR: benches/ennor_ctrl_tb.sv:80: bad code\n", NAMES)


# simulation

def test_crash(tmp_path):
    with pytest.raises(ctrl.BenchError, match="exited"):
        ctrl.simulate(CASES / "crash_tb.sv", NAMES, tmp_path, 60, "crash")


def test_compile_error(tmp_path):
    with pytest.raises(ctrl.BenchError, match="iverilog"):
        ctrl.simulate(CASES / "broken_tb.sv", NAMES, tmp_path, 60, "broken")


def test_timeout(tmp_path):
    with pytest.raises(ctrl.BenchError, match="did not end"):
        ctrl.simulate(CASES / "hang_tb.sv", NAMES, tmp_path, 2, "hang")


def test_ended_without_figure(tmp_path):
    with pytest.raises(ctrl.BenchError, match="no figure failures"):
        ctrl.simulate(CASES / "short_tb.sv", NAMES, tmp_path, 60, "short")


def test_benches_pass(tmp_path, capsys):
    assert ctrl.main(["bench", "--out", str(tmp_path)]) == 0
    assert ctrl.main(["reset", "--out", str(tmp_path)]) == 0
    figures = ctrl.parse_figures(capsys.readouterr().out, NAMES + ["unknown_outputs"])
    assert figures["failures"] == 0
    assert figures["checks"] >= 1000
    assert figures["unknown_outputs"] == 0


def test_planted_fault_caught(tmp_path):
    for folder in ("rtl", "benches", "tests"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests" / "faults" / "ctrl_alive_keeps_ready.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    vvp = tmp_path / "fault.vvp"
    sources = [tmp_path / "rtl" / "ennor_ctrl.sv", tmp_path / "rtl" / "ennor_ctrl_clock_gate.sv",
               ROOT / "benches" / "ennor_ctrl_tb.sv"]
    ctrl.compile_bench(sources, vvp)
    figures = ctrl.parse_figures(ctrl.run_bench(vvp, tmp_path / "fault.log", 600), NAMES)
    assert figures["failures"] > 0
