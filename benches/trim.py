#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

# one ngspice thread a run, and this many runs at once
WORKERS = 3
RUN_TIMEOUT = 600

CODE_PINS = ["slope0", "slope1", "slope2", "slope3", "curv0", "curv1", "curv2"]

SIMULATOR_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|aborted|timestep too small|no such vector|"
                              r"is not available|undefined parameter|transient op")

CIRCUIT = """vsup sup 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor

* codes through the controller's output resistance, the fast mode off as in the normal mode
{codes}
rfast fast 0 10k
calive alive 0 5f

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u"""

CONTROL = """.control
* seed the operating point from a settled ramp at these codes
tran 2u 3m uic
let last = length(v(out)) - 1
let vref = v(out)[last]
let idd = -i(vsup)[last]
echo "vref idd" > {seed}
echo "$&vref $&idd" >> {seed}
let index = 0
foreach net $seed_nets
  let seed = v($net)[last]
  alterparam s$&index = $&seed
  let index = index + 1
end
reset

* the first point of the sweep solves from the seeds
dc temp {start:g} {stop:g} 5
let temp = "temp-sweep"
let vref = v(out)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata {data} temp vref idd
.endc"""


class BenchError(Exception):
    pass


def code_bits(slope, curvature):
    """Levels of the code pins, slope in two's complement with SLOPE3 as its sign."""
    slope_bits = [(slope >> bit) & 1 for bit in range(4)]
    curvature_bits = [(curvature >> bit) & 1 for bit in range(3)]
    return slope_bits + curvature_bits


def deck(header, netlist, slope, curvature):
    sources = []
    for pin, bit in zip(CODE_PINS, code_bits(slope, curvature)):
        sources.append(f"v{pin} {pin}_drive 0 dc {{vdd*{bit}}}")
        sources.append(f"r{pin} {pin}_drive {pin} 10k")
    lines = [
        f"ENNOR trim search, slope code {slope}, curvature code {curvature}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "benches" / "seeds.inc"}"',
        "",
        CIRCUIT.format(codes="\n".join(sources)),
        "",
        CONTROL.format(seed=measure.trim_seed_file(slope, curvature), data=measure.trim_file(slope, curvature),
                       start=measure.TRIM_START, stop=measure.TRIM_STOP),
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(directory, header, netlist, pair):
    name = f"trim_{measure.trim_label(*pair)}"
    path = directory / f"{name}.sp"
    path.write_text(deck(header, netlist, *pair))
    log = directory / f"{name}.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} did not end within {RUN_TIMEOUT} s")
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with status {done.returncode} on {path.name}, see {log.name}")
    found = SIMULATOR_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        raise BenchError(f"{path.name}: ngspice: {line}")


def search(directory, header, netlist):
    # slope codes at curvature 0, curvature codes at the flattest of them, then the predicted pair
    with ThreadPoolExecutor(WORKERS) as pool:
        for phase in range(3):
            pairs, problems = measure.trim_plan(directory, phase)
            if problems:
                return problems
            for result in [pool.submit(simulate, directory, header, netlist, pair) for pair in pairs]:
                result.result()
    return []


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"trim: error: no corner from signoff: {error}", file=sys.stderr)
        return 2

    try:
        with measure.np.errstate(divide="raise", invalid="raise", over="raise"):
            problems = search(directory, header, netlist)
            figures, more = measure.trim(directory) if not problems else ([], [])
    except (BenchError, measure.MeasureError, FloatingPointError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    # a run that left the working windows voids the search
    problems += more
    if problems:
        for problem in problems:
            print(f"trim: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not measure.np.isfinite(value):
            print(f"trim: error: {name} is not a finite number", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {float(value):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
