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
import numpy as np  # noqa: E402

# one ngspice thread a run, and this many runs at once
WORKERS = 3
RUN_TIMEOUT = 600

# the npn13G2 with its self-heating node can stop the seed ramp on a timestep error at the
# end of the supply ramp, and another time step gets past it
SEED_STEPS = ["2u", "1u", "5u"]
TIMESTEP_ERROR = re.compile(r"(?i)timestep too small")

CODE_PINS = ["slope0", "slope1", "slope2", "slope3", "curv0", "curv1", "curv2"]

SIMULATOR_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|aborted|timestep too small|no such vector|"
                              r"is not available|undefined parameter|transient op")

CIRCUIT = """vsup sup 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor

* codes through the controller's output resistance, on the supply's own ramp as the
* controller's outputs are, and the fast mode off as in the normal mode
{codes}
rfast fast 0 10k
calive alive 0 5f

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u"""

# one settled ramp at code 0 seeds the sweeps of every code
SEED = """.control
tran {step} 3m uic
let last = length(v(out)) - 1
let vref = v(out)[last]
let idd = -i(vsup)[last]
echo "vref idd" > {seed}
echo "$&vref $&idd" >> {seed}
echo "seed" > {nets}
foreach net $seed_nets
  let seed = v($net)[last]
  echo "$&seed" >> {nets}
end
.endc"""

SWEEP = """.control
{seeds}
reset
dc temp {start:g} {stop:g} {step:g}
let temp = "temp-sweep"
let vref = v(out)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata {data} temp vref idd
.endc"""

SEED_NETS = "trim_seed_nets.dat"
TEMPERATURE_STEP = 5
SEED_INCLUDE = ROOT / "benches" / "seeds.inc"


class BenchError(Exception):
    pass


def code_bits(slope, curvature):
    """Levels of the code pins, slope in two's complement with SLOPE3 as its sign."""
    slope_bits = [(slope >> bit) & 1 for bit in range(4)]
    curvature_bits = [(curvature >> bit) & 1 for bit in range(3)]
    return slope_bits + curvature_bits


def flat_top(netlist):
    """Whether the top level of the netlist holds only devices, as an extracted one does."""
    lines = [line.split() for line in netlist.read_text().lower().splitlines()]
    defined = {words[1] for words in lines if len(words) > 1 and words[0] == ".subckt"}
    inside = False
    for words in lines:
        if words and words[0] == ".subckt":
            inside = words[1] == "ennor"
        elif words and words[0].startswith(".ends"):
            inside = False
        elif inside and words and words[0].startswith("x"):
            if [word for word in words if "=" not in word][-1] in defined:
                return False
    return True


def seed_include(directory, netlist):
    """The seeds of the decks, with the inner nets named as the extracted top level names them."""
    if not flat_top(netlist):
        return SEED_INCLUDE
    path = directory / "trim_seeds.inc"
    flat = re.sub(r"xdut\.([\w.]+)", lambda found: "xdut." + found[1].replace(".", "_"), SEED_INCLUDE.read_text())
    path.write_text(flat)
    return path


def deck(header, netlist, seeds, slope, curvature, control):
    sources = []
    for pin, bit in zip(CODE_PINS, code_bits(slope, curvature)):
        sources.append(f"v{pin} {pin}_drive 0 dc {{vdd*{bit}}} pwl(0 0 10u {{vdd*{bit}}})")
        sources.append(f"r{pin} {pin}_drive {pin} 10k")
    lines = [
        f"ENNOR trim search, slope code {slope}, curvature code {curvature}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{seeds}"',
        "",
        CIRCUIT.format(codes="\n".join(sources)),
        "",
        control,
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_deck(directory, name, text):
    path, log = directory / f"{name}.sp", directory / f"{name}.log"
    path.write_text(text)
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} did not end within {RUN_TIMEOUT} s")
    return done.returncode, log.read_text(errors="replace")


