#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# the root goes ahead of this script's folder, so that the package model is found and not this file
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import model  # noqa: E402
from measure import IDD_MAX, IDD_MIN, VBE_MAX, VBE_MIN, VREF_MAX, VREF_MIN  # noqa: E402
from seeds import UNSEEDED  # noqa: E402
from model import Contribution, Device, ModelError  # noqa: E402

# temperature sweep, seed run and noise band
SWEEP_START = 0
SWEEP_STOP = 70
SWEEP_STEP = 5
SEED_RUN = "2u 3m"
NOISE_POINTS = 20

# shifts for the sensitivities and the gains
THRESHOLD_SHIFT = 1e-3
AREA_SHIFT = 0.02
FEED_SHIFT = 1e-3

# working windows, beside those of the other benches
IQ_MIN = 1e-9
IQ_MAX = 30e-9
BLOCK_IDD_MIN = 5e-9
PAIR_CURRENT_MIN = 0.1e-9

# an operating point further than this from the settled seed run is another state
SEED_AGREEMENT = 1e-3

# a shift that moves a block output or the supply current this far has left the linear range
SHIFT_REACH = 20e-3
SHIFT_IDD_REACH = 0.5

# the feed is a polynomial of temperature that must follow the model this closely
FEED_FIT = 1e-6

GROUND = {"0", "gnd"}
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
NPN = "npn13g2"
TOP = "ennor"
BLOCK_CELLS = ["ennor_bias", "ennor_start", "ennor_ctat", "ennor_buffer", "ennor_divider", "ennor_ptat_p",
               "ennor_ptat_n"]

# every block run names its instances as the top level does
BLOCKS = {"xbias": "bias", "xstart": "bias", "xctat": "ctat", "xbuf": "buffer", "xdiv": "divider",
          "xs1": "s1", "xs2": "s2", "xs3": "s3", "xs4": "s4"}

# input and diode device of the stage cells
PAIR_INPUT = "xin"
PAIR_DIODE = "xdi"

# ngspice names the plots that a run makes first, which hold its results
POINT_PLOT = "unknown1"
DEVICE_PLOT = "unknown2"
DEVICE_COLUMNS = ["width", "length", "gm", "ids", "plus", "minus", "plus_idd", "minus_idd"]

SUPPLY = """vsup sup 0 dc {{vdd}}{ac} pwl(0 0 10u {{vdd}})
rsup sup vcc 1k"""

BIAS = """xbias vcc 0 pg pc ng vr 0 vcc ennor_bias
xstart vcc 0 pg pc ng vr alive ennor_start"""

WHOLE = "xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor"

FEED = """* feed at the model's level of this input
bfeed level 0 v = {level}
vin feed level dc 0 ac 1
rin feed {node} 1k"""

LOAD = """* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u"""

# both trim codes at 0: the curvature bits of a pmos stage low, and the on and off lines of
# each slope bit of the nmos stage low and high
PMOS_STAGE = "0 0 0 ennor_ptat_p"
NMOS_STAGE = "0 vcc 0 vcc 0 vcc 0 ennor_ptat_n k=2"

STAGES = [
    (PMOS_STAGE, f"xload vcc 0 pg pc ng out next {PMOS_STAGE}"),
    (PMOS_STAGE, f"xload vcc 0 pg pc ng out next {PMOS_STAGE}"),
    (PMOS_STAGE, f"xload vcc 0 pg pc ng out next {NMOS_STAGE}"),
    (NMOS_STAGE, LOAD),
]

SIMULATOR_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|aborted|timestep too small|no such vector|"
                              r"is not available|undefined parameter|transient op")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class BenchError(Exception):
    pass


# netlists

