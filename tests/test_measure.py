import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("measure", MEASURE)
measure = importlib.util.module_from_spec(specification)
specification.loader.exec_module(measure)


# data files in the simulator's layout

def write(path, *columns):
    names = [name for name, _ in columns]
    data = np.column_stack(np.broadcast_arrays(*[np.asarray(values, float) for _, values in columns]))
    lines = ["  ".join(f"{name:<14}" for name in names)]
    lines += ["  ".join(f"{value: .10e}" for value in row) for row in np.atleast_2d(data)]
    path.write_text("\n".join(lines) + "\n")


def write_point(path, **values):
    # a one-row plot repeats its first vector as the scale column
    first = next(iter(values))
    write(path, (first, values[first]), *values.items())


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * stop


def run(bench, directory=None, environment=None):
    command = [sys.executable, str(MEASURE)] + ([bench] if bench else [])
    if directory is not None:
        command += ["--dir", str(directory)]
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            assert line.startswith("measure:"), line
    assert all(line.startswith("measure:") for line in result.stderr.splitlines()), result.stderr
    return result.returncode, figures, result.stdout + result.stderr


def assert_error(bench, directory, message=""):
    code, figures, output = run(bench, directory)
    assert code == 1, output
    assert figures == {}
    assert "measure: error: " in output and message in output, output


def assert_gated(bench, directory, raw=()):
    code, figures, output = run(bench, directory)
    assert code == 0, output
    assert sorted(figures) == sorted(raw), output
    assert "measure: gate:" in output
    return output


# builders of in-window data for every bench

def power_up_files(directory, vref=None, idd=None, time=None):
    time = uneven_time(10e-3, 4000) if time is None else time
    vref = 0.55 * (1 - np.exp(-time / 0.2e-3)) if vref is None else vref
    write(directory / "power_up.dat", ("time", time), ("vref", vref), ("idd", 70e-9 if idd is None else idd))


def mismatch_files(directory, vref=0.55, idd=70e-9, time=None):
    time = uneven_time(6e-3, 1200) if time is None else time
    write(directory / "mismatch.dat", ("time", time), ("vref", vref), ("idd", idd))


RELEASE = 3e-3
HOLD_EDGE = 10e-6


def dead_start_files(directory, vref=None, idd=70e-9, vdd=None, hold=None, ng=None, time=None):
    time = uneven_time(10e-3, 4000) if time is None else time
    release = RELEASE + HOLD_EDGE / 2
    after = np.maximum(time - release, 0)
    vref = np.where(time > release, 0.55 * (1 - np.exp(-after / 0.2e-3)), 0.0) if vref is None else vref
    hold = np.clip((RELEASE + HOLD_EDGE - time) / HOLD_EDGE, 0, 1) if hold is None else hold
    ng = 0.27 * (1 - np.exp(-after / 0.1e-3)) if ng is None else ng
    vdd = 1.2 * np.minimum(time / 10e-6, 1) if vdd is None else vdd
    write(directory / "dead_start.dat", ("time", time), ("vref", vref), ("idd", idd), ("vdd", vdd),
          ("hold", hold), ("ng", ng))


def partial_start_files(directory, vref=None, ng=None, level=0.1, time=None, **lines):
    time = uneven_time(10e-3, 4000) if time is None else time
    release = RELEASE + HOLD_EDGE / 2
    after = np.maximum(time - release, 0)
    ng = level + (0.27 - level) * (1 - np.exp(-after / 0.1e-3)) if ng is None else ng
    dead_start_files(directory, vref=vref, ng=ng, time=time, **lines)
    table = (directory / "dead_start.dat").read_text().splitlines()
    (directory / "dead_start.dat").unlink()
    rows = [line + f"  {level: .10e}" for line in table[1:]]
    (directory / "partial_start.dat").write_text(
        "\n".join([table[0] + "  level"] + rows) + "\n")


RAMP = 1e-3


def ramp_supply(time, level=1.2, ramp=RAMP):
    return level * np.minimum(time / ramp, 1)


def slow_ramp_time():
    # a sample exactly at the ramp's end, as ngspice places one on the pwl corner
    return np.unique(np.concatenate((uneven_time(10e-3, 4000), [RAMP])))


def slow_ramp_files(directory, vref=None, idd=70e-9, vdd=None, time=None):
    time = slow_ramp_time() if time is None else time
    vref = 0.55 * (1 - np.exp(-np.maximum(time - 0.5e-3, 0) / 0.4e-3)) if vref is None else vref
    vdd = ramp_supply(time) if vdd is None else vdd
    write(directory / "startup_slow_ramp.dat", ("time", time), ("vref", vref), ("idd", idd), ("vdd", vdd))


GATE_LINES = ["ng", "pg", "pc", "vr"]
GATES = {"ng": 440e-12, "pg": 57e-12, "pc": -0.1e-12, "vr": 460e-12}
DRAINS = {"ng": 4.4e-9, "pg": 4.8e-9, "pc": 2.3e-9, "vr": 2.5e-9}


def gate_share_files(directory, gates=None, drains=None, point=(0.55, 70e-9), seed=(0.55, 70e-9)):
    gates = {**GATES, **(gates or {})}
    drains = {**DRAINS, **(drains or {})}
    values = {"vref": point[0], "idd": point[1]}
    values |= {f"gate_{line}": gates[line] for line in GATE_LINES}
    values |= {f"drain_{line}": drains[line] for line in GATE_LINES}
    # the deck writes its row with echo, which gives no scale column
    lines = [" ".join(values), " ".join(f"{value:.6g}" for value in values.values())]
    (directory / "gate_share.dat").write_text("\n".join(lines) + "\n")
    write_point(directory / "gate_share_seed.dat", vref=seed[0], idd=seed[1])


BROWN_TAU = 0.3e-3


def brown_out_files(directory, level=0.55, idd_before=70e-9, idd_after=70e-9, step=0.8, tau=BROWN_TAU):
    # supply ramp, dip to 0.5 V at 2 ms for 100 us, then 200 us back to 1.2 V
    start, bottom, back, top = 2e-3, 2.01e-3, 2.11e-3, 2.31e-3
    dip = start + 10e-6 * 0.12 / 0.7
    time = np.unique(np.concatenate((
        np.linspace(0, 10e-6, 11), np.linspace(10e-6, start, 400), np.linspace(start, bottom, 11), [dip],
        np.linspace(bottom, back, 50), np.linspace(back, top, 400), uneven_time(4e-3, 3000) + top)))
    vdd = np.interp(time, [0, 10e-6, start, bottom, back, top], [0, 1.2, 1.2, 0.5, 0.5, 1.2])
    restore = back + (top - back) * (0.99 * 1.2 - 0.5) / 0.7
    recovery = level * (1 - step * np.exp(-np.maximum(time - restore, 0) / tau))
    vref = np.where(time < 1.4e-3, level + 0.01, np.where(time <= dip, level, recovery))
    idd = np.where(time < dip, idd_before, np.where(time < restore, 5e-9, idd_after))
    write(directory / "brown_out.dat", ("time", time), ("vref", vref), ("idd", idd), ("vdd", vdd))


RESTART_TAU = 0.4e-3


def restart_files(directory, level=0.55, idd_before=70e-9, idd_after=70e-9, step=0.9, tau=RESTART_TAU):
    # NG held at VSS from 2 ms to 2.1 ms by a clamp whose control ramps over 1 us
    close, release = 2e-3 + 0.5e-6, 2.1e-3 + 0.5e-6
    time = np.unique(np.concatenate((
        uneven_time(2e-3, 800), np.linspace(2e-3, 2.101e-3, 300), [close, release],
        2.101e-3 + uneven_time(6e-3, 3000))))
    clamp = np.interp(time, [0, 2e-3, 2.001e-3, 2.1e-3, 2.101e-3], [0, 0, 1.2, 1.2, 0])
    recovery = level * (1 - step * np.exp(-np.maximum(time - release, 0) / tau))
    vref = np.where(time < 1.4e-3, level + 0.01, np.where(time <= close, level, recovery))
    idd = np.where(time < close, idd_before, np.where(time < release, 1e-9, idd_after))
    write(directory / "restart.dat", ("time", time), ("vref", vref), ("idd", idd), ("clamp", clamp))


TEMPS = np.arange(0.0, 75.0, 5.0)


def tempco_files(directory, vref=None, idd=None, temp=TEMPS, seed=(0.55, 70e-9)):
    vref = 0.55 - 3e-6 * (temp - 25) ** 2 if vref is None else vref
    idd = 70e-9 + 0.5e-9 * temp if idd is None else idd
    write(directory / "tempco.dat", ("temp-sweep", temp), ("temp", temp), ("vref", vref), ("idd", idd),
          ("hr_mirror", 0.20 + 0.001 * temp), ("hr_pair", 0.30 - 0.002 * temp))
    write_point(directory / "tempco_seed.dat", vref=seed[0], idd=seed[1])


