import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "cases" / "ctrl" / "cosim.sp"

# stimulus of the deck
VDD = 1.2
PERIOD = 30.5176e-6
FIRST_EDGE = 10e-6 + 50e-9
ALIVE_RISE = 100.05e-6
ALIVE_FALL = 500.05e-6
ALIVE_RETURN = 560.05e-6
LOAD_RISE = 800.05e-6

FAST_CYCLES = 3
SETTLE_CYCLES = 4
SYNC_CYCLES = 2
OUTPUTS = ["fast", "slope3", "slope2", "slope1", "slope0", "curv2", "curv1", "curv0", "ready"]


def edge(index):
    return FIRST_EDGE + index * PERIOD


def first_edge_after(time):
    return math.ceil((time - FIRST_EDGE) / PERIOD)


def crossings(time, voltage):
    high = voltage > VDD / 2
    steps = np.nonzero(np.diff(high.astype(int)))[0]
    return [(time[step + 1], int(high[step + 1])) for step in steps]


def expected():
    start = first_edge_after(ALIVE_RISE) + SYNC_CYCLES + FAST_CYCLES - 1
    fall = first_edge_after(ALIVE_FALL) + SYNC_CYCLES
    restart = first_edge_after(ALIVE_RETURN) + SYNC_CYCLES + FAST_CYCLES - 1
    load = first_edge_after(LOAD_RISE) + SYNC_CYCLES
    code = [(edge(load), 1)]
    return {
        "fast": [(edge(start), 0), (edge(fall), 1), (edge(restart), 0)],
        "ready": [(edge(start + SETTLE_CYCLES), 1), (edge(fall), 0),
                  (edge(restart + SETTLE_CYCLES), 1), (edge(load), 0),
                  (edge(load + SETTLE_CYCLES), 1)],
        "slope3": code, "slope2": [], "slope1": code, "slope0": code,
        "curv2": [], "curv1": code, "curv0": [],
    }


def test_cosim_sequence(tmp_path):
    subprocess.run(["make", "-s", "-C", str(ROOT), "logic"], check=True, timeout=120)
    shutil.copy(DECK, tmp_path / "cosim.sp")
    include = (ROOT / "benches" / "ctrl.inc").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "ctrl.inc").write_text(include)

    result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    for word in ("error", "warning", "impossible delay"):
        assert word not in log.lower(), log

    data = np.loadtxt(tmp_path / "cosim.dat")
    time = data[:, 0]
    assert time[-1] > 0.99e-3

    # fast from the operating point on, every other output low
    start = data[0, 3::2] > VDD / 2
    assert list(start) == [name == "fast" for name in OUTPUTS]

    for index, name in enumerate(OUTPUTS):
        found = crossings(time, data[:, 2 * index + 3])
        wanted = expected()[name]
        assert [level for _, level in found] == [level for _, level in wanted], name
        for (seen, _), (due, _) in zip(found, wanted):
            # bridge delay, 100 ns ramp and 10 kohm into 5 fF
            assert 0 <= seen - due < 0.3e-6, (name, seen, due)
