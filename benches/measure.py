#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

# working window
VREF_MIN = 0.40
VREF_MAX = 0.70
IDD_MIN = 20e-9
IDD_MAX = 400e-9

# buffer_loop window
VBE_MIN = 0.30
VBE_MAX = 0.70
IDIV_MIN = 1e-12
IDIV_MAX = 10e-9
ITAIL_MIN = 3e-9
ITAIL_MAX = 60e-9
BUFFER_SEED_IDD_MIN = 10e-9

# bias_start window
IBIAS_MIN = 1e-9
IBIAS_MAX = 30e-9

# intervals and levels
SETTLE_BAND = 0.01
SETTLED_TAIL = 1e-3
DRIFT_LIMIT = 5e-4
STEADY_LEVEL = 0.99
RAMP_END_LEVEL = 0.999
TAIL_FRACTION = 0.2
DIP_ARMED = 0.99
DIP_LEVEL = 0.9
BEFORE_DIP = 0.5e-3
CLAMP_LEVEL = 0.5
DEAD_LEVEL = 0.1
LEVEL_TOLERANCE = 0.03
PSRR_FREQUENCY = 100.0
NOISE_LOW = 0.1
NOISE_HIGH = 10.0

# a fitted curvature below this fraction of the largest vref counts as zero,
# because exactly linear data still fits with a rounding-sized curvature
CURVATURE_FLOOR = 1e-12

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
UNITS = {"V": 1.0, "nA": 1e9, "pA": 1e12}


class MeasureError(Exception):
    pass