SUPPLIES = np.linspace(1.08, 1.32, 13)


def line_files(directory, vref=None, idd=70e-9, vdd=SUPPLIES, seed=(0.55, 70e-9)):
    vref = 0.55 + 0.002 * (vdd - 1.2) if vref is None else vref
    write(directory / "line.dat", ("v-sweep", vdd), ("vdd", vdd), ("vref", vref), ("idd", idd))
    write_point(directory / "line_seed.dat", vref=seed[0], idd=seed[1])


def operating_point(directory, bench, point=(0.55, 70e-9), seed=(0.55, 70e-9)):
    write_point(directory / f"{bench}_op.dat", vref=point[0], idd=point[1])
    write_point(directory / f"{bench}_seed.dat", vref=seed[0], idd=seed[1])


def psrr_files(directory, frequency=None, gain=None, point=(0.55, 70e-9), seed=(0.55, 70e-9)):
    frequency = 10 ** (np.arange(60) / 10 + 0.05) if frequency is None else frequency
    gain = 0.01 * np.sqrt(frequency / 100) if gain is None else gain
    write(directory / "psrr.dat", ("frequency", frequency), ("gain", gain))
    operating_point(directory, "psrr", point, seed)


def noise_files(directory, frequency=None, onoise=None, point=(0.55, 70e-9), seed=(0.55, 70e-9)):
    frequency = 10 ** np.arange(-2.03, 2.0, 0.005) if frequency is None else frequency
    onoise = 1e-6 / np.sqrt(frequency) if onoise is None else onoise
    write(directory / "noise.dat", ("frequency", frequency), ("onoise", onoise))
    operating_point(directory, "noise", point, seed)


def two_pole(frequency, gain=1000.0, first=100.0, second=100e3):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


LOOP_FREQUENCIES = 10 ** np.arange(0, 8.0001, 0.02)


def buffer_loop_files(directory, loop=None, vbe=0.51, top=0.512, idiv=250e-12, itail=12e-9,
                      seed=None):
    loop = two_pole(LOOP_FREQUENCIES) if loop is None else loop
    write(directory / "buffer_loop.dat", ("frequency", LOOP_FREQUENCIES), ("tre", loop.real),
          ("tim", loop.imag))
    write_point(directory / "buffer_loop_op.dat", vbe=vbe, top=top, mid=0.3, idiv=idiv, itail=itail)
    write_point(directory / "buffer_loop_seed.dat", **(seed or {"vbe": 0.51, "idd": 30e-9}))


def bias_start_files(directory, ibias=None, iinj=None, time=None, irestart=3e-6):
    time = uneven_time(2e-3, 4000) if time is None else time
    ibias = 5e-9 * (1 - np.exp(-time / 0.1e-3)) if ibias is None else ibias
    iinj = 50e-12 if iinj is None else iinj
    write(directory / "bias_start.dat", ("time", time), ("ibias", ibias), ("iinj", iinj), ("idd", 30e-9))
    write_point(directory / "bias_start_restart.dat", irestart=irestart)


# trim search: VREF as a line of 45 ppm/C less 15 ppm/C for each slope step, less a droop that
# doubles every 10 C and reaches 3 mV at 70 C, plus 0.6 mV of the same shape for each curvature
# step, so that slope code -3 with curvature code 5 is flat
TRIM_TEMPS = np.arange(0.0, 75.0, 5.0)
TRIM_UNIT = 15e-6 * 0.55
TRIM_BASE_SLOPE = 3 * TRIM_UNIT
TRIM_DROOP = 3e-3
TRIM_CURVATURE_UNIT = 0.6e-3


def trim_shape(temp):
    return 2 ** ((temp - 70) / 10)


def trim_vref(slope, curvature, temp=TRIM_TEMPS):
    line = (TRIM_BASE_SLOPE + slope * TRIM_UNIT) * (temp - 35)
    return 0.55 + line + (curvature * TRIM_CURVATURE_UNIT - TRIM_DROOP) * trim_shape(temp)


def trim_files(directory, vref=None, idd=None, temp=TRIM_TEMPS, seed=(0.55, 70e-9)):
    """Every pair of codes, so that the search finds whichever runs it needs."""
    for slope in measure.TRIM_SLOPES:
        for curvature in measure.TRIM_CURVATURES:
            name = measure.trim_file(slope, curvature)
            curve = trim_vref(slope, curvature, temp) if vref is None else vref(slope, curvature)
            current = np.full_like(temp, 70e-9) if idd is None else idd(slope, curvature)
            write(directory / name, ("temp-sweep", temp), ("temp", temp), ("vref", curve), ("idd", current))
    write_point(directory / "trim_seed.dat", vref=seed[0], idd=seed[1])


def trim_box(vref):
    return (vref.max() - vref.min()) / (vref.mean() * 70) * 1e6


def trim_base():
    # the flattest slope code without curvature correction, by brute force
    return min(measure.TRIM_SLOPES, key=lambda slope: (trim_box(trim_vref(slope, 0)), abs(slope)))


def trim_figures():
    base = trim_base()
    pairs = {(slope, 0) for slope in measure.TRIM_SLOPES} | {(base, k) for k in measure.TRIM_CURVATURES}
    pairs |= {(-3, 5), (-4, 5), (-2, 5)}
    names = ["slope_code", "curv_code", "tc_ppm", "tc_untrimmed_ppm", "base_slope_code", "lift_mv",
             "level_shift_pct", "slope_wrong_steps", "bow_wrong_steps", "wrong_steps"]
    for pair in pairs:
        names += [f"slope_{measure.trim_label(*pair)}_ppm", f"bow_{measure.trim_label(*pair)}_mv"]
    return names


BUILDERS = {
    "power_up": power_up_files,
    "mismatch": mismatch_files,
    "dead_start": dead_start_files,
    "partial_start": partial_start_files,
    "startup_slow_ramp": slow_ramp_files,
    "gate_share": gate_share_files,
    "brown_out": brown_out_files,
    "tempco": tempco_files,
    "line": line_files,
    "psrr": psrr_files,
    "noise": noise_files,
    "buffer_loop": buffer_loop_files,
    "bias_start": bias_start_files,
    "restart": restart_files,
    "trim": trim_files,
}

FILES = {
    "power_up": {"power_up.dat": ["time", "vref", "idd"]},
    "mismatch": {"mismatch.dat": ["time", "vref", "idd"]},
    "dead_start": {"dead_start.dat": ["time", "vref", "idd", "vdd", "hold", "ng"]},
    "partial_start": {"partial_start.dat": ["time", "vref", "idd", "vdd", "hold", "ng", "level"]},
    "startup_slow_ramp": {"startup_slow_ramp.dat": ["time", "vref", "idd", "vdd"]},
    "gate_share": {"gate_share.dat": ["vref", "idd"] + [f"{kind}_{line}" for kind in ("gate", "drain")
                                                       for line in GATE_LINES],
                   "gate_share_seed.dat": ["vref", "idd"]},
    "brown_out": {"brown_out.dat": ["time", "vref", "idd", "vdd"]},
    "tempco": {"tempco.dat": ["temp", "vref", "idd"], "tempco_seed.dat": ["vref", "idd"]},
    "line": {"line.dat": ["vdd", "vref", "idd"], "line_seed.dat": ["vref", "idd"]},
    "psrr": {"psrr.dat": ["frequency", "gain"], "psrr_op.dat": ["vref", "idd"],
             "psrr_seed.dat": ["vref", "idd"]},
    "noise": {"noise.dat": ["frequency", "onoise"], "noise_op.dat": ["vref", "idd"],
              "noise_seed.dat": ["vref", "idd"]},
    "buffer_loop": {"buffer_loop.dat": ["frequency", "tre", "tim"],
                    "buffer_loop_op.dat": ["vbe", "top", "mid", "idiv", "itail"],
                    "buffer_loop_seed.dat": ["vbe", "idd"]},
    "bias_start": {"bias_start.dat": ["time", "ibias", "iinj", "idd"], "bias_start_restart.dat": ["irestart"]},
    "restart": {"restart.dat": ["time", "vref", "idd", "clamp"]},
    "trim": {"trim_s0_c0.dat": ["temp", "vref", "idd"], "trim_seed.dat": ["vref", "idd"],
             "trim_sm3_c5.dat": ["temp", "vref", "idd"]},
}