def check_log(name, status, text):
    if status != 0:
        raise BenchError(f"ngspice stopped with status {status} on {name}.sp, see {name}.log")
    found = SIMULATOR_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        raise BenchError(f"{name}.sp: ngspice: {line}")


def seed(directory, header, netlist, include):
    """The settled node voltages of a ramp at code 0, as alterparam lines."""
    for step in SEED_STEPS:
        control = SEED.format(step=step, seed=measure.TRIM_SEED_FILE, nets=SEED_NETS)
        status, text = run_deck(directory, "trim_seed", deck(header, netlist, include, 0, 0, control))
        if not TIMESTEP_ERROR.search(text):
            break
    check_log("trim_seed", status, text)
    return measure.read_table(directory, SEED_NETS, ["seed"])["seed"]


def seed_nets(include):
    """The nets of the seeds, in the order of their parameters."""
    nets = []
    for found in re.finditer(r"set seed_nets = \(([^)]*)\)", Path(include).read_text()):
        nets += [net for net in found[1].split() if net != "$seed_nets"]
    return nets


def code_seeds(nets, values, slope, curvature):
    """alterparam lines of the seeds, with the input cell of every high pin on its rails."""
    # the ramp at code 0 leaves a high pin's ON at VSS and OFF at VDD, and as seeds those
    # stopped the operating point at tt on a NaN in the npn13G2
    if len(nets) != len(values):
        raise BenchError(f"{len(values)} seed values for {len(nets)} seed nets")
    supply = values[nets.index("vcc")]
    levels = list(values)
    for pin, bit in zip(CODE_PINS, code_bits(slope, curvature)):
        if not bit:
            continue
        for index, net in enumerate(nets):
            if net in (f"xdut.{pin}_on", f"xdut.{pin}_off"):
                levels[index] = supply if net.endswith("_on") else 0.0
            elif re.fullmatch(rf"xdut\.x{pin}[._]\w+", net):
                levels[index] = 0.0
    return "\n".join(f"alterparam s{index} = {value:.9g}" for index, value in enumerate(levels))


def sweep_ends(celsius):
    """The sweep starts at the end nearer the seed's temperature, because a first point 70 C
    away from the seeds failed its operating point at fast on the extracted netlist."""
    ends = (measure.TRIM_START, measure.TRIM_STOP)
    if abs(celsius - measure.TRIM_STOP) < abs(celsius - measure.TRIM_START):
        ends = ends[::-1]
    return ends[0], ends[1], TEMPERATURE_STEP if ends[1] > ends[0] else -TEMPERATURE_STEP


def simulate(directory, header, netlist, include, seeds, celsius, pair):
    name = f"trim_{measure.trim_label(*pair)}"
    start, stop, step = sweep_ends(celsius)
    lines = code_seeds(seed_nets(include), seeds, *pair)
    control = SWEEP.format(seeds=lines, start=start, stop=stop, step=step, data=measure.trim_file(*pair))
    check_log(name, *run_deck(directory, name, deck(header, netlist, include, *pair, control)))


def search(directory, header, netlist, celsius):
    # slope codes at curvature 0, curvature codes at the flattest of them, then the predicted pair
    include = seed_include(directory, netlist)
    seeds = seed(directory, header, netlist, include)
    problems = measure.trim_seed_problems(directory)
    if problems:
        return problems
    with ThreadPoolExecutor(WORKERS) as pool:
        for phase in range(3):
            pairs, problems = measure.trim_plan(directory, phase)
            if problems:
                return problems
            for result in [pool.submit(simulate, directory, header, netlist, include, seeds, celsius, pair)
                           for pair in pairs]:
                result.result()
    return []


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"trim: error: no corner from signoff: {error}", file=sys.stderr)
        return 2

    try:
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            problems = search(directory, header, netlist, celsius)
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
        if not np.isfinite(value):
            print(f"trim: error: {name} is not a finite number", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {float(value):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