def subcircuits(text):
    """Ports and device lines of each subcircuit in lower case. The first definition holds, as in ngspice."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = None
            if words[1] not in cells:
                current = cells[words[1]] = {"ports": [word for word in words[2:] if "=" not in word], "devices": []}
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and not words[0].startswith("."):
            current["devices"].append(words)
    return cells


def device_nets(words):
    if words[0][0] == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1], plain[-1]
    if words[0][0] in "bcrv":
        return words[1:3], None
    raise BenchError(f"device {words[0]} is of no kind this bench reads")


@dataclass
class Placement:
    nets: list = field(default_factory=list)
    devices: list = field(default_factory=list)


def place(cells, lines, placement, prefix="", ports=None, block=None):
    """Walk the devices below a deck or an instance and collect every net and device by its full name."""
    ports = ports or {}

    def full(net):
        outside = ports.get(net, f"{prefix}{net}")
        return "0" if net in GROUND or outside in GROUND else outside

    for words in lines:
        local, child = device_nets(words)
        for net in map(full, local):
            if net != "0" and net not in placement.nets:
                placement.nets.append(net)
        name = f"{prefix}{words[0]}"
        owner = block or BLOCKS.get(words[0])
        if child in MOS:
            placement.devices.append((f"n.{name}.n{child}", MOS[child], owner))
        elif child == NPN:
            placement.devices.append((f"q.{name}.q{child}", "npn", owner))
        elif child in cells:
            cell = cells[child]
            if len(local) != len(cell["ports"]):
                raise BenchError(f"{name} has {len(local)} nets, {child} has {len(cell['ports'])} ports")
            place(cells, cell["devices"], placement, f"{name}.", dict(zip(cell["ports"], map(full, local))), owner)


def read_cells(path, what):
    try:
        return subcircuits(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {what}: {error.strerror}")


def read_netlists(netlist):
    """The cells of the netlist from signoff, and the schematic of every block that it lacks.

    A configuration that lists the drawn top level alone gives its extracted netlist and nothing else."""
    cells = read_cells(netlist, "the netlist")
    if TOP not in cells:
        raise BenchError(f"the netlist holds no {TOP}")
    includes = [netlist]
    for block in BLOCK_CELLS:
        if block not in cells:
            path = ROOT / "cells" / f"{block}.spice"
            found = read_cells(path, path.name)
            if block not in found:
                raise BenchError(f"{path.name} holds no {block}")
            cells[block] = found[block]
            includes.append(path)
    return cells, includes


# decks

@dataclass
class Deck:
    """A run of some blocks with the bias. Its probes include the output, "output", and the supply current, "idd"."""

    name: str
    title: str
    circuit: str
    output: str
    probes: dict
    blocks: tuple = ()
    feed: bool = False
    noise_source: str = "vin"
    stage: str = None

    def scalars(self):
        names = [f"{phase}_{probe}" for phase in ("seed", "op") for probe in self.probes]
        return names + (["gain_plus", "gain_minus"] if self.feed else [])


def polynomial(curve):
    """A Curve as an expression of the simulator's temperature."""
    return " + ".join(f"({coefficient:.12e})" + "*(temper-27)" * power
                      for power, coefficient in enumerate(curve.coefficients))


def feed_curve(level):
    celsius = np.linspace(SWEEP_START - 5, SWEEP_STOP + 5, 81)
    curve = model.Curve.fit(celsius, level(celsius), 4)
    if np.max(np.abs(curve(celsius) - level(celsius))) > FEED_FIT:
        raise BenchError("the model's level of an input is not smooth enough for the feed")
    return curve


def ctat_deck():
    circuit = "\n".join([
        SUPPLY.format(ac=" ac 1"), BIAS,
        "* meter on the bipolar current",
        "vq vcc ctat_supply dc 0",
        "xctat ctat_supply 0 pg pc vbe ennor_ctat",
        "* follower input as load",
        "xload vcc 0 ng vbe top top ennor_buffer",
    ])
    probes = {"output": "v(vbe)", "iq": "i(vq)", "idd": "-i(vsup)"}
    return Deck("model_ctat", "ENNOR model: bias and bipolar", circuit, "vbe", probes, ("ctat",), noise_source="vsup")