FIGURES = {
    "power_up": ["vref_v", "idd_na", "vref_peak_v", "t_settle_ms"],
    "mismatch": ["vref_v", "idd_na"],
    "dead_start": ["vref_v", "idd_na", "t_release_ms", "t_settle_ms"],
    "partial_start": ["vref_v", "idd_na", "t_release_ms", "t_settle_ms", "ng_level_v"],
    "startup_slow_ramp": ["vref_v", "idd_na", "t_ramp_ms", "t_settle_ms"],
    "gate_share": ["ng_pct", "pg_pct", "pc_pct", "vr_pct", "gate_share_pct"],
    "brown_out": ["t_restart_ms"],
    "tempco": ["tc_ppm", "hr_mirror_mv", "hr_pair_mv", "t_flat_c", "vref_flat_v"],
    "line": ["reg_pct_per_v"],
    "psrr": ["psrr_db"],
    "noise": ["vn_uvrms"],
    "buffer_loop": ["gain_db", "pm_deg", "offset_mv", "idiv_pa", "idiv_pct"],
    "bias_start": ["t_settle_ms", "inj_pa", "inj_pct", "idd_na", "restart_na"],
    "restart": ["t_restart_ms"],
    "trim": trim_figures(),
}

EVERY_FILE = [(bench, name) for bench in FILES for name in FILES[bench]]
ONE_ROW = [(bench, name) for bench, name in EVERY_FILE if name != f"{bench}.dat"]
EVERY_COLUMN = [(bench, name, column) for bench, name in EVERY_FILE for column in FILES[bench][name]]


def edit_rows(path, change):
    lines = path.read_text().splitlines()
    lines[-1] = change(lines[-1].split())
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, column):
    rows = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, name in enumerate(rows[0]) if name != column]
    path.write_text("\n".join("  ".join(row[index] for index in keep) for row in rows) + "\n")


# missing, garbled and unusable input

@pytest.mark.parametrize("bench", BUILDERS)
def test_builder_data_measure(bench, tmp_path):
    BUILDERS[bench](tmp_path)
    code, figures, output = run(bench, tmp_path)
    assert code == 0, output
    assert sorted(figures) == sorted(FIGURES[bench]), output


@pytest.mark.parametrize("bench, name", EVERY_FILE)
def test_missing_file_fails(bench, name, tmp_path):
    BUILDERS[bench](tmp_path)
    (tmp_path / name).unlink()
    assert_error(bench, tmp_path)


@pytest.mark.parametrize("bench, name, column", EVERY_COLUMN)
def test_missing_column_fails(bench, name, column, tmp_path):
    BUILDERS[bench](tmp_path)
    drop_column(tmp_path / name, column)
    assert_error(bench, tmp_path)


@pytest.mark.parametrize("garble", ["0.5.5", "nan", "-inf", "1e999", "1_0", "--"])
@pytest.mark.parametrize("bench, name", EVERY_FILE)
def test_garbled_field_fails(bench, name, garble, tmp_path):
    BUILDERS[bench](tmp_path)
    edit_rows(tmp_path / name, lambda fields: "  ".join(fields[:1] + [garble] + fields[2:]))
    assert_error(bench, tmp_path)


@pytest.mark.parametrize("bench, name", EVERY_FILE)
def test_short_row_fails(bench, name, tmp_path):
    BUILDERS[bench](tmp_path)
    edit_rows(tmp_path / name, lambda fields: "  ".join(fields[:-1]))
    assert_error(bench, tmp_path)


@pytest.mark.parametrize("bench, name", ONE_ROW)
def test_one_row_file_with_two_rows_fails(bench, name, tmp_path):
    BUILDERS[bench](tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[-1:]) + "\n")
    assert_error(bench, tmp_path)


def test_garbled_case_file_fails(tmp_path):
    shutil.copy(CASES / "power_up_garbled.dat", tmp_path / "power_up.dat")
    assert_error("power_up", tmp_path)


def test_garbled_case_file_repaired_measures(tmp_path):
    text = (CASES / "power_up_garbled.dat").read_text()
    (tmp_path / "power_up.dat").write_text(text.replace("x", "e"))
    code, figures, output = run("power_up", tmp_path)
    assert code == 0, output
    assert figures["vref_v"] == pytest.approx(0.55, abs=1e-3)


def test_missing_column_case_file_fails(tmp_path):
    shutil.copy(CASES / "power_up_no_idd.dat", tmp_path / "power_up.dat")
    assert_error("power_up", tmp_path)


# reader

def test_reader_takes_ngspice_transient():
    table = measure.read_table(CASES, "rc_power_up.dat", ["time", "vref", "idd"])
    assert sorted(table) == ["idd", "time", "vref"]
    assert len(table["time"]) == 264
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(10e-3)
    assert table["vref"][-1] == pytest.approx(1.2 * 8.461 / 18.461, rel=1e-6)
    assert table["idd"][-1] == pytest.approx(1.2 / 18.461e6, rel=1e-6)


def test_reader_takes_ngspice_point_with_repeated_scale():
    point = measure.read_table(CASES, "rc_seed.dat", ["vref", "idd"], rows=1)
    curve = measure.read_table(CASES, "rc_power_up.dat", ["vref", "idd"])
    assert point["vref"][0] == curve["vref"][-1]
    assert point["idd"][0] == curve["idd"][-1]


def test_reader_prefers_named_column_to_scale(tmp_path):
    write(tmp_path / "data.dat", ("vref", [9.0, 9.0]), ("vref", [0.5, 0.6]), ("idd", [1.0, 2.0]))
    assert measure.read_table(tmp_path, "data.dat", ["vref"])["vref"] == pytest.approx([0.5, 0.6])


def test_ngspice_power_up_measures(tmp_path):
    # rc divider: 10 Mohm over 8.461 Mohm with 43.6 pF, fed by a 10 us ramp to 1.2 V
    shutil.copy(CASES / "rc_power_up.dat", tmp_path / "power_up.dat")
    code, figures, output = run("power_up", tmp_path)
    assert code == 0, output
    tau = 43.6e-12 * 10e6 * 8.461e6 / 18.461e6
    assert figures["vref_v"] == pytest.approx(1.2 * 8.461 / 18.461, rel=1e-6)
    assert figures["idd_na"] == pytest.approx(1.2 / 18.461e6 * 1e9, rel=1e-6)
    assert figures["t_settle_ms"] == pytest.approx((tau * math.log(100) + 5e-6) * 1e3, rel=0.01)


