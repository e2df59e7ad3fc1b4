#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

TOP = "ennor"
SUPPLY = "vdd"
MODE_SUPPLY = "vdd_modes"
GROUND = {"0", "vss", "gnd"}
PRIMITIVES = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "cap_cmim"}

# the mode circuitry is every device on a net of a mode input, of the inverters behind it,
# of ALIVE or of the fast-mode copies, and every such net is named after its mode
MODE_NET = re.compile(r"(^|[._])x?(fast|slope\d|curv\d|alive)(_|$)")

RUN = "6m"
STEP = "2u"

INPUTS = ["fast", "slope0", "slope1", "slope2", "slope3", "curv0", "curv1", "curv2"]


class BenchError(Exception):
    pass


def subcircuits(text):
    """Ports, parameters and device lines of each subcircuit, in lower case."""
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
                current = cells[words[1]] = {"ports": [word for word in words[2:] if "=" not in word],
                                             "params": [word for word in words[2:] if "=" in word],
                                             "devices": []}
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and not words[0].startswith("."):
            current["devices"].append(words)
    return cells


def split(words):
    """Nets and the rest of a device line, and its model or cell."""
    kind = words[0][0]
    if kind == "x":
        plain = [index for index, word in enumerate(words) if index and "=" not in word]
        return plain[:-1], words[plain[-1]]
    if kind in "crlvib":
        return [1, 2], None
    raise BenchError(f"device {words[0]} is of no kind this bench reads")


def touches_modes(cells, cell, seen=()):
    if cell in seen:
        raise BenchError(f"{cell} holds itself")
    for words in cells[cell]["devices"]:
        places, child = split(words)
        if any(MODE_NET.search(words[index]) for index in places):
            return True
        if child in cells and touches_modes(cells, child, seen + (cell,)):
            return True
    return False


def flatten(cells, cell, prefix="", ports=None):
    """Device lines below a cell, with every instance that touches the modes opened."""
    ports = ports or {}

    def full(net):
        if net in GROUND or ports.get(net) in GROUND:
            return "0"
        return ports.get(net, f"{prefix}{net}")

    flat = []
    for words in cells[cell]["devices"]:
        places, child = split(words)
        line = list(words)
        if prefix:
            line[0] = f"{words[0][0]}{prefix}{words[0]}"
        for index in places:
            line[index] = full(words[index])
        opened = child in cells and (touches_modes(cells, child)
                                     or any(MODE_NET.search(line[index]) for index in places))
        if opened:
            if cells[child]["params"]:
                raise BenchError(f"{child} has parameters, so its instance {words[0]} cannot be opened")
            if len(places) != len(cells[child]["ports"]):
                raise BenchError(f"{words[0]} has {len(places)} nets, {child} has {len(cells[child]['ports'])} ports")
            inner = dict(zip(cells[child]["ports"], (line[index] for index in places)))
            flat += flatten(cells, child, f"{prefix}{words[0]}_", inner)
        elif child in cells or child in PRIMITIVES or child is None:
            flat.append((line, places))
        else:
            raise BenchError(f"{words[0]} is a {child}, which is neither a cell of the netlist nor a kit device")
    return flat


def variants(cells):
    """The top level with the supply of its mode circuitry on a port of its own, and without it."""
    if TOP not in cells:
        raise BenchError(f"the netlist holds no {TOP}")
    ports = cells[TOP]["ports"]
    if SUPPLY not in ports:
        raise BenchError(f"{TOP} has no port {SUPPLY}")
    rewired, kept = [], []
    for line, places in flatten(cells, TOP):
        if any(MODE_NET.search(line[index]) for index in places):
            rewired.append(" ".join(MODE_SUPPLY if index in places and word == SUPPLY else word
                                    for index, word in enumerate(line)))
        else:
            kept.append(" ".join(line))
    if not rewired:
        raise BenchError(f"no device of {TOP} is on a net of the modes")
    modes = [f".subckt {TOP}_modes {' '.join(ports)} {MODE_SUPPLY}", *kept, *rewired, f".ends {TOP}_modes"]
    base = [f".subckt {TOP}_base {' '.join(ports)}", *kept, f".ends {TOP}_base"]
    return modes, base, len(rewired)


def reference(name, cell, supply_ports=""):
    pins = " ".join(f"{name}_{pin}" for pin in ["alive"] + INPUTS)
    lines = [f"v{name} {name}_sup 0 pwl(0 0 10u {{vdd}})", f"r{name} {name}_sup {name}_vcc 1k"]
    if supply_ports:
        lines.append(f"v{name}_modes {name}_vcc {name}_vmc 0")
    lines.append(f"x{name} {name}_vcc 0 {name}_out {pins} {supply_ports} {cell}")
    lines += [f"r{name}_{pin} {name}_{pin} 0 10k" for pin in INPUTS]
    if not supply_ports:
        # the copy has lost the driver of ALIVE, whose pin would float
        lines.append(f"r{name}_alive {name}_alive 0 1g")
    lines += [f"c{name}_alive {name}_alive 0 5f", f"c{name}_load {name}_out 0 2p",
              f"x{name}_cmp 0 {name}_out 0 0 sg13_lv_nmos w=2u l=1u"]
    return lines


def deck(header, netlist, modes, base):
    lines = ["ENNOR supply current with and without its mode circuitry, mode inputs low",
             f'.include "{header}"', f'.include "{netlist}"', *modes, *base]
    lines += reference("dut", f"{TOP}_modes", "dut_vmc") + reference("base", f"{TOP}_base")
    lines += [".control", "save dut_out base_out vdut#branch vdut_modes#branch vbase#branch",
              f"tran {STEP} {RUN}",
              "let vref = v(dut_out)", "let idd_added = i(vdut_modes)", "let idd = -i(vdut) - i(vdut_modes)",
              "let vref_base = v(base_out)", "let idd_base = -i(vbase)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata normal_mode_added.dat vref idd idd_added vref_base idd_base", ".endc", ".end", ""]
    return "\n".join(lines)


SIMULATOR_ERRORS = re.compile(r"error|timestep too small|aborted", re.IGNORECASE)


def simulate(directory, text):
    path = directory / "added.sp"
    path.write_text(text)
    log = directory / "added.log"
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=1800)
        except subprocess.TimeoutExpired:
            raise BenchError("ngspice did not end within 1800 s")
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with status {done.returncode}, see {log.name}")
    found = SIMULATOR_ERRORS.search(output)
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.end())].strip()
        raise BenchError(f"ngspice: {line}")


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"added: error: no {error.args[0]} from signoff", file=sys.stderr)
        return 2
    try:
        cells = subcircuits(netlist.read_text())
        modes, base, count = variants(cells)
        simulate(directory, deck(header, netlist, modes, base))
    except OSError as error:
        print(f"added: error: {error}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"added: error: {error}", file=sys.stderr)
        return 1
    (directory / "normal_mode_added_devices.dat").write_text(f"devices\n{count}\n")
    return measure.main(["normal_mode_added", "--dir", str(directory)])


if __name__ == "__main__":
    sys.exit(main())