def follower_deck(vbe):
    circuit = "\n".join([
        SUPPLY.format(ac=""), BIAS,
        FEED.format(level=polynomial(feed_curve(vbe)), node="vbe"),
        "xbuf vcc 0 ng vbe top top ennor_buffer",
        "xdiv top mid 0 ennor_divider",
        "* first stage as load",
        f"xload vcc 0 pg pc ng mid next {PMOS_STAGE}",
    ])
    probes = {"output": "v(mid)", "vbe": "v(vbe)", "top": "v(top)", "idd": "-i(vsup)"}
    return Deck("model_follower", "ENNOR model: follower and divider", circuit, "mid", probes, ("buffer", "divider"),
                feed=True)


def stage_deck(index, level):
    cell, load = STAGES[index - 1]
    circuit = "\n".join([
        SUPPLY.format(ac=""), BIAS,
        FEED.format(level=polynomial(feed_curve(level)), node="in"),
        f"xs{index} vcc 0 pg pc ng in out {cell}",
        "* next stage as load",
        load,
    ])
    probes = {"output": "v(out)", "input": "v(in)", "idd": "-i(vsup)"}
    return Deck(f"model_s{index}", f"ENNOR model: stage {index}", circuit, "out", probes, (f"s{index}",), feed=True,
                stage=f"s{index}")


def whole_deck():
    circuit = "\n".join([SUPPLY.format(ac=""), WHOLE, (ROOT / "benches/normal_mode.inc").read_text(), LOAD])
    probes = {"output": "v(out)", "idd": "-i(vsup)"}
    return Deck("model_whole", "ENNOR model: the whole reference", circuit, "out", probes)


def pair_devices(devices, stage):
    found = {}
    for name, kind, block in devices:
        for role, probe in ((PAIR_INPUT, "ids_in"), (PAIR_DIODE, "ids_di")):
            if block == stage and f".{role}." in name:
                found[probe] = (name, kind)
    if len(found) != 2:
        raise BenchError(f"stage {stage} has no input and diode device named {PAIR_INPUT} and {PAIR_DIODE}")
    return found


def sweep_probes(deck, devices):
    if not deck.stage:
        return dict(deck.probes)
    return deck.probes | {probe: f"@{name}[ids]" for probe, (name, _) in pair_devices(devices, deck.stage).items()}


def seeding(nets):
    lines = []
    for start in range(0, len(nets), 8):
        lines.append(".param " + " ".join(f"s{index}=0" for index in range(start, min(start + 8, len(nets)))))
    for start in range(0, len(nets), 4):
        lines.append(".nodeset " + " ".join(f"v({net})={{s{index}}}"
                                             for index, net in enumerate(nets[start:start + 4], start)))
    return lines


def seed_list(nets):
    lines = []
    for start in range(0, len(nets), 8):
        chunk = " ".join(nets[start:start + 8])
        lines.append(f"set seed_nets = ( {chunk} )" if start == 0 else f"set seed_nets = ( $seed_nets {chunk} )")
    return lines


def shifted(devices):
    """The parameter that each device's mismatch moves, its nominal value and the shift."""
    for name, kind, _ in devices:
        if kind == "npn":
            yield name, "area", 1.0, AREA_SHIFT
        else:
            yield name, "delvto", 0.0, THRESHOLD_SHIFT