def test_reader_refuses_repeated_column(tmp_path):
    # wrdata writes a complex vector as two columns under one name
    write(tmp_path / "loop.dat", ("frequency", [1.0, 2.0]), ("v(out)", [1.0, 0.5]), ("v(out)", [0.0, -0.1]))
    with pytest.raises(measure.MeasureError, match="more than once"):
        measure.read_table(tmp_path, "loop.dat", ["frequency"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time  vref\n", "0 data rows"),
    (" time  vref\n 0  0.5\n", "1 data rows"),
    (" time  vref\n 0  0.5\n\n 1  0.5\n", "0 fields"),
    (" time  vref\n 0  0.5\n 1  0.5  7\n", "3 fields"),
    (" time  vref\n 0  0.5\n 1  0x1p3\n", "not a number"),
    (" 0  0.5\n 1  0.5\n 2  0.5\n", "no column"),
])
def test_reader_refuses_bad_files(tmp_path, text, message):
    (tmp_path / "data.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(tmp_path, "data.dat", ["time", "vref"])


def test_reader_allows_trailing_blank_lines(tmp_path):
    (tmp_path / "data.dat").write_text(" time  vref\n 0  0.5\n 1  0.6\n\n\n")
    assert measure.read_table(tmp_path, "data.dat", ["vref"])["vref"] == pytest.approx([0.5, 0.6])


# command line

def test_no_folder_exits_2(tmp_path):
    power_up_files(tmp_path)
    code, figures, _ = run("power_up")
    assert code == 2 and figures == {}


def test_folder_from_environment(tmp_path):
    power_up_files(tmp_path)
    code, figures, _ = run("power_up", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0 and "vref_v" in figures


def test_folder_option_before_environment(tmp_path):
    power_up_files(tmp_path)
    (tmp_path / "other").mkdir()
    code, figures, _ = run("power_up", tmp_path, environment={"SIGNOFF_DIR": str(tmp_path / "other")})
    assert code == 0 and "vref_v" in figures


@pytest.mark.parametrize("bench", ["nobench", None])
def test_unknown_or_no_bench_exits_2(bench, tmp_path):
    code, figures, _ = run(bench, tmp_path)
    assert code == 2 and figures == {}


def test_missing_folder_fails(tmp_path):
    assert_error("power_up", tmp_path / "absent")


# power_up

def test_power_up_first_order_settling(tmp_path):
    power_up_files(tmp_path)
    code, figures, output = run("power_up", tmp_path)
    assert code == 0, output
    assert figures["vref_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["idd_na"] == pytest.approx(70, rel=1e-6)
    assert figures["t_settle_ms"] == pytest.approx(0.2 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_power_up_settling_from_either_side(step, tmp_path):
    time = uneven_time(10e-3, 4000)
    power_up_files(tmp_path, vref=0.55 - step * np.exp(-time / 0.2e-3), time=time)
    figures = run("power_up", tmp_path)[1]
    assert figures["t_settle_ms"] == pytest.approx(0.2 * math.log(100 * 0.3 / 0.55), rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.05, -0.02), (-0.02, 0.05)])
def test_power_up_takes_last_excursion(early, late, tmp_path):
    time = uneven_time(10e-3, 8000)
    width = 0.1e-3

    def pulse(centre, size):
        return 0.55 * size * np.maximum(0, 1 - np.abs(time - centre) / width)

    vref = 0.55 * (1 - np.exp(-time / 0.05e-3)) + pulse(2e-3, early) + pulse(4e-3, late)
    power_up_files(tmp_path, vref=vref, time=time)
    expected = 4e-3 + width * (1 - 0.01 / abs(late))
    assert run("power_up", tmp_path)[1]["t_settle_ms"] == pytest.approx(expected * 1e3, rel=1e-4)


def test_power_up_means_are_time_weighted_over_last_ms(tmp_path):
    time = np.concatenate((np.linspace(0, 9e-3 - 1e-9, 900), np.linspace(9e-3, 9.5e-3 - 1e-9, 400),
                           np.linspace(9.5e-3, 10e-3, 5)))
    idd = np.where(time < 9e-3, 200e-9, np.where(time < 9.5e-3, 60e-9, 80e-9))
    vref = np.where(time < 9.5e-3, 0.54, 0.56)
    vref[time < 1e-3] = 0
    power_up_files(tmp_path, vref=vref, idd=idd, time=time)
    figures = run("power_up", tmp_path)[1]
    assert figures["idd_na"] == pytest.approx(70, rel=1e-4)
    assert figures["vref_v"] == pytest.approx(0.55, rel=1e-5)


def test_power_up_not_settled_keeps_raw_figures(tmp_path):
    time = uneven_time(10e-3, 2000)
    power_up_files(tmp_path, vref=0.40 + 15 * time, time=time)
    assert "band" in assert_gated("power_up", tmp_path, raw=["vref_v", "idd_na", "vref_peak_v"])


def test_power_up_that_never_left_band_is_gated(tmp_path):
    power_up_files(tmp_path, vref=np.full(4001, 0.55))
    assert "never" in assert_gated("power_up", tmp_path, raw=["vref_v", "idd_na", "vref_peak_v"])


@pytest.mark.parametrize("vref, idd, inside", [
    (0.39, 70e-9, False), (0.71, 70e-9, False), (0.55, 19e-9, False), (0.55, 410e-9, False),
    (0.41, 21e-9, True), (0.69, 390e-9, True),
])
def test_power_up_window(vref, idd, inside, tmp_path):
    time = uneven_time(10e-3, 2000)
    power_up_files(tmp_path, vref=vref * (1 - np.exp(-time / 0.2e-3)), idd=idd, time=time)
    code, figures, output = run("power_up", tmp_path)
    assert code == 0, output
    assert figures["vref_v"] == pytest.approx(vref, rel=1e-6)
    assert figures["idd_na"] == pytest.approx(idd * 1e9, rel=1e-6)
    assert ("t_settle_ms" in figures) == inside
    assert ("measure: gate:" in output) != inside


def test_power_up_shorter_than_tail_fails(tmp_path):
    time = uneven_time(0.9e-3, 200)
    power_up_files(tmp_path, vref=0.55 * (1 - np.exp(-time / 0.02e-3)), time=time)
    assert_error("power_up", tmp_path)


def test_power_up_time_running_back_fails(tmp_path):
    time = uneven_time(10e-3, 2000)
    time[1000], time[1001] = time[1001], time[1000]
    power_up_files(tmp_path, time=time)
    assert_error("power_up", tmp_path)


# mismatch

def test_mismatch_means_over_last_ms(tmp_path):
    time = np.concatenate((np.linspace(0, 5e-3 - 1e-9, 300), np.linspace(5e-3, 5.5e-3 - 1e-9, 500),
                           np.linspace(5.5e-3, 6e-3, 4)))
    vref = np.where(time < 5e-3, 0.50, 0.56)
    idd = np.where(time < 5e-3, 200e-9, np.where(time < 5.5e-3, 50e-9, 90e-9))
    mismatch_files(tmp_path, vref=vref, idd=idd, time=time)
    code, figures, output = run("mismatch", tmp_path)
    assert code == 0, output
    assert figures["vref_v"] == pytest.approx(0.56, rel=1e-6)
    assert figures["idd_na"] == pytest.approx(70, rel=1e-4)


def test_drift_of_straight_line():
    time = uneven_time(6e-3, 700)
    values = 0.55 + 0.3 * time
    assert measure.drift(time, values, 5e-3, 6e-3) == pytest.approx(0.3e-3, rel=1e-9)
    assert measure.drift(time, -values, 5e-3, 6e-3) == pytest.approx(-0.3e-3, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("fraction, inside", [(4.5e-4, True), (5.5e-4, False)])
def test_mismatch_drift_gate(sign, fraction, inside, tmp_path):
    time = uneven_time(6e-3, 1200)
    mismatch_files(tmp_path, vref=0.55 * (1 + sign * fraction * (time - 5.5e-3) / 1e-3), time=time)
    code, figures, output = run("mismatch", tmp_path)
    assert code == 0, output
    if inside:
        assert figures["vref_v"] == pytest.approx(0.55, rel=1e-6)
    else:
        assert figures == {} and "moves" in output


@pytest.mark.parametrize("column, value, at, inside", [
    ("idd", 19e-9, 5.5e-3, False), ("idd", 410e-9, 5.9e-3, False), ("vref", 0.39, 5.5e-3, False),
    ("vref", 0.71, 5.5e-3, False), ("idd", 19e-9, 4.5e-3, True), ("idd", 21e-9, 5.5e-3, True),
])
def test_mismatch_window_over_reading(column, value, at, inside, tmp_path):
    time = uneven_time(6e-3, 1200)
    curves = {"vref": np.full_like(time, 0.55), "idd": np.full_like(time, 70e-9)}
    curves[column][np.argmin(np.abs(time - at))] = value
    mismatch_files(tmp_path, time=time, **curves)
    if inside:
        code, figures, output = run("mismatch", tmp_path)
        assert code == 0 and sorted(figures) == ["idd_na", "vref_v"], output
    else:
        assert_gated("mismatch", tmp_path)


def test_mismatch_shorter_than_reading_window_fails(tmp_path):
    mismatch_files(tmp_path, time=uneven_time(0.9e-3, 200))
    assert_error("mismatch", tmp_path)


# vref_peak

def pulse_time(*centres):
    return np.unique(np.concatenate((uneven_time(10e-3, 8000), centres)))


def pulse(time, centre, size, width=0.1e-3):
    return 0.55 * size * np.maximum(0, 1 - np.abs(time - centre) / width)


@pytest.mark.parametrize("first, second", [(0.06, 0.03), (0.03, 0.06), (0.03, -0.08), (-0.08, 0.03), (0.03, -2.1)])
def test_power_up_peak_takes_highest(first, second, tmp_path):
    time = pulse_time(2e-3, 4e-3)
    vref = 0.55 * (1 - np.exp(-time / 0.05e-3)) + pulse(time, 2e-3, first) + pulse(time, 4e-3, second)
    power_up_files(tmp_path, vref=vref, time=time)
    code, figures, output = run("power_up", tmp_path)
    assert code == 0, output
    assert figures["vref_peak_v"] == pytest.approx(0.55 * (1 + max(first, second)), rel=1e-9)


def test_power_up_peak_gated_with_final_level(tmp_path):
    time = uneven_time(10e-3, 2000)
    power_up_files(tmp_path, vref=0.75 * (1 - np.exp(-time / 0.2e-3)), time=time)
    assert_gated("power_up", tmp_path, raw=["vref_v", "idd_na"])


# dead_start

def test_dead_start_counts_from_the_release(tmp_path):
    dead_start_files(tmp_path)
    code, figures, output = run("dead_start", tmp_path)
    assert code == 0, output
    assert figures["vref_v"] == pytest.approx(0.55, rel=1e-6)
    assert figures["idd_na"] == pytest.approx(70, rel=1e-6)
    assert figures["t_release_ms"] == pytest.approx(3.005, rel=1e-4)
    assert figures["t_settle_ms"] == pytest.approx(0.2 * math.log(100), rel=1e-3)


def test_dead_start_delayed_settling(tmp_path):
    time = uneven_time(10e-3, 4000)
    start = RELEASE + HOLD_EDGE / 2 + 0.3e-3
    vref = np.where(time > start, 0.55 * (1 - np.exp(-np.maximum(time - start, 0) / 0.2e-3)), 0.0)
    dead_start_files(tmp_path, vref=vref, time=time)
    figures = run("dead_start", tmp_path)[1]
    assert figures["t_settle_ms"] == pytest.approx(0.3 + 0.2 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_dead_start_settling_from_either_side(step, tmp_path):
    time = uneven_time(10e-3, 4000)
    release = RELEASE + HOLD_EDGE / 2
    after = np.maximum(time - release, 0)
    vref = 0.55 - step * np.exp(-after / 0.2e-3) - (0.55 - step) * np.exp(-after / 20e-6)
    dead_start_files(tmp_path, vref=vref, time=time)
    figures = run("dead_start", tmp_path)[1]
    assert figures["t_settle_ms"] == pytest.approx(0.2 * math.log(100 * 0.3 / 0.55), rel=1e-3)


@pytest.mark.parametrize("line", ["vref", "ng"])
def test_dead_start_from_a_live_state_prints_nothing(line, tmp_path):
    time = uneven_time(10e-3, 4000)
    dead_start_files(tmp_path, time=time, **{line: np.full(time.size, 0.36)})
    output = assert_gated("dead_start", tmp_path)
    assert "not dead" in output


def test_dead_start_that_never_starts_is_gated(tmp_path):
    dead_start_files(tmp_path, vref=0.02, idd=1e-12)
    output = assert_gated("dead_start", tmp_path, raw=["vref_v", "idd_na"])
    assert "did not start" in output


@pytest.mark.parametrize("hold, message", [
    (lambda time: np.clip((time - RELEASE) / HOLD_EDGE, 0, 1), "not closed at the start"),
    (lambda time: np.ones_like(time), "never opens"),
    (lambda time: np.where((time > RELEASE + HOLD_EDGE) & (time < 5e-3), 0.0, 1.0), "closes again"),
    (lambda time: np.zeros_like(time), "not closed at the start"),
])
def test_dead_start_hold_faults_fail(hold, message, tmp_path):
    time = uneven_time(10e-3, 4000)
    dead_start_files(tmp_path, hold=hold(time), time=time)
    assert_error("dead_start", tmp_path, message)


@pytest.mark.parametrize("idd, level", [(19e-9, 0.55), (410e-9, 0.55), (70e-9, 0.71)])
def test_dead_start_window(idd, level, tmp_path):
    time = uneven_time(10e-3, 4000)
    after = np.maximum(time - RELEASE - HOLD_EDGE / 2, 0)
    dead_start_files(tmp_path, vref=level * (1 - np.exp(-after / 0.2e-3)), idd=idd, time=time)
    assert_gated("dead_start", tmp_path, raw=["vref_v", "idd_na"])


# partial_start

def test_partial_start_counts_from_the_release(tmp_path):
    partial_start_files(tmp_path, level=0.15)
    code, figures, output = run("partial_start", tmp_path)
    assert code == 0, output
    assert figures["ng_level_v"] == pytest.approx(0.15, rel=1e-6)
    assert figures["t_release_ms"] == pytest.approx(3.005, rel=1e-4)
    assert figures["t_settle_ms"] == pytest.approx(0.2 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_partial_start_ng_off_its_level_prints_nothing(offset, tmp_path):
    time = uneven_time(10e-3, 4000)
    partial_start_files(tmp_path, ng=np.full(time.size, 0.1 + offset), level=0.1, time=time)
    output = assert_gated("partial_start", tmp_path)
    assert "not at its level" in output


def test_partial_start_vref_up_at_the_release_prints_nothing(tmp_path):
    time = uneven_time(10e-3, 4000)
    partial_start_files(tmp_path, vref=np.full(time.size, 0.36), time=time)
    output = assert_gated("partial_start", tmp_path)
    assert "not held" in output


def test_partial_start_ng_within_tolerance_measures(tmp_path):
    time = uneven_time(10e-3, 4000)
    release = RELEASE + HOLD_EDGE / 2
    ng = np.where(time < release + 50e-6, 0.12, 0.27)
    partial_start_files(tmp_path, ng=ng, level=0.1, time=time)
    figures = run("partial_start", tmp_path)[1]
    assert figures["ng_level_v"] == pytest.approx(0.1, rel=1e-6)


def test_partial_start_that_never_starts_is_gated(tmp_path):
    partial_start_files(tmp_path, vref=0.02, idd=1e-12)
    output = assert_gated("partial_start", tmp_path, raw=["vref_v", "idd_na"])
    assert "did not start" in output


def test_partial_start_hold_never_opening_fails(tmp_path):
    time = uneven_time(10e-3, 4000)
    partial_start_files(tmp_path, hold=np.ones_like(time), time=time)
    assert_error("partial_start", tmp_path, "never opens")


# startup_slow_ramp

def test_slow_ramp_counts_from_ramp_end(tmp_path):
    slow_ramp_files(tmp_path)
    code, figures, output = run("startup_slow_ramp", tmp_path)
    assert code == 0, output
    assert figures["t_ramp_ms"] == pytest.approx(0.999, rel=1e-6)
    assert figures["t_settle_ms"] == pytest.approx(0.5 + 0.4 * math.log(100) - 0.999, rel=1e-3)


def test_slow_ramp_end_read_from_supply(tmp_path):
    time = np.unique(np.concatenate((uneven_time(10e-3, 4000), [2e-3])))
    slow_ramp_files(tmp_path, vdd=ramp_supply(time, ramp=2e-3), time=time)
    figures = run("startup_slow_ramp", tmp_path)[1]
    assert figures["t_ramp_ms"] == pytest.approx(1.998, rel=1e-6)
    assert figures["t_settle_ms"] == pytest.approx(0.5 + 0.4 * math.log(100) - 1.998, rel=1e-3)


def test_slow_ramp_settled_before_ramp_end_is_zero(tmp_path):
    time = slow_ramp_time()
    slow_ramp_files(tmp_path, vref=0.55 * (1 - np.exp(-time / 0.05e-3)), time=time)
    code, figures, output = run("startup_slow_ramp", tmp_path)
    assert code == 0, output
    assert figures["t_settle_ms"] == 0


@pytest.mark.parametrize("size", [0.05, -0.05])
def test_slow_ramp_takes_excursion_after_ramp(size, tmp_path):
    time = np.unique(np.concatenate((slow_ramp_time(), [3e-3])))
    vref = 0.55 * (1 - np.exp(-time / 0.05e-3)) + pulse(time, 3e-3, size)
    slow_ramp_files(tmp_path, vref=vref, time=time)
    expected = 3e-3 + 0.1e-3 * (1 - 0.01 / 0.05) - 0.999e-3
    assert run("startup_slow_ramp", tmp_path)[1]["t_settle_ms"] == pytest.approx(expected * 1e3, rel=1e-4)


@pytest.mark.parametrize("vdd, message", [
    (lambda time: np.full_like(time, 1.2), "no ramp"),
    (lambda time: np.where((time > 5e-3) & (time < 5.1e-3), 1.0, ramp_supply(time)), "falls again"),
    (lambda time: np.zeros_like(time), "ends at 0"),
])
def test_slow_ramp_unusable_supply_fails(vdd, message, tmp_path):
    time = slow_ramp_time()
    slow_ramp_files(tmp_path, vdd=vdd(time), time=time)
    assert_error("startup_slow_ramp", tmp_path, message)


def test_slow_ramp_not_settled(tmp_path):
    time = slow_ramp_time()
    slow_ramp_files(tmp_path, vref=0.40 + 15 * time, time=time)
    assert "band" in assert_gated("startup_slow_ramp", tmp_path, raw=["vref_v", "idd_na", "t_ramp_ms"])


@pytest.mark.parametrize("change", [{"idd": 19e-9}, {"idd": 410e-9}])
def test_slow_ramp_window(change, tmp_path):
    slow_ramp_files(tmp_path, **change)
    assert_gated("startup_slow_ramp", tmp_path, raw=["vref_v", "idd_na", "t_ramp_ms"])


# gate_share

def test_gate_share_per_line(tmp_path):
    gate_share_files(tmp_path)
    code, figures, output = run("gate_share", tmp_path)
    assert code == 0, output
    assert figures == pytest.approx({
        "ng_pct": 10.0, "pg_pct": 100 * 57 / 4800, "pc_pct": 100 * 0.1 / 2300, "vr_pct": 18.4,
        "gate_share_pct": 18.4}, rel=1e-5)


@pytest.mark.parametrize("worst", GATE_LINES)
def test_gate_share_takes_largest(worst, tmp_path):
    gate_share_files(tmp_path, gates={line: 0.01 * DRAINS[line] for line in GATE_LINES} | {worst: 0.25 * DRAINS[worst]})
    figures = run("gate_share", tmp_path)[1]
    assert figures["gate_share_pct"] == pytest.approx(25, rel=1e-5)
    assert figures[f"{worst}_pct"] == pytest.approx(25, rel=1e-5)


@pytest.mark.parametrize("gate, drain", [(-57e-12, 4.8e-9), (57e-12, -4.8e-9), (-57e-12, -4.8e-9)])
def test_gate_share_takes_magnitudes(gate, drain, tmp_path):
    gate_share_files(tmp_path, gates={"pg": gate}, drains={"pg": drain})
    assert run("gate_share", tmp_path)[1]["pg_pct"] == pytest.approx(100 * 57 / 4800, rel=1e-5)


def test_gate_share_zero_drain_fails(tmp_path):
    gate_share_files(tmp_path, drains={"vr": 0.0})
    assert_error("gate_share", tmp_path, "sets vr is zero")


def test_gate_share_two_rows_fails(tmp_path):
    gate_share_files(tmp_path)
    path = tmp_path / "gate_share.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[-1:]) + "\n")
    assert_error("gate_share", tmp_path)


# brown_out and restart

RECOVERIES = {
    "brown_out": (brown_out_files, BROWN_TAU * math.log(80)),
    "restart": (restart_files, RESTART_TAU * math.log(90)),
}


@pytest.mark.parametrize("bench", RECOVERIES)
def test_restart_time_from_event(bench, tmp_path):
    builder, expected = RECOVERIES[bench]
    builder(tmp_path)
    code, figures, output = run(bench, tmp_path)
    assert code == 0, output
    assert figures["t_restart_ms"] == pytest.approx(expected * 1e3, rel=2e-3)


@pytest.mark.parametrize("bench", RECOVERIES)
def test_not_restarted(bench, tmp_path):
    RECOVERIES[bench][0](tmp_path, step=0.05, tau=20e-3)
    assert "band" in assert_gated(bench, tmp_path)


@pytest.mark.parametrize("bench", RECOVERIES)
@pytest.mark.parametrize("change", [
    {"level": 0.39}, {"level": 0.71}, {"idd_before": 19e-9}, {"idd_before": 410e-9},
    {"idd_after": 19e-9}, {"idd_after": 410e-9},
])
def test_recovery_window(bench, change, tmp_path):
    RECOVERIES[bench][0](tmp_path, **change)
    assert_gated(bench, tmp_path)


@pytest.mark.parametrize("levels", [
    [1.2, 1.2, 1.2, 1.2],
    [1.2, 1.09, 1.09, 1.2],
    [1.2, 0.5, 0.5, 0.5],
])
def test_brown_out_without_dip_fails(levels, tmp_path):
    time = uneven_time(6e-3, 2000)
    vdd = np.interp(time, [0, 2e-3, 2.1e-3, 3e-3], levels)
    write(tmp_path / "brown_out.dat", ("time", time), ("vref", 0.55), ("idd", 70e-9), ("vdd", vdd))
    assert_error("brown_out", tmp_path)


def test_brown_out_dip_too_early_fails(tmp_path):
    time = uneven_time(6e-3, 2000)
    vdd = np.interp(time, [0, 0.3e-3, 0.31e-3, 0.4e-3, 0.41e-3], [1.2, 1.2, 0.5, 0.5, 1.2])
    write(tmp_path / "brown_out.dat", ("time", time), ("vref", 0.55), ("idd", 70e-9), ("vdd", vdd))
    assert_error("brown_out", tmp_path)


@pytest.mark.parametrize("levels", [[0, 0, 0, 0], [0, 1.2, 1.2, 1.2]])
def test_restart_without_clamp_cycle_fails(levels, tmp_path):
    time = uneven_time(6e-3, 2000)
    clamp = np.interp(time, [0, 2e-3, 2.001e-3, 6e-3], levels)
    write(tmp_path / "restart.dat", ("time", time), ("vref", 0.55), ("idd", 70e-9), ("clamp", clamp))
    assert_error("restart", tmp_path)


# tempco

def test_tempco_box_headroom_and_flat_point(tmp_path):
    tempco_files(tmp_path)
    code, figures, output = run("tempco", tmp_path)
    assert code == 0, output
    mean = 0.55 - 3e-6 * 8500 / 15
    assert figures["tc_ppm"] == pytest.approx(3e-6 * 2025 / (mean * 70) * 1e6, rel=1e-6)
    assert figures["hr_mirror_mv"] == pytest.approx(200, rel=1e-6)
    assert figures["hr_pair_mv"] == pytest.approx(160, rel=1e-6)
    assert figures["t_flat_c"] == pytest.approx(25, abs=1e-6)
    assert figures["vref_flat_v"] == pytest.approx(0.55, abs=1e-9)


def test_tempco_descending_sweep_gives_same_figures(tmp_path):
    tempco_files(tmp_path)
    ascending = run("tempco", tmp_path)[1]
    tempco_files(tmp_path, temp=TEMPS[::-1])
    assert run("tempco", tmp_path)[1] == pytest.approx(ascending, rel=1e-9)


def test_tempco_linear_has_no_flat_point(tmp_path):
    tempco_files(tmp_path, vref=0.55 + 1e-5 * (TEMPS - 35))
    code, figures, output = run("tempco", tmp_path)
    assert code == 0, output
    assert figures == pytest.approx({"tc_ppm": 7e-4 / (0.55 * 70) * 1e6, "hr_mirror_mv": 200,
                                     "hr_pair_mv": 160}, rel=1e-6)
    assert "curvature" in output


@pytest.mark.parametrize("column, value, inside", [
    ("vref", 0.39, False), ("vref", 0.71, False), ("idd", 19e-9, False), ("idd", 410e-9, False),
    ("vref", 0.41, True), ("idd", 390e-9, True),
])
def test_tempco_window_at_one_point(column, value, inside, tmp_path):
    curves = {"vref": 0.55 + 1e-4 * np.sin(TEMPS / 10), "idd": np.full_like(TEMPS, 70e-9)}
    curves[column][7] = value
    tempco_files(tmp_path, **curves)
    if inside:
        code, figures, output = run("tempco", tmp_path)
        assert code == 0 and "tc_ppm" in figures, output
    else:
        assert_gated("tempco", tmp_path)


@pytest.mark.parametrize("seed", [(0.39, 70e-9), (0.71, 70e-9), (0.55, 19e-9), (0.55, 410e-9)])
def test_tempco_seed_window(seed, tmp_path):
    tempco_files(tmp_path, seed=seed)
    assert_gated("tempco", tmp_path)


@pytest.mark.parametrize("temp", [np.array([0.0, 35.0, 20.0, 70.0]), np.array([0.0, 35.0, 35.0, 70.0]),
                                  np.array([0.0, 70.0])])
def test_tempco_unusable_sweep_fails(temp, tmp_path):
    tempco_files(tmp_path, temp=temp)
    assert_error("tempco", tmp_path)


# trim

def test_trim_finds_flat_pair(tmp_path):
    trim_files(tmp_path)
    code, figures, output = run("trim", tmp_path)
    assert code == 0, output
    base = trim_base()
    assert (figures["slope_code"], figures["curv_code"], figures["base_slope_code"]) == (-3, 5, base)
    assert figures["tc_ppm"] == pytest.approx(0, abs=1e-6)
    assert figures["tc_untrimmed_ppm"] == pytest.approx(trim_box(trim_vref(0, 0)), rel=1e-9)
    assert figures["lift_mv"] == pytest.approx(7 * 0.6, rel=1e-9)
    shape = 0.6 * trim_shape(25) + 0.4 * trim_shape(30)
    lowest = 0.6 * trim_vref(base, 0, np.array([25.0]))[0] + 0.4 * trim_vref(base, 0, np.array([30.0]))[0]
    assert figures["level_shift_pct"] == pytest.approx(100 * 7 * TRIM_CURVATURE_UNIT * shape / lowest, rel=1e-9)
    assert figures["wrong_steps"] == 0


def test_trim_slope_and_bow_of_each_run(tmp_path):
    # lines of 15 ppm/C a slope step, and arches of 0.2 mV less 0.01 mV a curvature step
    def vref(slope, curvature):
        arch = (0.2e-3 - 0.01e-3 * curvature) * (1 - ((TRIM_TEMPS - 35) / 35) ** 2)
        return 0.55 + slope * TRIM_UNIT * (TRIM_TEMPS - 35) + arch

    trim_files(tmp_path, vref=vref)
    code, figures, output = run("trim", tmp_path)
    assert code == 0, output
    mean = 0.55 + 0.2e-3 * np.mean(1 - ((TRIM_TEMPS - 35) / 35) ** 2)
    assert figures["slope_s2_c0_ppm"] == pytest.approx(30 * 0.55 / mean, rel=1e-9)
    assert figures["slope_sm5_c0_ppm"] == pytest.approx(-75 * 0.55 / mean, rel=1e-9)
    assert figures["bow_s0_c0_mv"] == pytest.approx(0.2, rel=1e-6)
    base = int(figures["base_slope_code"])
    assert figures[f"bow_{measure.trim_label(base, 7)}_mv"] == pytest.approx(0.13, rel=1e-6)
    assert figures["wrong_steps"] == 0


def test_trim_bow_of_a_sag_is_negative(tmp_path):
    trim_files(tmp_path, vref=lambda slope, curvature: 0.55 + 1e-4 * ((TRIM_TEMPS - 35) / 35) ** 2)
    figures = run("trim", tmp_path)[1]
    assert figures["bow_s0_c0_mv"] == pytest.approx(-0.1, rel=1e-6)


@pytest.mark.parametrize("unit, lift", [(0.6e-3, 4.2), (-0.6e-3, -4.2)])
def test_trim_lift_takes_sign_of_curvature(unit, lift, tmp_path):
    def vref(slope, curvature):
        return 0.55 + slope * TRIM_UNIT * (TRIM_TEMPS - 35) + curvature * unit * trim_shape(TRIM_TEMPS)

    trim_files(tmp_path, vref=vref)
    assert run("trim", tmp_path)[1]["lift_mv"] == pytest.approx(lift, rel=1e-9)


def test_trim_counts_slope_step_the_wrong_way(tmp_path):
    def vref(slope, curvature):
        swapped = {2: 3, 3: 2}.get(slope, slope)
        return trim_vref(swapped, curvature)

    trim_files(tmp_path, vref=vref)
    figures = run("trim", tmp_path)[1]
    assert (figures["slope_wrong_steps"], figures["bow_wrong_steps"], figures["wrong_steps"]) == (1, 0, 1)


def test_trim_counts_bow_step_the_wrong_way(tmp_path):
    # the curvature steps of 4 and 5 are swapped, so the bow rises once
    def vref(slope, curvature):
        return trim_vref(slope, {4: 5, 5: 4}.get(curvature, curvature))

    trim_files(tmp_path, vref=vref)
    figures = run("trim", tmp_path)[1]
    assert (figures["slope_wrong_steps"], figures["bow_wrong_steps"], figures["wrong_steps"]) == (0, 1, 1)


def test_trim_flat_step_within_floor_is_not_wrong(tmp_path):
    # slope codes 2 and 3 give the same curve but for a 2 uV offset
    def vref(slope, curvature):
        return trim_vref(2, curvature) + 2e-6 if slope == 3 else trim_vref(slope, curvature)

    trim_files(tmp_path, vref=vref)
    assert run("trim", tmp_path)[1]["wrong_steps"] == 0


@pytest.mark.parametrize("flat, best", [((-4, 5), (-4, 5)), ((-2, 5), (-2, 5)), ((-3, 5), (-3, 5))])
def test_trim_best_pair_is_flattest_run(flat, best, tmp_path):
    # the predicted pair -3, 5 is tilted by 1 ppm/C unless it is the flat one
    def vref(slope, curvature):
        if (slope, curvature) == flat:
            return np.full_like(TRIM_TEMPS, 0.55)
        curve = trim_vref(slope, curvature)
        return curve + 1e-6 * 0.55 * (TRIM_TEMPS - 35) if (slope, curvature) == (-3, 5) else curve

    trim_files(tmp_path, vref=vref)
    figures = run("trim", tmp_path)[1]
    assert (figures["slope_code"], figures["curv_code"]) == best
    assert figures["tc_ppm"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("pair", [(0, 0), (-3, 5), (5, 0)])
@pytest.mark.parametrize("idd", [19e-9, 410e-9])
def test_trim_run_outside_window_is_gated(pair, idd, tmp_path):
    trim_files(tmp_path, idd=lambda slope, curvature: np.where(
        (slope, curvature) == pair and TRIM_TEMPS == 70, idd, 70e-9))
    assert_gated("trim", tmp_path)


@pytest.mark.parametrize("seed", [(0.39, 70e-9), (0.55, 410e-9)])
def test_trim_seed_window(seed, tmp_path):
    trim_files(tmp_path, seed=seed)
    assert_gated("trim", tmp_path)


def test_trim_descending_sweeps_give_same_figures(tmp_path):
    trim_files(tmp_path)
    ascending = run("trim", tmp_path)[1]
    trim_files(tmp_path, temp=TRIM_TEMPS[::-1],
               vref=lambda slope, curvature: trim_vref(slope, curvature, TRIM_TEMPS[::-1]))
    assert run("trim", tmp_path)[1] == pytest.approx(ascending, rel=1e-9, abs=1e-9)


@pytest.mark.parametrize("temp", [np.arange(5.0, 75.0, 5.0), np.arange(0.0, 70.0, 5.0),
                                  np.array([0.0, 35.0, 20.0, 70.0])])
def test_trim_other_sweep_fails(temp, tmp_path):
    trim_files(tmp_path, temp=temp, vref=lambda slope, curvature: trim_vref(slope, curvature, temp))
    assert_error("trim", tmp_path)


def test_trim_missing_curvature_run_fails(tmp_path):
    trim_files(tmp_path)
    (tmp_path / measure.trim_file(trim_base(), 7)).unlink()
    assert_error("trim", tmp_path, "cannot read")


def test_trim_plan_follows_runs(tmp_path):
    trim_files(tmp_path)
    assert measure.trim_plan(tmp_path, 0) == ([(slope, 0) for slope in measure.TRIM_SLOPES], [])
    base = trim_base()
    assert measure.trim_plan(tmp_path, 1) == ([(base, k) for k in measure.TRIM_CURVATURES[1:]], [])
    pairs, problems = measure.trim_plan(tmp_path, 2)
    assert problems == []
    assert set(pairs) == {(-3, 5), (-4, 5), (-2, 5)} - {(base, k) for k in measure.TRIM_CURVATURES}


# line

@pytest.mark.parametrize("slope", [0.002, -0.002])
@pytest.mark.parametrize("order", [1, -1])
def test_line_regulation(slope, order, tmp_path):
    vdd = SUPPLIES[::order]
    line_files(tmp_path, vref=0.55 + slope * (vdd - 1.2), vdd=vdd)
    code, figures, output = run("line", tmp_path)
    assert code == 0, output
    assert figures["reg_pct_per_v"] == pytest.approx(0.00048 / 0.55 / 0.24 * 100, rel=1e-6)


def test_line_regulation_takes_inner_extreme(tmp_path):
    line_files(tmp_path, vref=0.55 + 0.003 * (1 - ((SUPPLIES - 1.2) / 0.12) ** 2))
    mean = 0.55 + 0.003 * (1 - 2 * 91 / 36 / 13)
    assert run("line", tmp_path)[1]["reg_pct_per_v"] == pytest.approx(0.003 / mean / 0.24 * 100, rel=1e-6)


@pytest.mark.parametrize("column, value", [("vref", 0.39), ("vref", 0.71), ("idd", 19e-9), ("idd", 410e-9)])
def test_line_window_at_one_point(column, value, tmp_path):
    curves = {"vref": 0.55 + 0.002 * (SUPPLIES - 1.2), "idd": np.full_like(SUPPLIES, 70e-9)}
    curves[column][0] = value
    line_files(tmp_path, **curves)
    assert_gated("line", tmp_path)


@pytest.mark.parametrize("seed", [(0.39, 70e-9), (0.71, 70e-9), (0.55, 19e-9), (0.55, 410e-9)])
def test_line_seed_window(seed, tmp_path):
    line_files(tmp_path, seed=seed)
    assert_gated("line", tmp_path)


def test_line_unswept_supply_fails(tmp_path):
    line_files(tmp_path, vdd=np.full(5, 1.2), vref=np.full(5, 0.55))
    assert_error("line", tmp_path, "not swept")


# psrr

def test_psrr_power_law(tmp_path):
    psrr_files(tmp_path)
    code, figures, output = run("psrr", tmp_path)
    assert code == 0, output
    assert figures["psrr_db"] == pytest.approx(40, abs=1e-6)


def test_psrr_interpolates_between_nearest_points(tmp_path):
    psrr_files(tmp_path, frequency=np.array([10, 80, 200, 1000.0]), gain=np.array([0.001, 0.01, 0.03, 0.5]))
    fraction = math.log10(100 / 80) / math.log10(200 / 80)
    expected = -(-40 + fraction * (20 * math.log10(0.03) + 40))
    assert run("psrr", tmp_path)[1]["psrr_db"] == pytest.approx(expected, abs=1e-6)


def test_psrr_point_on_100_hz(tmp_path):
    psrr_files(tmp_path, frequency=np.array([10, 100, 1000.0]), gain=np.array([0.5, 0.002, 0.5]))
    assert run("psrr", tmp_path)[1]["psrr_db"] == pytest.approx(-20 * math.log10(0.002), abs=1e-6)


@pytest.mark.parametrize("frequency", [np.array([200, 1e3, 1e4]), np.array([1, 10, 50.0])])
def test_psrr_100_hz_outside_data_fails(frequency, tmp_path):
    psrr_files(tmp_path, frequency=frequency)
    assert_error("psrr", tmp_path)


def test_psrr_zero_gain_fails(tmp_path):
    psrr_files(tmp_path, frequency=np.array([10, 1000.0]), gain=np.array([0.0, 0.01]))
    assert_error("psrr", tmp_path)


# noise

def test_noise_one_over_f(tmp_path):
    noise_files(tmp_path)
    code, figures, output = run("noise", tmp_path)
    assert code == 0, output
    assert figures["vn_uvrms"] == pytest.approx(math.sqrt(math.log(100)), rel=1e-4)


def test_noise_white(tmp_path):
    frequency = 10 ** (np.arange(-13, 20) / 10 + 0.03)
    noise_files(tmp_path, frequency=frequency, onoise=np.full_like(frequency, 100e-9))
    assert run("noise", tmp_path)[1]["vn_uvrms"] == pytest.approx(0.1 * math.sqrt(9.9), rel=1e-7)


def test_noise_band_edges_log_log(tmp_path):
    frequency = np.array([0.01, 1, 100])
    noise_files(tmp_path, frequency=frequency, onoise=1e-6 / np.sqrt(frequency))
    assert run("noise", tmp_path)[1]["vn_uvrms"] == pytest.approx(math.sqrt(9.9), rel=1e-7)


@pytest.mark.parametrize("frequency", [10 ** np.arange(-0.7, 2, 0.1), 10 ** np.arange(-2, 0.7, 0.1)])
def test_noise_band_not_covered_fails(frequency, tmp_path):
    noise_files(tmp_path, frequency=frequency, onoise=1e-6 / np.sqrt(frequency))
    assert_error("noise", tmp_path)


# buffer_loop

def two_pole_margin(gain=1000.0, first=100.0, second=100e3):
    quadratic = [1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2]
    crossing = math.sqrt(max(np.roots(quadratic).real))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


@pytest.mark.parametrize("top, offset", [(0.512, 2.0), (0.508, -2.0)])
def test_buffer_loop_two_pole(top, offset, tmp_path):
    buffer_loop_files(tmp_path, top=top)
    code, figures, output = run("buffer_loop", tmp_path)
    assert code == 0, output
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(1.0))), abs=1e-6)
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(), abs=0.05)
    assert figures["offset_mv"] == pytest.approx(offset, rel=1e-6)
    assert figures["idiv_pa"] == pytest.approx(250, rel=1e-7)
    assert figures["idiv_pct"] == pytest.approx(100 * 250e-12 / 12e-9, rel=1e-7)


def test_buffer_loop_unwraps_past_180(tmp_path):
    loop = 100 / (1 + 1j * LOOP_FREQUENCIES / 1e3) ** 3
    buffer_loop_files(tmp_path, loop=loop)
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(100 ** (2 / 3) - 1)))
    assert run("buffer_loop", tmp_path)[1]["pm_deg"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("phases, margin", [([0, -90, -180], 90), ([0, -150, -100], 30)])
def test_buffer_loop_takes_first_fall_through_unity(phases, margin, tmp_path):
    # magnitude crosses 1 falling at 100 Hz, rising at 1 kHz and falling again at 10 kHz
    exponent = np.log10(LOOP_FREQUENCIES)
    decibels = np.interp(exponent, [0, 2.5, 3.5, 8], [40, -10, 10, -80])
    phase = np.radians(np.interp(exponent, [0, 2, 4], phases))
    buffer_loop_files(tmp_path, loop=10 ** (decibels / 20) * np.exp(1j * phase))
    assert run("buffer_loop", tmp_path)[1]["pm_deg"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("loop", [1000 / (1 + 1j * LOOP_FREQUENCIES / 1e9),
                                  0.5 / (1 + 1j * LOOP_FREQUENCIES / 1e3),
                                  -two_pole(LOOP_FREQUENCIES)])
def test_buffer_loop_unusable_gain_fails(loop, tmp_path):
    buffer_loop_files(tmp_path, loop=loop)
    assert_error("buffer_loop", tmp_path)


@pytest.mark.parametrize("change, inside", [
    ({"vbe": 0.29}, False), ({"vbe": 0.71}, False), ({"idiv": 0.5e-12}, False), ({"idiv": 11e-9}, False),
    ({"itail": 2e-9}, False), ({"itail": 70e-9}, False),
    ({"seed": {"vbe": 0.29, "idd": 30e-9}}, False), ({"seed": {"vbe": 0.71, "idd": 30e-9}}, False),
    ({"seed": {"vbe": 0.51, "idd": 9e-9}}, False), ({"seed": {"vbe": 0.51, "idd": 410e-9}}, False),
    ({"seed": {"vref": 0.39, "idd": 70e-9}}, False), ({"seed": {"vref": 0.71, "idd": 70e-9}}, False),
    ({"seed": {"vref": 0.55, "idd": 19e-9}}, False),
    ({"seed": {"vref": 0.55, "vbe": 0.71, "idd": 70e-9}}, False),
    ({"seed": {"vref": 0.39, "vbe": 0.51, "idd": 70e-9}}, False),
    ({"idiv": 2e-12, "itail": 50e-9, "vbe": 0.31}, True), ({"seed": {"vbe": 0.69, "idd": 11e-9}}, True),
    ({"seed": {"vref": 0.55, "idd": 21e-9}}, True),
])
def test_buffer_loop_window(change, inside, tmp_path):
    buffer_loop_files(tmp_path, **change)
    if inside:
        code, figures, output = run("buffer_loop", tmp_path)
        assert code == 0 and sorted(figures) == sorted(FIGURES["buffer_loop"]), output
    else:
        assert_gated("buffer_loop", tmp_path)


def test_buffer_loop_seed_without_level_fails(tmp_path):
    buffer_loop_files(tmp_path, seed={"vdd": 1.2, "idd": 30e-9})
    assert_error("buffer_loop", tmp_path)


# bias_start

def test_bias_start_figures(tmp_path):
    time = np.concatenate((uneven_time(1.6e-3, 3000), np.linspace(1.6e-3, 1.8e-3 - 1e-10, 300)[1:],
                           np.linspace(1.8e-3, 2e-3, 3)))
    iinj = np.where(time < 1.6e-3, 2e-9, np.where(time < 1.8e-3, 40e-12, 60e-12))
    bias_start_files(tmp_path, time=time, ibias=5e-9 * (1 - np.exp(-time / 0.1e-3)), iinj=iinj)
    code, figures, output = run("bias_start", tmp_path)
    assert code == 0, output
    assert figures["t_settle_ms"] == pytest.approx(0.1 * math.log(100), rel=1e-3)
    assert figures["inj_pa"] == pytest.approx(50, rel=1e-4)
    assert figures["inj_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["idd_na"] == pytest.approx(30, rel=1e-6)
    assert figures["restart_na"] == pytest.approx(3000, rel=1e-6)


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_bias_start_settling_from_either_side(step, tmp_path):
    time = uneven_time(2e-3, 4000)
    bias_start_files(tmp_path, time=time, ibias=5e-9 * (1 - step * np.exp(-time / 0.1e-3)))
    assert run("bias_start", tmp_path)[1]["t_settle_ms"] == pytest.approx(0.1 * math.log(50), rel=1e-3)


def test_bias_start_not_settled(tmp_path):
    time = uneven_time(2e-3, 1000)
    bias_start_files(tmp_path, time=time, ibias=2e-9 + 2e-6 * time)
    assert "band" in assert_gated("bias_start", tmp_path)


@pytest.mark.parametrize("final, inside", [(0.9e-9, False), (31e-9, False), (1.1e-9, True), (29e-9, True)])
def test_bias_start_window(final, inside, tmp_path):
    time = uneven_time(2e-3, 2000)
    bias_start_files(tmp_path, time=time, ibias=final * (1 - np.exp(-time / 0.1e-3)))
    if inside:
        code, figures, output = run("bias_start", tmp_path)
        assert code == 0 and sorted(figures) == sorted(FIGURES["bias_start"]), output
    else:
        assert_gated("bias_start", tmp_path)


# windows of the operating-point benches

POINT_FILES = {"gate_share": gate_share_files, "psrr": psrr_files, "noise": noise_files}


@pytest.mark.parametrize("bench", POINT_FILES)
@pytest.mark.parametrize("values", [(0.39, 70e-9), (0.71, 70e-9), (0.55, 19e-9), (0.55, 410e-9)])
@pytest.mark.parametrize("where", ["point", "seed"])
def test_point_window(bench, values, where, tmp_path):
    POINT_FILES[bench](tmp_path, **{where: values})
    assert_gated(bench, tmp_path)
