#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import NUMBER, MeasureError, hold_release, read_table  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
MISMATCH_CORNER = "tt"

# figure size in inches at 100 dpi, 640 x 400 px
SIZE = (6.4, 4.0)
DPI = 100
NOTE_SIZE = 6

# start-up window, from the ramp or from the release
STARTUP_WINDOW = 3e-3

# relative agreement of the samples' sigma over mean with the figure that signoff judged
SIGMA_TOLERANCE = 1e-4

EXTRACTED = re.compile(r"\* (\S+), extracted by (.+)")
SAMPLE_COUNT = re.compile(r"of (\d+) samples")


class PlotError(Exception):
    pass


class Bench:
    def __init__(self, runs, name):
        self.name = name
        self.folder = runs / name
        self.spec = self.folder / "spec"
        self.runs = self.spec / name
        if not self.runs.is_dir():
            raise PlotError(f"{self.runs} is missing, run signoff sim for {name} first")
        self.netlists = self.read_netlists()
        self.cells = {}

    def read_netlists(self):
        path = self.spec / "values.csv"
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error.strerror}")
        if not rows or "netlist" not in rows[0] or any(not row["netlist"] for row in rows):
            raise PlotError(f"{path} names no netlist")
        self.values = rows

        # signoff names a run folder after the place in the where column, and leaves out a failed run
        self.measured = {re.sub(r"[^\w.+-]", "_", row["where"]) for row in rows}
        return sorted({row["netlist"] for row in rows})

    def run(self, name, judged=True):
        folder = self.runs / name
        if not folder.is_dir():
            raise PlotError(f"{folder} is missing")
        if judged and name not in self.measured:
            raise PlotError(f"{folder} left no figure in values.csv, see its run.log and post.log")
        self.read_cells(folder)
        return folder

    def variants(self, corner):
        # rows with an "at" list run once per value, in folders such as tt_temp_0
        folders = sorted(path for path in self.runs.iterdir()
                         if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
        if not folders:
            raise PlotError(f"{self.runs} holds no run at {corner}")
        return [self.run(folder.name) for folder in folders]

    def read_cells(self, folder):
        path = folder / "cells.spice"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error.strerror}")

        # each cell opens with a comment that names it and says whether it was extracted
        found = False
        for title, line in zip(lines, lines[1:]):
            fields = line.split()
            if len(fields) < 2 or fields[0].lower() != ".subckt":
                continue
            extracted = EXTRACTED.fullmatch(title)
            if extracted and extracted.group(1) == fields[1]:
                self.cells[fields[1]] = f"extracted by {extracted.group(2)}"
                found = True
            elif title == f"* {fields[1]}":
                self.cells.setdefault(fields[1], "schematic")
                found = True
        if not found:
            raise PlotError(f"{path} names no cell")

    def netlist(self):
        extracted = [f"{cell} {how}" for cell, how in self.cells.items() if how != "schematic"]
        schematics = [cell for cell, how in self.cells.items() if how == "schematic"]
        if schematics and extracted:
            extracted.append(f"{len(schematics)} blocks from schematics")
        elif schematics:
            extracted.append("every cell from its schematic")
        return f"netlist {'/'.join(self.netlists)} ({', '.join(extracted)})"


def table(folder, name, columns):
    try:
        return read_table(str(folder), name, columns)
    except MeasureError as error:
        raise PlotError(f"{folder}: {error}")


def rising(values, where):
    if not np.all(np.diff(values) > 0):
        raise PlotError(f"{where} does not rise strictly")


def positive(values, where):
    if not np.all(values > 0):
        raise PlotError(f"{where} holds a value that is not positive")


def covered(time, start, where):
    if time[0] > start or time[-1] < start + STARTUP_WINDOW:
        raise PlotError(f"{where} does not cover {STARTUP_WINDOW * 1e3:g} ms from {start * 1e3:g} ms")