def control(deck, devices, nets):
    output = f"v({deck.output})"
    lines = [".control", *seed_list(nets), "set wr_singlescale", "set wr_vecnames"]

    # result plots
    lines += ["setplot new"] + [f"let {name} = vector(1)" for name in deck.scalars()]
    if devices:
        lines += ["setplot new"] + [f"let {name} = vector({len(devices)}) * 0" for name in DEVICE_COLUMNS]

    # seed the operating point from a settled ramp at this corner
    lines += [f"tran {SEED_RUN} uic", f"let last = length({output}) - 1"]
    lines += [f"let {POINT_PLOT}.seed_{probe}[0] = ({expression})[last]" for probe, expression in deck.probes.items()]
    lines += ["let index = 0", "foreach net $seed_nets", "  let seed = v($net)[last]",
              "  alterparam s$&index = $&seed", "  let index = index + 1", "end", "reset"]

    lines += ["op"] + [f"let {POINT_PLOT}.op_{probe}[0] = {expression}" for probe, expression in deck.probes.items()]
    for index, (name, kind, _) in enumerate(devices):
        if kind != "npn":
            for column, parameter in (("width", "w"), ("length", "l"), ("gm", "gm"), ("ids", "ids")):
                lines.append(f"let {DEVICE_PLOT}.{column}[{index}] = @{name}[{parameter}]")

    # gain from the feed
    if deck.feed:
        for sign, vector in ((1, "gain_plus"), (-1, "gain_minus")):
            lines += [f"alter vin dc = {sign * FEED_SHIFT:g}", "op", f"let {POINT_PLOT}.{vector}[0] = {output}"]
        lines += ["alter vin dc = 0"]

    # mismatch shifts, one device at a time
    for index, (name, parameter, nominal, shift) in enumerate(shifted(devices)):
        for sign, column in ((1, "plus"), (-1, "minus")):
            lines += [f"alter @{name}[{parameter}] = {nominal + sign * shift:g}", "op",
                      f"let {DEVICE_PLOT}.{column}[{index}] = {output}",
                      f"let {DEVICE_PLOT}.{column}_idd[{index}] = -i(vsup)"]
        lines.append(f"alter @{name}[{parameter}] = {nominal:g}")

    # noise
    # a summary at every point gives each device's spectrum, in the plot before the integrated one
    if devices:
        spectra = " ".join(f"onoise_{name}" for name, _, _ in devices)
        lines += [f"noise {output} {deck.noise_source} dec {NOISE_POINTS} "
                  f"{model.noise.BAND_LOW:g} {model.noise.BAND_HIGH:g} 1",
                  "setplot previous", f"wrdata {deck.name}_noise.dat onoise_spectrum {spectra}"]

    # temperature sweep from a fresh operating point
    sweep = sweep_probes(deck, devices)
    saved = " ".join(expression for expression in sweep.values() if expression.startswith("@"))
    lines += ["op"] + ([f"save all {saved}"] if saved else [])
    lines += [f"dc temp {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}", 'let temp = "temp-sweep"']
    lines += [f"let {probe} = {expression}" for probe, expression in sweep.items()]
    lines += [f"wrdata {deck.name}_sweep.dat temp {' '.join(sweep)}"]

    lines += [f"setplot {POINT_PLOT}", f"wrdata {deck.name}_point.dat {' '.join(deck.scalars())}"]
    if devices:
        lines += [f"setplot {DEVICE_PLOT}", f"wrdata {deck.name}_devices.dat {' '.join(DEVICE_COLUMNS)}"]
    return lines + [".endc"]


def seeded(net):
    """Every net but the floating inner nodes of the trim banks, named as a schematic (xs1.leak0)
    or an extracted top level (xs1_leak0) names them."""
    local = net.split(".")[-1]
    return not any(local == name or local.endswith(f"_{name}") for names in UNSEEDED.values() for name in names)


def write_deck(deck, cells, includes, directory):
    circuit = [line.split() for line in deck.circuit.lower().splitlines() if line and not line.startswith("*")]
    placement = Placement()
    place(cells, circuit, placement)
    devices = [device for device in placement.devices if deck.blocks and device[2] in (*deck.blocks, "bias")]
    nets = [net for net in placement.nets if seeded(net)]
    lines = [deck.title, *(f'.include "{path}"' for path in includes), *seeding(nets), deck.circuit]
    lines += control(deck, devices, nets) + [".end", ""]
    path = Path(directory) / f"{deck.name}.sp"
    path.write_text("\n".join(lines))
    return path, devices


