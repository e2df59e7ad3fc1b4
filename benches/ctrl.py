#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "ennor_ctrl.sv", ROOT / "rtl" / "ennor_ctrl_clock_gate.sv"]

BENCHES = {
    "bench": (ROOT / "benches" / "ennor_ctrl_tb.sv", ["checks", "failures"]),
    "reset": (ROOT / "benches" / "ennor_ctrl_reset_tb.sv", ["unknown_outputs"]),
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([+-]?\d+)\s*$")
ALARM = re.compile(r"^\s*(FATAL|ERROR|VVP error|internal error)", re.IGNORECASE)


class BenchError(Exception):
    pass


def parse_figures(text, names):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ALARM.match(line):
            raise BenchError(f"line {number}: {line.strip()}")
        if "=" not in line:
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            raise BenchError(f"line {number} is not a figure of this bench: {line.strip()}")
        name = match.group(1)
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        figures[name] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    return figures


def compile_bench(sources, vvp):
    command = ["iverilog", "-g2012", "-o", str(vvp)] + [str(source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog: {error}")
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


def run_bench(vvp, log, timeout):
    # the testbench ends itself after a fixed number of cycles, so the timeout only
    # catches a simulation that stops advancing time
    try:
        result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not end within {timeout} s")
    except OSError as error:
        raise BenchError(f"vvp: {error}")
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n" + result.stdout[-2000:]
                         + result.stderr[-2000:])
    return result.stdout


def simulate(testbench, names, out, timeout, stem):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / f"{stem}.vvp"
    compile_bench(RTL + [testbench], vvp)
    text = run_bench(vvp, out / f"{stem}.log", timeout)
    return parse_figures(text, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic benches of ennor_ctrl")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--timeout", type=float, default=600)
    args = parser.parse_args(argv)

    out = args.out or ROOT / "build" / "logic" / f"ctrl_{args.bench}"
    testbench, names = BENCHES[args.bench]
    try:
        figures = simulate(testbench, names, out, args.timeout, f"ctrl_{args.bench}")
    except BenchError as error:
        print(f"ctrl {args.bench}: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