def shown_path(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def note(benches, corners):
    names = " and ".join(bench.name for bench in benches)
    folders = ", ".join(shown_path(bench.folder) for bench in benches)
    netlists = sorted({bench.netlist() for bench in benches})
    return (f"generated by doc/plots.py from {folders}\n"
            f"{names} at {', '.join(corners)}, {'; '.join(netlists)}")


def corner_tables(runs, name, columns, positives=()):
    bench = Bench(runs, name)
    curves = {}
    for corner in CORNERS:
        folder = bench.run(corner)
        data = table(folder, f"{name}.dat", columns)
        rising(data[columns[0]], f"{folder}/{name}.dat {columns[0]}")
        for column in positives:
            positive(data[column], f"{folder}/{name}.dat {column}")
        curves[corner] = data
    return bench, curves


def temperature_data(runs):
    return corner_tables(runs, "model", ["temp", "vref_model", "vref_whole"])


def line_data(runs):
    return corner_tables(runs, "line", ["vdd", "vref", "idd"])


def variant_label(corner, folder):
    rest = folder.name[len(corner):].strip("_")
    if not rest:
        return corner
    temperature = re.fullmatch(r"temp_(-?[\d.]+)", rest)
    if temperature:
        return f"{corner}, {temperature.group(1)} °C"
    return f"{corner}, {rest.replace('_', ' ')}"


def psrr_data(runs):
    bench = Bench(runs, "psrr")
    curves = {}
    for corner in CORNERS:
        for folder in bench.variants(corner):
            data = table(folder, "psrr.dat", ["frequency", "gain"])
            rising(data["frequency"], f"{folder}/psrr.dat frequency")
            positive(data["frequency"], f"{folder}/psrr.dat frequency")
            positive(data["gain"], f"{folder}/psrr.dat gain")
            curves.setdefault(corner, []).append((variant_label(corner, folder), data))
    return bench, curves


def noise_data(runs):
    return corner_tables(runs, "noise", ["frequency", "onoise"], positives=["frequency", "onoise"])


def startup_data(runs):
    power_up = Bench(runs, "power_up")
    dead_start = Bench(runs, "dead_start")
    ramps, releases = {}, {}
    for corner in CORNERS:
        folder = power_up.run(corner)
        data = table(folder, "power_up.dat", ["time", "vref", "idd"])
        covered(data["time"], 0.0, f"{folder}/power_up.dat")
        ramps[corner] = data

        folder = dead_start.run(corner)
        data = table(folder, "dead_start.dat", ["time", "vref", "idd", "vdd", "hold", "ng"])
        try:
            release = hold_release(data, f"{folder}/dead_start.dat")
        except MeasureError as error:
            raise PlotError(str(error))
        covered(data["time"], release, f"{folder}/dead_start.dat")
        releases[corner] = (data, release)
    return (power_up, dead_start), ramps, releases


def sample_vref(folder):
    path = folder / "post.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    found = re.findall(r"^vref_v = (\S+)$", text, re.MULTILINE)
    if len(found) != 1 or not NUMBER.fullmatch(found[0]):
        raise PlotError(f"{path} holds no single vref_v")
    return float(found[0])


def mismatch_data(runs):
    bench = Bench(runs, "mismatch")

    # values.csv holds the judged sigma over mean, the post log of each sample its vref_v
    rows = [row for row in bench.values if row["where"].startswith(MISMATCH_CORNER)]
    counts = [SAMPLE_COUNT.search(row["where"]) for row in rows]
    if len(rows) != 1 or counts[0] is None or not NUMBER.fullmatch(rows[0]["value"]):
        raise PlotError(f"{bench.spec}/values.csv holds no single mismatch row at {MISMATCH_CORNER}")
    count = int(counts[0].group(1))
    judged = float(rows[0]["value"])

    if count < 2:
        raise PlotError(f"values.csv counts {count} sample, a histogram needs two or more")
    present = [path for path in bench.runs.iterdir() if path.name.startswith(f"{MISMATCH_CORNER}_sample_")]
    if len(present) != count:
        raise PlotError(f"{bench.runs} holds {len(present)} samples, values.csv counts {count}")
    folders = [bench.run(f"{MISMATCH_CORNER}_sample_{index}", judged=False) for index in range(1, count + 1)]
    vref = np.array([sample_vref(folder) for folder in folders])

    sigma = vref.std(ddof=1)
    if abs(sigma / vref.mean() - judged) > SIGMA_TOLERANCE * judged:
        raise PlotError(f"the samples give sigma over mean {sigma / vref.mean():.6g}, "
                        f"values.csv {judged:.6g}")
    return bench, vref


def finish(figure, text, path):
    figure.text(0.985, 0.01, text, ha="right", va="bottom", fontsize=NOTE_SIZE, color="0.4")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {shown_path(path)}")


def draw_temperature(bench, curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in curves.items():
        axes.plot(data["temp"], data["vref_whole"] * 1e3, color=COLOURS[corner], label=corner)
        axes.plot(data["temp"], data["vref_model"] * 1e3, color=COLOURS[corner], linestyle="--",
                  label=f"{corner}, model")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF over temperature, extracted reference and model")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    finish(figure, note([bench], CORNERS), out / "vref_temperature.png")


def draw_line(bench, curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in curves.items():
        axes.plot(data["vdd"], data["vref"] * 1e3, color=COLOURS[corner], label=corner)
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF over supply")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, note([bench], CORNERS), out / "vref_supply.png")


def draw_psrr(bench, curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    styles = ["-", "--", ":", "-."]
    for corner, variants in curves.items():
        for index, (label, data) in enumerate(variants):
            axes.semilogx(data["frequency"], -20 * np.log10(data["gain"]), color=COLOURS[corner],
                          linestyle=styles[index % len(styles)], label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at VREF")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    finish(figure, note([bench], CORNERS), out / "psrr.png")


def draw_noise(bench, curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in curves.items():
        axes.loglog(data["frequency"], data["onoise"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (V/√Hz)")
    axes.set_title("Output noise density at VREF")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, note([bench], CORNERS), out / "noise.png")


def draw_startup(benches, ramps, releases, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner, data in ramps.items():
        shown = data["time"] <= STARTUP_WINDOW
        left.plot(data["time"][shown] * 1e3, data["vref"][shown], color=COLOURS[corner], label=corner)
    for corner, (data, release) in releases.items():
        since = data["time"] - release
        shown = (since >= 0) & (since <= STARTUP_WINDOW)
        right.plot(since[shown] * 1e3, data["vref"][shown], color=COLOURS[corner], label=corner)
    left.set_title("Power-up, 10 µs supply ramp", fontsize=10)
    right.set_title("Dead state, supply steady", fontsize=10)
    left.set_xlabel("Time from the ramp (ms)")
    right.set_xlabel("Time from the release (ms)")
    left.set_ylabel("VREF (V)")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    left.legend(fontsize=8)
    finish(figure, note(benches, CORNERS), out / "startup.png")


def draw_mismatch(bench, vref, out):
    figure, axes = plt.subplots(figsize=SIZE)
    bins = max(5, int(np.sqrt(vref.size)))
    axes.hist(vref * 1e3, bins=bins, color=COLOURS[MISMATCH_CORNER], edgecolor="white")
    mean, sigma = vref.mean(), vref.std(ddof=1)
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"VREF over {vref.size} mismatch samples at {MISMATCH_CORNER}\n"
                   f"mean {mean * 1e3:.1f} mV, sigma {sigma * 1e3:.2f} mV", fontsize=11)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.grid(True, axis="y", alpha=0.3)
    finish(figure, note([bench], [f"{MISMATCH_CORNER}, {vref.size} samples"]), out / "vref_mismatch.png")


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from signoff sim run folders.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet",
                        help="folder holding one signoff sim output folder per bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    runs = options.runs.resolve()

    # every run is read and checked before the first figure is drawn
    try:
        temperature = temperature_data(runs)
        line = line_data(runs)
        psrr = psrr_data(runs)
        noise = noise_data(runs)
        startup = startup_data(runs)
        mismatch = mismatch_data(runs)
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    draw_temperature(*temperature, options.out)
    draw_line(*line, options.out)
    draw_psrr(*psrr, options.out)
    draw_noise(*noise, options.out)
    draw_startup(*startup, options.out)
    draw_mismatch(*mismatch, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