def read_table(directory, name, columns, rows=None, least=2):
    path = os.path.join(directory, name)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {name}: {error.strerror}")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{name} is empty")
    header = lines[0].split()

    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{name} line {number} has {len(fields)} fields, the header has {len(header)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{name} line {number}: '{field}' is not a number")
        values = [float(field) for field in fields]
        if not all(np.isfinite(values)):
            raise MeasureError(f"{name} line {number} holds a value out of range")
        data.append(values)

    if rows is not None:
        if len(data) != rows:
            raise MeasureError(f"{name} has {len(data)} data rows, {rows} expected")
    elif len(data) < least:
        raise MeasureError(f"{name} has {len(data)} data rows, at least {least} needed")

    # the first column is the simulator's scale and may repeat a vector name
    values = np.array(data)
    table = {}
    for index, column in enumerate(header[1:], start=1):
        if column in table:
            raise MeasureError(f"{name} has column {column} more than once")
        table[column] = values[:, index]
    table.setdefault(header[0], values[:, 0])
    for column in columns:
        if column not in table:
            raise MeasureError(f"{name} has no column {column}")
    return table


def check_order(values, where, strict):
    steps = np.diff(values)
    if strict and not np.all(steps > 0):
        raise MeasureError(f"{where} does not rise strictly")
    if not np.all(steps >= 0):
        raise MeasureError(f"{where} falls")
    if values[-1] <= values[0]:
        raise MeasureError(f"{where} spans no interval")


def check_window(problems, where, values, low, high, unit):
    scale = UNITS[unit]
    lowest = np.min(values)
    highest = np.max(values)
    if lowest < low:
        problems.append(f"gate: {where} {lowest * scale:.6g} {unit} below {low * scale:g} {unit}")
    if highest > high:
        problems.append(f"gate: {where} {highest * scale:.6g} {unit} above {high * scale:g} {unit}")


def check_reference(problems, name, table):
    check_window(problems, f"{name} vref", table["vref"], VREF_MIN, VREF_MAX, "V")
    check_window(problems, f"{name} idd", table["idd"], IDD_MIN, IDD_MAX, "nA")


def trapezoid(values, time):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def interval_mean(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"data from {time[0]:g} to {time[-1]:g} s do not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    span = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return trapezoid(samples, span) / (stop - start)


def tail_mean(time, values, fraction):
    return interval_mean(time, values, time[-1] - fraction * (time[-1] - time[0]), time[-1])


def crossing(time, values, index, level):
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settle_time(time, values, final):
    band = SETTLE_BAND * abs(final)
    outside = np.abs(values - final) > band
    if outside[-1]:
        return None, "outside the 1% band at the last sample"
    if not outside.any():
        return None, "never outside the 1% band"
    last = np.nonzero(outside)[0][-1]
    level = final + band if values[last] > final else final - band
    return crossing(time, values, last + 1, level), None


def box_tempco(temp, vref):
    return (vref.max() - vref.min()) / (vref.mean() * (temp.max() - temp.min())) * 1e6


def flat_point(temp, vref):
    centre = (temp.max() + temp.min()) / 2
    half = (temp.max() - temp.min()) / 2
    curvature, slope, level = np.polyfit((temp - centre) / half, vref, 2)
    if abs(curvature) <= CURVATURE_FLOOR * np.max(np.abs(vref)):
        return None
    return centre - half * slope / (2 * curvature), level - slope**2 / (4 * curvature)


def line_regulation(vdd, vref):
    return (vref.max() - vref.min()) / vref.mean() / (vdd.max() - vdd.min()) * 100


def psrr_at(frequency, gain, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"psrr.dat covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {target:g} Hz")
    return -float(np.interp(np.log10(target), np.log10(frequency), 20 * np.log10(gain)))


def band_noise(frequency, density, low, high):
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(
            f"noise.dat covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    edges = 10 ** np.interp(np.log10([low, high]), np.log10(frequency), np.log10(density))
    inside = (frequency > low) & (frequency < high)
    span = np.concatenate(([low], frequency[inside], [high]))
    samples = np.concatenate(([edges[0]], density[inside], [edges[1]]))
    return np.sqrt(trapezoid(samples**2, span))


def loop_margin(frequency, real, imaginary):
    magnitude = np.hypot(real, imaginary)
    phase = np.degrees(np.unwrap(np.arctan2(imaginary, real)))
    gain = 20 * np.log10(magnitude)
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("buffer_loop.dat: the loop gain never falls through 1")
    index = falls[0]
    fraction = gain[index] / (gain[index] - gain[index + 1])
    return gain[0], 180 + phase[index] + fraction * (phase[index + 1] - phase[index])


def final_state(name, data):
    time = data["time"]
    check_order(time, f"{name} time", strict=False)
    start = time[-1] - SETTLED_TAIL
    vref = interval_mean(time, data["vref"], start, time[-1])
    idd = interval_mean(time, data["idd"], start, time[-1])
    problems = []
    check_window(problems, f"{name} final vref", vref, VREF_MIN, VREF_MAX, "V")
    check_window(problems, f"{name} final idd", idd, IDD_MIN, IDD_MAX, "nA")
    return vref, idd, problems


def drift(time, values, start, stop):
    # for a straight line, twice the step between the means of the two halves is its change
    middle = (start + stop) / 2
    return 2 * (interval_mean(time, values, middle, stop) - interval_mean(time, values, start, middle))


def ramp_end(time, vdd, name):
    final = vdd[-1]
    if final <= 0:
        raise MeasureError(f"{name}: vdd ends at {final:g} V")
    level = RAMP_END_LEVEL * final
    above = np.nonzero(vdd >= level)[0]
    if above[0] == 0:
        raise MeasureError(f"{name}: vdd starts at its final level, there is no ramp")
    if np.min(vdd[above[0]:]) < STEADY_LEVEL * final:
        raise MeasureError(f"{name}: vdd falls again after its ramp")
    return crossing(time, vdd, above[0], level)


def settled(name, data, vref, figures, origin=0.0):
    settle, reason = settle_time(data["time"], data["vref"], vref)
    if reason:
        return figures, [f"gate: {name} vref {reason}"]

    # a reference already in its band at the origin counts as settled there
    figures.append(("t_settle_ms", max(settle - origin, 0.0) * 1e3))
    return figures, []


def power_up(directory):
    data = read_table(directory, "power_up.dat", ["time", "vref", "idd"])
    vref, idd, problems = final_state("power_up.dat", data)
    figures = [("vref_v", vref), ("idd_na", idd * 1e9)]
    if problems:
        return figures, problems
    figures.append(("vref_peak_v", data["vref"].max()))
    return settled("power_up.dat", data, vref, figures)


def hold_release(data, name):
    # the bench holds the lines while its control is above half its height
    time, hold = data["time"], data["hold"]
    check_order(time, f"{name} time", strict=False)
    level = CLAMP_LEVEL * hold.max()
    if hold.max() <= 0 or hold[0] < level:
        raise MeasureError(f"{name}: the hold is not closed at the start")
    low = np.nonzero(hold < level)[0]
    if low.size == 0:
        raise MeasureError(f"{name}: the hold never opens")
    if np.any(hold[low[0]:] >= level):
        raise MeasureError(f"{name}: the hold closes again after its release")
    return crossing(time, hold, low[0], level)


def held_start(name, data, state_problems):
    time, vdd = data["time"], data["vdd"]
    release = hold_release(data, name)

    steady = time >= release - BEFORE_DIP
    if vdd[-1] <= 0 or np.min(vdd[steady]) < STEADY_LEVEL * vdd[-1]:
        raise MeasureError(f"{name}: vdd is not steady from 0.5 ms before the release to the end")

    problems = state_problems(release)
    if problems:
        return [], problems

    vref, idd, problems = final_state(name, data)
    figures = [("vref_v", vref), ("idd_na", idd * 1e9)]
    if problems:
        return figures, problems + [f"gate: {name} the reference did not start from the held state"]
    figures.append(("t_release_ms", release * 1e3))
    return settled(name, data, vref, figures, origin=release)


def dead_start(directory):
    name = "dead_start.dat"
    data = read_table(directory, name, ["time", "vref", "idd", "vdd", "hold", "ng"])

    def not_dead(release):
        problems = []
        for line in ("vref", "ng"):
            value = float(np.interp(release, data["time"], data[line]))
            if value > DEAD_LEVEL:
                problems.append(f"gate: {name} {line} is {value:.3g} V at the release, "
                                f"above {DEAD_LEVEL:g} V, so the state was not dead")
        return problems

    return held_start(name, data, not_dead)


def partial_start(directory):
    name = "partial_start.dat"
    data = read_table(directory, name, ["time", "vref", "idd", "vdd", "hold", "ng", "level"])

    def not_held(release):
        problems = []
        vref = float(np.interp(release, data["time"], data["vref"]))
        if vref > DEAD_LEVEL:
            problems.append(f"gate: {name} vref is {vref:.3g} V at the release, "
                            f"above {DEAD_LEVEL:g} V, so the state was not held")
        ng = float(np.interp(release, data["time"], data["ng"]))
        level = float(np.interp(release, data["time"], data["level"]))
        if abs(ng - level) > LEVEL_TOLERANCE:
            problems.append(f"gate: {name} ng is {ng:.3g} V at the release, not at its level of {level:.3g} V")
        return problems

    figures, problems = held_start(name, data, not_held)
    if not problems:
        figures.append(("ng_level_v", float(data["level"][0])))
    return figures, problems


def startup_slow_ramp(directory):
    data = read_table(directory, "startup_slow_ramp.dat", ["time", "vref", "idd", "vdd"])
    vref, idd, problems = final_state("startup_slow_ramp.dat", data)
    end = ramp_end(data["time"], data["vdd"], "startup_slow_ramp.dat")
    figures = [("vref_v", vref), ("idd_na", idd * 1e9), ("t_ramp_ms", end * 1e3)]
    if problems:
        return figures, problems
    return settled("startup_slow_ramp.dat", data, vref, figures, origin=end)


def mismatch(directory):
    data = read_table(directory, "mismatch.dat", ["time", "vref", "idd"])
    vref, idd, problems = final_state("mismatch.dat", data)
    time = data["time"]
    start = time[-1] - SETTLED_TAIL
    inside = time >= start
    check_window(problems, "mismatch.dat vref over the reading window", data["vref"][inside], VREF_MIN, VREF_MAX, "V")
    check_window(problems, "mismatch.dat idd over the reading window", data["idd"][inside], IDD_MIN, IDD_MAX, "nA")
    change = drift(time, data["vref"], start, time[-1])
    if abs(change) > DRIFT_LIMIT * abs(vref):
        problems.append(f"gate: mismatch.dat vref moves {change * 1e3:.3g} mV over the reading window, "
                        f"more than {DRIFT_LIMIT:.2%} of its level")
    if problems:
        return [], problems
    return [("vref_v", vref), ("idd_na", idd * 1e9)], []


def recovery(name, data, start, end):
    time, vref, idd = data["time"], data["vref"], data["idd"]
    before = interval_mean(time, vref, start - BEFORE_DIP, start)
    before_idd = interval_mean(time, idd, start - BEFORE_DIP, start)
    problems = []
    check_window(problems, f"{name} vref before the event", before, VREF_MIN, VREF_MAX, "V")
    check_window(problems, f"{name} idd before the event", before_idd, IDD_MIN, IDD_MAX, "nA")
    check_window(problems, f"{name} final vref", vref[-1], VREF_MIN, VREF_MAX, "V")
    check_window(problems, f"{name} final idd", idd[-1], IDD_MIN, IDD_MAX, "nA")
    if problems:
        return [], problems

    after = time > end
    span = np.concatenate(([end], time[after]))
    samples = np.concatenate(([np.interp(end, time, vref)], vref[after]))
    settle, reason = settle_time(span, samples, before)
    if reason:
        return [], [f"gate: {name} vref after the event {reason}"]
    return [("t_restart_ms", (settle - end) * 1e3)], []


def brown_out(directory):
    data = read_table(directory, "brown_out.dat", ["time", "vref", "idd", "vdd"])
    time, vdd = data["time"], data["vdd"]
    check_order(time, "brown_out.dat time", strict=False)

    # dip and restore from the supply
    full = vdd.max()
    armed = np.argmax(vdd > DIP_ARMED * full)
    low = np.nonzero(vdd[armed:] < DIP_LEVEL * full)[0]
    if full <= 0 or low.size == 0:
        raise MeasureError(f"brown_out.dat: vdd never dips below {DIP_LEVEL:g} of its maximum")
    fall = armed + low[0]
    back = np.nonzero(vdd[fall:] > DIP_ARMED * full)[0]
    if back.size == 0:
        raise MeasureError(f"brown_out.dat: vdd never returns above {DIP_ARMED:g} of its maximum")
    rise = fall + back[0]
    dip = crossing(time, vdd, fall, DIP_LEVEL * full)
    restore = crossing(time, vdd, rise, DIP_ARMED * full)
    return recovery("brown_out.dat", data, dip, restore)


def restart(directory):
    data = read_table(directory, "restart.dat", ["time", "vref", "idd", "clamp"])
    time, clamp = data["time"], data["clamp"]
    check_order(time, "restart.dat time", strict=False)

    # the clamp holds NG at VSS while its control is above half its height
    level = CLAMP_LEVEL * clamp.max()
    high = np.nonzero(clamp > level)[0]
    if clamp.max() <= 0 or high.size == 0:
        raise MeasureError("restart.dat: the clamp never closes")
    low = np.nonzero(clamp[high[0]:] < level)[0]
    if low.size == 0:
        raise MeasureError("restart.dat: the clamp never opens again")
    close = crossing(time, clamp, high[0], level)
    release = crossing(time, clamp, high[0] + low[0], level)
    return recovery("restart.dat", data, close, release)


def tempco(directory):
    data = read_table(directory, "tempco.dat", ["temp", "vref", "idd"], least=3)
    seed = read_table(directory, "tempco_seed.dat", ["vref", "idd"], rows=1)
    temp, vref = data["temp"], data["vref"]
    if temp[0] > temp[-1]:
        check_order(temp[::-1], "tempco.dat temp", strict=True)
    else:
        check_order(temp, "tempco.dat temp", strict=True)

    problems = []
    check_reference(problems, "tempco.dat", data)
    check_reference(problems, "tempco_seed.dat", seed)
    if problems:
        return [], problems

    figures = [("tc_ppm", box_tempco(temp, vref))]
    for column in data:
        if column.startswith("hr_"):
            figures.append((f"{column}_mv", data[column].min() * 1e3))
    flat = flat_point(temp, vref)
    if flat is None:
        return figures, ["tempco.dat: fitted curvature is zero, no flat point"]
    figures += [("t_flat_c", flat[0]), ("vref_flat_v", flat[1])]
    return figures, []


def line(directory):
    data = read_table(directory, "line.dat", ["vdd", "vref", "idd"])
    seed = read_table(directory, "line_seed.dat", ["vref", "idd"], rows=1)
    if data["vdd"].max() <= data["vdd"].min():
        raise MeasureError("line.dat: vdd is not swept")

    problems = []
    check_reference(problems, "line.dat", data)
    check_reference(problems, "line_seed.dat", seed)
    if problems:
        return [], problems
    return [("reg_pct_per_v", line_regulation(data["vdd"], data["vref"]))], []


def psrr(directory):
    data = read_table(directory, "psrr.dat", ["frequency", "gain"])
    point = read_table(directory, "psrr_op.dat", ["vref", "idd"], rows=1)
    seed = read_table(directory, "psrr_seed.dat", ["vref", "idd"], rows=1)
    check_order(data["frequency"], "psrr.dat frequency", strict=True)

    problems = []
    check_reference(problems, "psrr_op.dat", point)
    check_reference(problems, "psrr_seed.dat", seed)
    if problems:
        return [], problems
    if data["frequency"][0] <= 0 or np.any(data["gain"] <= 0):
        raise MeasureError("psrr.dat holds a frequency or gain that is not positive")
    return [("psrr_db", psrr_at(data["frequency"], data["gain"], PSRR_FREQUENCY))], []


def noise(directory):
    data = read_table(directory, "noise.dat", ["frequency", "onoise"])
    point = read_table(directory, "noise_op.dat", ["vref", "idd"], rows=1)
    seed = read_table(directory, "noise_seed.dat", ["vref", "idd"], rows=1)
    check_order(data["frequency"], "noise.dat frequency", strict=True)

    problems = []
    check_reference(problems, "noise_op.dat", point)
    check_reference(problems, "noise_seed.dat", seed)
    if problems:
        return [], problems
    if data["frequency"][0] <= 0 or np.any(data["onoise"] <= 0):
        raise MeasureError("noise.dat holds a frequency or density that is not positive")
    total = band_noise(data["frequency"], data["onoise"], NOISE_LOW, NOISE_HIGH)
    return [("vn_uvrms", total * 1e6)], []


def buffer_loop(directory):
    data = read_table(directory, "buffer_loop.dat", ["frequency", "tre", "tim"])
    point = read_table(directory, "buffer_loop_op.dat", ["vbe", "top", "mid", "idiv", "itail"], rows=1)
    seed = read_table(directory, "buffer_loop_seed.dat", ["idd"], rows=1)
    check_order(data["frequency"], "buffer_loop.dat frequency", strict=True)

    problems = []
    check_window(problems, "buffer_loop_op.dat vbe", point["vbe"], VBE_MIN, VBE_MAX, "V")
    check_window(problems, "buffer_loop_op.dat idiv", point["idiv"], IDIV_MIN, IDIV_MAX, "pA")
    check_window(problems, "buffer_loop_op.dat itail", point["itail"], ITAIL_MIN, ITAIL_MAX, "nA")
    if "vref" not in seed and "vbe" not in seed:
        raise MeasureError("buffer_loop_seed.dat has neither vref nor vbe")
    if "vref" in seed:
        check_reference(problems, "buffer_loop_seed.dat", seed)
    if "vbe" in seed:
        check_window(problems, "buffer_loop_seed.dat vbe", seed["vbe"], VBE_MIN, VBE_MAX, "V")
        check_window(problems, "buffer_loop_seed.dat idd", seed["idd"], BUFFER_SEED_IDD_MIN, IDD_MAX, "nA")
    if problems:
        return [], problems
    if data["tre"][0] <= 0:
        raise MeasureError("buffer_loop.dat: T is not positive at the lowest frequency")
    if np.any(np.hypot(data["tre"], data["tim"]) == 0):
        raise MeasureError("buffer_loop.dat: T is zero at some frequency")

    gain, margin = loop_margin(data["frequency"], data["tre"], data["tim"])
    vbe, top = point["vbe"][0], point["top"][0]
    idiv, itail = point["idiv"][0], point["itail"][0]
    return [
        ("gain_db", gain),
        ("pm_deg", margin),
        ("offset_mv", (top - vbe) * 1e3),
        ("idiv_pa", idiv * 1e12),
        ("idiv_pct", 100 * idiv / itail),
    ], []


def bias_start(directory):
    data = read_table(directory, "bias_start.dat", ["time", "ibias", "iinj", "idd"])
    probe = read_table(directory, "bias_start_restart.dat", ["irestart"], rows=1)
    time = data["time"]
    check_order(time, "bias_start.dat time", strict=False)
    final = tail_mean(time, data["ibias"], TAIL_FRACTION)

    problems = []
    check_window(problems, "bias_start.dat final ibias", final, IBIAS_MIN, IBIAS_MAX, "nA")
    if problems:
        return [], problems
    settle, reason = settle_time(time, data["ibias"], final)
    if reason:
        return [], [f"gate: bias_start.dat ibias {reason}"]
    injected = tail_mean(time, data["iinj"], TAIL_FRACTION)
    return [
        ("t_settle_ms", settle * 1e3),
        ("inj_pa", injected * 1e12),
        ("inj_pct", 100 * injected / final),
        ("idd_na", tail_mean(time, data["idd"], TAIL_FRACTION) * 1e9),
        ("restart_na", probe["irestart"][0] * 1e9),
    ], []


GATE_LINES = ["ng", "pg", "pc", "vr"]


def gate_share(directory):
    columns = ["vref", "idd"] + [f"gate_{line}" for line in GATE_LINES] + [f"drain_{line}" for line in GATE_LINES]
    data = read_table(directory, "gate_share.dat", columns, rows=1)
    seed = read_table(directory, "gate_share_seed.dat", ["vref", "idd"], rows=1)

    problems = []
    check_reference(problems, "gate_share.dat", data)
    check_reference(problems, "gate_share_seed.dat", seed)
    if problems:
        return [], problems

    # each device reports its gate and drain current in its own sign, so the share takes magnitudes
    figures = []
    for line in GATE_LINES:
        drain = data[f"drain_{line}"][0]
        if drain == 0:
            raise MeasureError(f"gate_share.dat: the current that sets {line} is zero")
        figures.append((f"{line}_pct", 100 * abs(data[f"gate_{line}"][0]) / abs(drain)))
    figures.append(("gate_share_pct", max(value for _, value in figures)))
    return figures, []


# trim search
TRIM_SLOPES = list(range(-8, 8))
TRIM_CURVATURES = list(range(8))
TRIM_START = 0.0
TRIM_STOP = 70.0
TRIM_LEVEL_CELSIUS = 27.0
TRIM_SEED_FILE = "trim_seed.dat"

# a step against the code by less than these is flat, because the solver's tolerances move
# a curve by a few microvolts between runs
TRIM_SLOPE_FLOOR = 0.1
TRIM_BOW_FLOOR = 5e-6


def trim_label(slope, curvature):
    return f"s{'m' if slope < 0 else ''}{abs(slope)}_c{curvature}"


def trim_file(slope, curvature):
    return f"trim_{trim_label(slope, curvature)}.dat"


def trim_seed_problems(directory):
    """The ramp at code 0 that seeds every sweep must end in the working windows."""
    problems = []
    check_reference(problems, TRIM_SEED_FILE, read_table(directory, TRIM_SEED_FILE, ["vref", "idd"], rows=1))
    return problems


def trim_curve(directory, slope, curvature, problems):
    name = trim_file(slope, curvature)
    data = read_table(directory, name, ["temp", "vref", "idd"], least=3)
    if data["temp"][0] > data["temp"][-1]:
        data = {column: values[::-1] for column, values in data.items()}
    temp = data["temp"]
    check_order(temp, f"{name} temp", strict=True)
    if temp[0] != TRIM_START or temp[-1] != TRIM_STOP:
        raise MeasureError(f"{name} runs from {temp[0]:g} to {temp[-1]:g} C, not {TRIM_START:g} to {TRIM_STOP:g} C")
    check_reference(problems, name, data)
    return temp, data["vref"]


def curve_slope(temp, vref):
    return np.polyfit(temp, vref, 1)[0] / vref.mean() * 1e6


def curve_bow(temp, vref):
    """Height of the middle of the curve over its chord, positive for an arch."""
    middle = (temp[0] + temp[-1]) / 2
    return float(np.interp(middle, temp, vref)) - (vref[0] + vref[-1]) / 2


def wrong_steps(values, rising, floor):
    steps = np.diff(np.asarray(values, float))
    if not rising:
        steps = -steps
    return int(np.sum(steps < -floor))


def trim_curves(directory, pairs):
    problems = []
    curves = {pair: trim_curve(directory, *pair, problems) for pair in pairs}
    return curves, problems


def trim_slope_choice(curves):
    """The slope code of the flattest curve without curvature correction."""
    return min(TRIM_SLOPES, key=lambda slope: (box_tempco(*curves[slope, 0]), abs(slope)))


def trim_prediction(curves, base):
    """The pair whose curve, read as the sum of its slope step and its curvature step, is flattest.

    The slope steps come from the runs at curvature code 0 and the curvature steps from the
    runs at the base slope code."""
    temp, reference = curves[base, 0]

    def predicted(pair):
        slope, curvature = pair
        vref = curves[slope, 0][1] + curves[base, curvature][1] - reference
        return box_tempco(temp, vref), abs(slope), curvature

    return min(((slope, curvature) for slope in TRIM_SLOPES for curvature in TRIM_CURVATURES), key=predicted)


def trim_candidates(pair):
    slope, curvature = pair
    return [(step, curvature) for step in (slope, slope - 1, slope + 1) if step in TRIM_SLOPES]


def trim_plan(directory, phase):
    """The pairs that a phase of the search runs, from the runs of the phases before it."""
    if phase == 0:
        return [(slope, 0) for slope in TRIM_SLOPES], []
    curves, problems = trim_curves(directory, [(slope, 0) for slope in TRIM_SLOPES])
    if problems:
        return [], problems
    base = trim_slope_choice(curves)
    if phase == 1:
        return [(base, curvature) for curvature in TRIM_CURVATURES[1:]], []
    more, problems = trim_curves(directory, [(base, curvature) for curvature in TRIM_CURVATURES[1:]])
    if problems:
        return [], problems
    return [pair for pair in trim_candidates(trim_prediction(curves | more, base)) if pair not in curves | more], []


def trim(directory):
    problems = trim_seed_problems(directory)
    if problems:
        return [], problems
    slopes, problems = trim_curves(directory, [(slope, 0) for slope in TRIM_SLOPES])
    if problems:
        return [], problems
    base = trim_slope_choice(slopes)
    bows, problems = trim_curves(directory, [(base, curvature) for curvature in TRIM_CURVATURES])
    if problems:
        return [], problems
    curves = slopes | bows
    checks, problems = trim_curves(directory, trim_candidates(trim_prediction(curves, base)))
    if problems:
        return [], problems
    curves |= checks

    # the best pair of every code run, the smaller codes first where two tie
    best = min(curves, key=lambda pair: (box_tempco(*curves[pair]), abs(pair[0]), pair[1]))
    slope_steps = wrong_steps([curve_slope(*slopes[slope, 0]) for slope in TRIM_SLOPES], True, TRIM_SLOPE_FLOOR)
    bow_steps = wrong_steps([curve_bow(*bows[base, curvature]) for curvature in TRIM_CURVATURES], False,
                            TRIM_BOW_FLOOR)
    temp, lowest = bows[base, TRIM_CURVATURES[0]]
    highest = bows[base, TRIM_CURVATURES[-1]][1]
    level = float(np.interp(TRIM_LEVEL_CELSIUS, temp, lowest))
    shift = float(np.interp(TRIM_LEVEL_CELSIUS, temp, highest)) - level

    figures = [
        ("slope_code", best[0]),
        ("curv_code", best[1]),
        ("tc_ppm", box_tempco(*curves[best])),
        ("tc_untrimmed_ppm", box_tempco(*slopes[0, 0])),
        ("base_slope_code", base),
        ("lift_mv", (highest[-1] - lowest[-1]) * 1e3),
        ("level_shift_pct", 100 * abs(shift) / level),
        ("slope_wrong_steps", slope_steps),
        ("bow_wrong_steps", bow_steps),
        ("wrong_steps", slope_steps + bow_steps),
    ]
    for pair in sorted(curves):
        figures += [(f"slope_{trim_label(*pair)}_ppm", curve_slope(*curves[pair])),
                    (f"bow_{trim_label(*pair)}_mv", curve_bow(*curves[pair]) * 1e3)]
    return figures, []


BENCHES = {
    "power_up": power_up,
    "dead_start": dead_start,
    "partial_start": partial_start,
    "startup_slow_ramp": startup_slow_ramp,
    "gate_share": gate_share,
    "mismatch": mismatch,
    "brown_out": brown_out,
    "tempco": tempco,
    "line": line,
    "psrr": psrr,
    "noise": noise,
    "buffer_loop": buffer_loop,
    "bias_start": bias_start,
    "restart": restart,
    "trim": trim,
}


def main(arguments):
    bench = directory = None
    rest = list(arguments)
    while rest:
        item = rest.pop(0)
        if item == "--dir" and rest:
            directory = rest.pop(0)
        elif bench is None and not item.startswith("-"):
            bench = item
        else:
            print(f"measure: usage: measure.py BENCH [--dir DIR], not '{item}'", file=sys.stderr)
            return 2
    if bench not in BENCHES:
        print(f"measure: usage: measure.py BENCH [--dir DIR], BENCH one of {' '.join(BENCHES)}",
              file=sys.stderr)
        return 2
    directory = directory or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("measure: error: no data folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # a stray division or log of zero must stop the run, not print inf
    try:
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures, messages = BENCHES[bench](directory)
    except (MeasureError, FloatingPointError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"measure: error: {name} is not a finite number", file=sys.stderr)
            return 1

    for name, value in figures:
        print(f"{name} = {float(value):.9g}")
    for message in messages:
        print(f"measure: {message}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