def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with status {done.returncode} on {path.name}, see {log.name}")
    found = SIMULATOR_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        raise BenchError(f"{path.name}: ngspice: {line}")


# data

def read_table(directory, name, columns, rows=None):
    """A wrdata file by column. The first column is the scale and may repeat a vector's name."""
    try:
        lines = [line for line in (Path(directory) / name).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {name}: {error.strerror}")
    if len(lines) < 2:
        raise BenchError(f"{name} holds no data")
    header = lines[0].split()
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{name} line {number} has {len(fields)} fields, the header has {len(header)}")
        if not all(NUMBER.fullmatch(value) for value in fields):
            raise BenchError(f"{name} line {number} holds a field that is not a number")
        data.append([float(value) for value in fields])
    values = np.array(data)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{name} holds a value out of range")
    if rows is not None and len(data) != rows:
        raise BenchError(f"{name} has {len(data)} rows, {rows} expected")

    table = {column: values[:, index] for index, column in enumerate(header[1:], start=1)}
    table.setdefault(header[0], values[:, 0])
    missing = [column for column in columns if column not in table]
    if missing:
        raise BenchError(f"{name} has no column {missing[0]}")
    return table


def sweep_points():
    return np.arange(SWEEP_START, SWEEP_STOP + SWEEP_STEP / 2, SWEEP_STEP)


def check_window(problems, where, values, low, high):
    values = np.atleast_1d(values)
    if np.min(values) < low or np.max(values) > high:
        problems.append(f"{where} spans {np.min(values):.6g} to {np.max(values):.6g}, outside {low:g} to {high:g}")


@dataclass
class BlockRun:
    deck: Deck
    devices: list
    point: dict
    sweep: dict
    table: dict = None
    frequency: np.ndarray = None
    spectra: dict = None

    def gain(self):
        return (self.point["gain_plus"][0] - self.point["gain_minus"][0]) / (2 * FEED_SHIFT)

    def sensitivities(self):
        shifts = np.array([shift for *_, shift in shifted(self.devices)])
        return (self.table["plus"] - self.table["minus"]) / (2 * shifts)


def read_run(directory, deck, devices):
    name = deck.name
    point = read_table(directory, f"{name}_point.dat", deck.scalars(), rows=1)
    sweep = read_table(directory, f"{name}_sweep.dat", ["temp", *sweep_probes(deck, devices)], rows=len(sweep_points()))
    if not np.allclose(sweep["temp"], sweep_points()):
        raise BenchError(f"{name}_sweep.dat does not run from {SWEEP_START} to {SWEEP_STOP} C in {SWEEP_STEP} C steps")
    run = BlockRun(deck, devices, point, sweep)
    if devices:
        run.table = read_table(directory, f"{name}_devices.dat", DEVICE_COLUMNS, rows=len(devices))
        spectra = read_table(directory, f"{name}_noise.dat",
                             ["frequency", "onoise_spectrum", *(f"onoise_{device}" for device, _, _ in devices)])
        run.frequency = spectra["frequency"]
        run.spectra = {device: spectra[f"onoise_{device}"] for device, _, _ in devices}
    return run


def check_run(run):
    name, point = run.deck.name, run.point
    problems = []
    settled, operating = point["seed_output"][0], point["op_output"][0]
    if abs(operating - settled) > SEED_AGREEMENT:
        problems.append(f"{name}: the operating point puts {run.deck.output} at {operating:.6g} V, "
                        f"the settled seed run at {settled:.6g} V")
    low = IDD_MIN if not run.devices else BLOCK_IDD_MIN
    for phase in ("seed", "op"):
        check_window(problems, f"{name} {phase} idd", point[f"{phase}_idd"], low, IDD_MAX)
    check_window(problems, f"{name} swept idd", run.sweep["idd"], low, IDD_MAX)
    if run.devices:
        reach = np.abs(np.concatenate([run.table["plus"], run.table["minus"]]) - operating)
        if np.max(reach) > SHIFT_REACH:
            problems.append(f"{name}: a mismatch shift moves {run.deck.output} by {np.max(reach) * 1e3:.3g} mV")
        supply = np.concatenate([run.table["plus_idd"], run.table["minus_idd"]]) / point["op_idd"][0] - 1
        if np.max(np.abs(supply)) > SHIFT_IDD_REACH:
            problems.append(f"{name}: a mismatch shift moves the supply current by {np.max(np.abs(supply)):.0%}")
    return problems


def run_deck(deck, cells, includes, directory, windows=()):
    """Simulate a deck and read it back, or fail when its data are missing or its circuit left the working state."""
    path, devices = write_deck(deck, cells, includes, directory)
    simulate(path)
    run = read_run(directory, deck, devices)
    problems = check_run(run)
    for probe, low, high in windows:
        for phase in ("seed", "op"):
            check_window(problems, f"{deck.name} {phase} {probe}", run.point[f"{phase}_{probe}"], low, high)
        check_window(problems, f"{deck.name} swept {probe}", run.sweep[probe], low, high)
    if problems:
        raise BenchError("; ".join(problems))
    return run


# the model from the runs

def stage_model(run):
    pair = pair_devices(run.devices, run.deck.stage)
    rows = {name: position for position, (name, _, _) in enumerate(run.devices)}
    (input_name, kind), (diode_name, _) = pair["ids_in"], pair["ids_di"]
    input_size = run.table["width"][rows[input_name]] / run.table["length"][rows[input_name]]
    diode_size = run.table["width"][rows[diode_name]] / run.table["length"][rows[diode_name]]
    input_current, diode_current = np.abs(run.sweep["ids_in"]), np.abs(run.sweep["ids_di"])
    if min(np.min(input_current), np.min(diode_current)) < PAIR_CURRENT_MIN:
        raise BenchError(f"{run.deck.name}: a pair device carries under {PAIR_CURRENT_MIN * 1e9:g} nA")

    # a pmos pair steps up by the input's density over the diode's, an nmos pair the other way round
    if kind == "pmos":
        density, ratio = diode_size / input_size, input_current / diode_current
    else:
        density, ratio = input_size / diode_size, diode_current / input_current
    return model.Stage.fit(run.sweep["temp"], run.sweep["output"] - run.sweep["input"], ratio, density)


def chain_gains(follower, stages):
    """Gain from the output of each run to VREF."""
    gains = [run.gain() for run in stages]
    chain = {run.deck.name: float(np.prod(gains[index + 1:])) for index, run in enumerate(stages)}
    chain["model_follower"] = float(np.prod(gains))
    chain["model_ctat"] = follower.gain() * chain["model_follower"]
    return chain


def mismatch(runs, chain):
    """Sigma of VREF; a device's shifts add over every run that holds it."""
    devices = {}
    for run in runs:
        for position, ((name, kind, block), sensitivity) in enumerate(zip(run.devices, run.sensitivities())):
            if name not in devices:
                current = abs(run.table["ids"][position])
                gm_over_id = abs(run.table["gm"][position]) / current if current > 0 else 0.0
                devices[name] = Device(name, block, kind, run.table["width"][position],
                                       run.table["length"][position], gm_over_id)
            devices[name].sensitivity += chain[run.deck.name] * sensitivity
    return model.vref_sigma(devices.values())


def noise(runs, chain):
    """Band noise of VREF; a device's density at each run output takes the sign of its shift there."""
    frequency = runs[0].frequency
    contributions = []
    for run in runs:
        if run.frequency.shape != frequency.shape or not np.allclose(run.frequency, frequency):
            raise BenchError(f"{run.deck.name}_noise.dat has other frequencies than {runs[0].deck.name}_noise.dat")
        for (name, _, block), sensitivity in zip(run.devices, run.sensitivities()):
            sign = -1.0 if sensitivity < 0 else 1.0
            contributions.append(Contribution(name, block, sign * chain[run.deck.name], run.spectra[name]))
    return model.vref_noise(frequency, contributions)


def evaluate(directory, header, netlist, corner_celsius):
    cells, includes = read_netlists(netlist)
    includes = [header, *includes]

    # bias and bipolar
    ctat = run_deck(ctat_deck(), cells, includes, directory,
                    [("output", VBE_MIN, VBE_MAX), ("iq", IQ_MIN, IQ_MAX)])
    bias = model.CurrentLaw.fit(ctat.sweep["temp"], ctat.sweep["iq"])
    vbe = model.VbeLaw.fit(ctat.sweep["temp"], ctat.sweep["output"], bias)

    # follower and divider
    follower_run = run_deck(follower_deck(vbe), cells, includes, directory)
    sweep = follower_run.sweep
    follower = model.Follower.fit(sweep["temp"], sweep["vbe"], sweep["top"], sweep["output"])

    # stages, each fed at the model's level of its input
    reference = model.Reference(vbe, follower, [])
    stage_runs = []
    for index in range(1, len(STAGES) + 1):
        deck = stage_deck(index, lambda celsius: reference.stage_input(index - 1, celsius))
        stage_runs.append(run_deck(deck, cells, includes, directory))
        reference.stages.append(stage_model(stage_runs[-1]))

    # whole reference
    whole = run_deck(whole_deck(), cells, includes, directory, [("output", VREF_MIN, VREF_MAX)])
    celsius = sweep_points()
    predicted = reference.vref(celsius)
    simulated = whole.sweep["output"]

    runs = [ctat, follower_run, *stage_runs]
    chain = chain_gains(follower_run, stage_runs)
    sigma, sigma_blocks = mismatch(runs, chain)
    vn, vn_blocks = noise(runs, chain)

    level = float(reference.vref(corner_celsius))
    figures = [
        ("vref_error_mv", np.max(np.abs(predicted - simulated)) * 1e3),
        ("tc_ppm", model.box_tempco(celsius, predicted)),
        ("tc_whole_ppm", model.box_tempco(celsius, simulated)),
        ("vref_v", level),
        ("vbe_v", float(vbe(corner_celsius))),
        ("vg0_v", vbe.vg0),
        ("iq_na", float(bias(corner_celsius)) * 1e9),
        ("offset_mv", float(follower.offset(corner_celsius)) * 1e3),
    ]
    figures += [(f"step_s{index}_mv", float(stage.step(corner_celsius)) * 1e3)
                for index, stage in enumerate(reference.stages, start=1)]
    figures += [("sigma_mv", sigma * 1e3), ("sigma_pct", 100 * sigma / level)]
    figures += [(f"sigma_{block}_mv", value * 1e3) for block, value in sigma_blocks.items()]
    figures += [("vn_uvrms", vn * 1e6)]
    figures += [(f"vn_{block}_uvrms", value * 1e6) for block, value in vn_blocks.items()]
    return figures, np.column_stack([celsius, predicted, simulated])


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner_celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: error: no corner from signoff: {error}", file=sys.stderr)
        return 2

    # a stray division or log of zero must stop the run, not print inf
    try:
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures, table = evaluate(directory, header, netlist, corner_celsius)
    except (BenchError, ModelError, FloatingPointError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"model: error: {name} is not a finite number", file=sys.stderr)
            return 1

    lines = ["temp vref_model vref_whole"] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (directory / "model.dat").write_text("\n".join(lines) + "\n")
    for name, value in figures:
        print(f"{name} = {float(value):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
