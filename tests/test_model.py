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
BENCH = ROOT / "benches" / "model.py"
CASES = Path(__file__).resolve().parent / "cases" / "model"

sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import mismatch  # noqa: E402

specification = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

CELSIUS = np.arange(0.0, 71.0, 5.0)


# temperature laws

def ideal_diode(celsius, vbe0, gap, xti, current):
    """VT ln(I/IS), with IS = IS0 (T/T0)^XTI exp(q EG/k (1/T0 - 1/T)) and VBE0 at 27 C."""
    boltzmann_over_charge = 1.380649e-23 / 1.602176634e-19
    kelvin, reference = celsius + 273.15, 300.15
    saturation = current(27.0) * np.exp(-vbe0 / (boltzmann_over_charge * reference))
    saturation = saturation * (kelvin / reference) ** xti * np.exp(gap / boltzmann_over_charge * (1 / reference - 1 / kelvin))
    return boltzmann_over_charge * kelvin * np.log(current(celsius) / saturation)


def test_vbe_law_fits_ideal_diode():
    current = model.CurrentLaw(model.Curve((math.log(5e-9), 4e-3, -2e-5)))
    vbe = ideal_diode(CELSIUS, 0.52, 1.12, 3.0, current)
    law = model.VbeLaw.fit(CELSIUS, vbe, model.CurrentLaw.fit(CELSIUS, current(CELSIUS)))
    assert law.vg0 == pytest.approx(1.12, abs=1e-6)
    assert law.eta == pytest.approx(3.0, abs=1e-4)
    assert law.vbe0 == pytest.approx(0.52, abs=1e-9)
    assert np.max(np.abs(law(CELSIUS) - vbe)) < 1e-9


def test_vbe_law_slope_and_current():
    constant = model.CurrentLaw(model.Curve((math.log(5e-9),)))
    law = model.VbeLaw(0.52, 1.12, 3.0, constant)

    # dVBE/dT = (VBE0 - VG0)/T0 - eta k/q at T0
    slope = (law(27.001) - law(26.999)) / 0.002
    assert slope == pytest.approx((0.52 - 1.12) / 300.15 - 3.0 * 1.380649e-23 / 1.602176634e-19, rel=1e-6)

    # twice the current lifts VBE by VT ln 2
    doubled = model.VbeLaw(0.52, 1.12, 3.0, model.CurrentLaw(model.Curve((math.log(5e-9), math.log(2) / 70))))
    assert doubled(97.0) - law(97.0) == pytest.approx(model.thermal_voltage(97.0) * math.log(2), rel=1e-9)


def test_current_law_recovers_exponent():
    current = 4e-9 * np.exp(3e-3 * (CELSIUS - 27) - 1e-5 * (CELSIUS - 27) ** 2)
    law = model.CurrentLaw.fit(CELSIUS, current)
    assert law(27.0) == pytest.approx(4e-9, rel=1e-12)
    assert law(70.0) == pytest.approx(4e-9 * math.exp(3e-3 * 43 - 1e-5 * 43**2), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.CurrentLaw.fit(CELSIUS, -current)


def test_step_with_unit_slope_and_ratio_of_eight():
    stage = model.Stage(8.0, model.Curve((1.0,)), model.Curve((1.0,)))
    assert stage.step(26.85) == pytest.approx(53.75e-3, abs=0.01e-3)
    assert model.thermal_voltage(26.85) == pytest.approx(25.852e-3, abs=1e-6)


def test_stage_fit_recovers_slope_factor():
    slope = 1.30 + 1e-3 * (CELSIUS - 27)
    ratio = 1.05 - 2e-4 * (CELSIUS - 27)
    step = slope * model.thermal_voltage(CELSIUS) * np.log(10 * ratio)
    stage = model.Stage.fit(CELSIUS, step, ratio, 10.0)
    assert stage.slope(27.0) == pytest.approx(1.30, abs=1e-9)
    assert stage.slope(70.0) == pytest.approx(1.343, abs=1e-9)
    assert np.max(np.abs(stage.step(CELSIUS) - step)) < 1e-12

    # the current ratio counts with the density, not against it
    inverted = model.Stage.fit(CELSIUS, step, 1 / ratio, 10.0)
    assert inverted.slope(27.0) == pytest.approx(1.30 * math.log(10.5) / math.log(10 / 1.05), rel=1e-6)


def test_stage_without_density_ratio_fails():
    step = np.full(CELSIUS.size, 0.05)
    for density in (1.0, 0.5):
        with pytest.raises(model.ModelError):
            model.Stage.fit(CELSIUS, step, np.ones(CELSIUS.size), density)
    with pytest.raises(model.ModelError):
        model.Stage.fit(CELSIUS, step, np.full(CELSIUS.size, 0.05), 10.0)


def test_follower_halves_with_offset():
    vbe = 0.55 - 1.9e-3 * (CELSIUS - 27)
    top = vbe + 1e-3 + 2e-6 * (CELSIUS - 27)
    mid = top * (0.5 + 1e-5 * (CELSIUS - 27))
    follower = model.Follower.fit(CELSIUS, vbe, top, mid)
    assert follower.ratio(27.0) == pytest.approx(0.5, abs=1e-12)
    assert follower.offset(27.0) == pytest.approx(1e-3, abs=1e-12)
    assert follower.mid(0.6, 27.0) == pytest.approx(0.5 * 0.601, abs=1e-12)
    assert follower.mid(0.6, 77.0) == pytest.approx(0.5005 * (0.601 + 1e-4), abs=1e-12)


def test_reference_adds_steps_to_mid():
    law = model.VbeLaw(0.52, 1.12, 3.0, model.CurrentLaw(model.Curve((math.log(5e-9),))))
    follower = model.Follower(model.Curve((0.5,)), model.Curve((-2e-3,)))
    stages = [model.Stage(10.0, model.Curve((1.0,)), model.Curve((1.4,))),
              model.Stage(6.0, model.Curve((1.0,)), model.Curve((1.2,)))]
    reference = model.Reference(law, follower, stages)
    thermal = model.thermal_voltage(27.0)
    mid = 0.5 * (0.52 - 2e-3)
    assert reference.stage_input(0, 27.0) == pytest.approx(mid, abs=1e-12)
    assert reference.stage_input(1, 27.0) == pytest.approx(mid + 1.4 * thermal * math.log(10), abs=1e-12)
    assert reference.vref(27.0) == pytest.approx(mid + thermal * (1.4 * math.log(10) + 1.2 * math.log(6)), abs=1e-12)


def test_box_tempco():
    assert model.box_tempco(np.array([0.0, 35.0, 70.0]), np.array([0.5, 0.5035, 0.5])) == \
        pytest.approx(0.0035 / (0.501166667 * 70) * 1e6, rel=1e-6)
    assert model.box_tempco(np.array([0.0, 35.0, 70.0]), np.array([0.5035, 0.5, 0.5035])) == \
        pytest.approx(0.0035 / (0.502333333 * 70) * 1e6, rel=1e-6)


@pytest.mark.parametrize("celsius, values", [
    (np.array([0.0, 10.0]), np.array([1.0, 2.0, 3.0])),
    (np.array([0.0, 10.0, 10.0, 20.0]), np.ones(4)),
    (np.array([0.0, 10.0, 20.0, 30.0]), np.array([1.0, np.nan, 1.0, 1.0])),
])
def test_fits_refuse_bad_samples(celsius, values):
    with pytest.raises(model.ModelError):
        model.Curve.fit(celsius, values, 1)


# mismatch

def test_pelgrom_coefficients():
    assert mismatch.threshold_sigma("nmos", 1e-6, 1e-6) == pytest.approx(3.9e-3, rel=1e-12)
    assert mismatch.threshold_sigma("pmos", 2e-6, 2e-6) == pytest.approx(1.1e-3, rel=1e-12)
    assert mismatch.threshold_sigma("nmos", 2e-6, 50e-6) == pytest.approx(0.39e-3, rel=1e-12)


def test_device_sigma_refers_current_errors_to_the_gate():
    device = model.Device("n.x.xm.nsg13_lv_nmos", "s1", "nmos", 1e-6, 1e-6, 25.0, -2.0)
    current = math.sqrt(0.005**2 + 0.004**2 + 0.002**2)
    assert device.sigma() == pytest.approx(2.0 * math.hypot(3.9e-3, current / 25.0), rel=1e-12)
    idle = model.Device("n.x.xm.nsg13_lv_nmos", "s1", "nmos", 1e-6, 1e-6, 0.0, 1.0)
    assert idle.sigma() == pytest.approx(3.9e-3, rel=1e-12)
    npn = model.Device("q.x.xq.qnpn13g2", "ctat", "npn", sensitivity=-0.03)
    assert npn.sigma() == pytest.approx(3e-3, rel=1e-12)


def test_vref_sigma_adds_blocks_in_power():
    devices = [model.Device("a", "one", "npn", sensitivity=0.03), model.Device("b", "one", "npn", sensitivity=-0.04),
               model.Device("c", "two", "npn", sensitivity=0.12)]
    total, blocks = model.vref_sigma(devices)
    assert blocks == {"one": pytest.approx(5e-3), "two": pytest.approx(12e-3)}
    assert total == pytest.approx(13e-3)


@pytest.mark.parametrize("device", [
    model.Device("a", "one", "nmos", 0.0, 1e-6, 25.0, 1.0),
    model.Device("b", "one", "resistor", 1e-6, 1e-6, 25.0, 1.0),
    model.Device("c", "one", "pmos", 1e-6, 1e-6, float("nan"), 1.0),
])
def test_device_without_mismatch_data_fails(device):
    with pytest.raises(model.ModelError):
        device.sigma()


# noise

FREQUENCY = 0.1 * 10 ** (np.arange(41) / 20)


def test_band_power_of_flat_and_flicker_noise():
    assert model.band_power(FREQUENCY, np.full(41, 1e-6)) == pytest.approx(9.9e-12, rel=1e-9)
    flicker = model.band_power(FREQUENCY, np.sqrt(1e-12 / FREQUENCY))
    assert flicker == pytest.approx(1e-12 * math.log(100), rel=5e-3)

    # a wider sweep is cut at the band edges
    wide = 0.05 * 10 ** (np.arange(55) / 20)
    assert model.band_power(wide, np.full(55, 1e-6)) == pytest.approx(9.9e-12, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY[1:], np.ones(40)),
    (FREQUENCY[:-1], np.ones(40)),
    (FREQUENCY[::-1], np.ones(41)),
    (FREQUENCY, -np.ones(41)),
    (FREQUENCY, np.ones(40)),
])
def test_band_power_refuses_bad_spectra(frequency, density):
    with pytest.raises(model.ModelError):
        model.band_power(frequency, density)


def test_vref_noise_adds_paths_in_amplitude_and_devices_in_power():
    flat = np.full(41, 1e-6)
    same = [model.Contribution("d", "bias", 0.5, flat), model.Contribution("d", "bias", 0.5, flat)]
    assert model.vref_noise(FREQUENCY, same)[0] == pytest.approx(math.sqrt(9.9e-12), rel=1e-9)
    opposed = [model.Contribution("d", "bias", 0.5, flat), model.Contribution("d", "bias", -0.5, flat)]
    assert model.vref_noise(FREQUENCY, opposed)[0] == pytest.approx(0.0, abs=1e-15)

    total, blocks = model.vref_noise(FREQUENCY, [model.Contribution("d", "s1", 1.0, flat),
                                                 model.Contribution("e", "s1", 2.0, flat),
                                                 model.Contribution("f", "s2", 1.0, flat)])
    assert blocks["s1"] == pytest.approx(math.sqrt(5 * 9.9e-12), rel=1e-9)
    assert total == pytest.approx(math.sqrt(6 * 9.9e-12), rel=1e-9)

    with pytest.raises(model.ModelError):
        model.vref_noise(FREQUENCY, [model.Contribution("d", "s1", 1.0, flat), model.Contribution("d", "s2", 1.0, flat)])


# the bench: netlists and decks

def test_netlist_walk_names_nets_and_devices():
    cells = bench.subcircuits((CASES / "cells.spice").read_text())
    assert cells["leafpair"]["ports"] == ["vdd", "vss", "in", "out"]
    placement = bench.Placement()
    bench.place(cells, [line.split() for line in ["xs1 vcc 0 in out leafpair", "xdut vcc 0 out ennor"]], placement)
    assert placement.nets == ["vcc", "in", "out", "xs1.s", "xdut.net_a"]
    assert placement.devices == [
        ("n.xs1.xin.nsg13_lv_pmos", "pmos", "s1"),
        ("n.xs1.xdi.nsg13_lv_pmos", "pmos", "s1"),
        ("q.xs1.xq.qnpn13g2", "npn", "s1"),
        ("n.xdut.x0.nsg13_lv_nmos", "nmos", None),
    ]


def test_netlist_walk_refuses_wrong_port_count():
    cells = bench.subcircuits((CASES / "cells.spice").read_text())
    with pytest.raises(bench.BenchError):
        bench.place(cells, [["xs1", "vcc", "0", "in", "leafpair"]], bench.Placement())


def test_feed_polynomial_follows_the_level():
    level = lambda celsius: 0.25 - 1.0e-3 * (celsius - 27) + 2e-6 * (celsius - 27) ** 2  # noqa: E731
    expression = bench.polynomial(bench.feed_curve(level))
    for celsius in (0.0, 27.0, 70.0):
        assert eval(expression.replace("temper", repr(celsius))) == pytest.approx(level(celsius), abs=1e-9)


def test_chain_gains_multiply_downstream():
    def run(name, gain):
        deck = bench.Deck(name, "", "", "out", {}, feed=True)
        return bench.BlockRun(deck, [], {"gain_plus": [gain * 1e-3], "gain_minus": [-gain * 1e-3]}, {})

    stages = [run(f"model_s{index}", gain) for index, gain in enumerate((0.9, 0.8, 0.7, 0.6), start=1)]
    chain = bench.chain_gains(run("model_follower", 0.5), stages)
    assert chain == pytest.approx({"model_s4": 1.0, "model_s3": 0.6, "model_s2": 0.42, "model_s1": 0.336,
                                   "model_follower": 0.3024, "model_ctat": 0.1512})


# the bench: block data

CASE_DEVICES = [("n.xs1.xin.nsg13_lv_pmos", "pmos", "s1"), ("n.xs1.xdi.nsg13_lv_pmos", "pmos", "s1"),
                ("q.xs1.xq.qnpn13g2", "npn", "s1")]


def case_deck():
    probes = {"output": "v(out)", "input": "v(in)", "idd": "-i(vsup)"}
    return bench.Deck("model_case", "", "", "out", probes, ("s1",), feed=True)


def case_folder(tmp_path):
    for path in CASES.glob("model_case_*.dat"):
        if "garbled" not in path.name:
            shutil.copy(path, tmp_path)
    return tmp_path


def test_block_data_read_back(tmp_path):
    run = bench.read_run(case_folder(tmp_path), case_deck(), CASE_DEVICES)
    assert run.gain() == pytest.approx(0.9)
    assert run.sensitivities() == pytest.approx([1.0, -1.0, 0.1])
    assert run.sweep["output"][-1] == pytest.approx(0.35 - 0.056)
    assert bench.check_run(run) == []

    def pelgrom(width, length):
        area = width * length * 1e12
        current = math.sqrt(0.0033**2 / area + (4e-9 / width) ** 2 + (2e-9 / length) ** 2)
        return math.hypot(2.2e-3 / math.sqrt(area), current / 30)

    chain = {"model_case": 0.5}
    total, blocks = bench.mismatch([run], chain)
    expected = math.sqrt((0.5 * pelgrom(1.25e-6, 12e-6)) ** 2 + (0.5 * pelgrom(12.5e-6, 12e-6)) ** 2 + (0.05 * 0.1) ** 2)
    assert total == pytest.approx(expected, rel=1e-9)
    assert blocks == {"s1": pytest.approx(expected, rel=1e-9)}

    vn, blocks = bench.noise([run], chain)
    assert vn == pytest.approx(0.5 * math.sqrt(9e-12 * math.log(100)), rel=5e-3)


@pytest.mark.parametrize("name", ["model_case_point.dat", "model_case_devices.dat", "model_case_sweep.dat",
                                  "model_case_noise.dat"])
def test_missing_block_data_fails(tmp_path, name):
    folder = case_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(bench.BenchError, match=name):
        bench.read_run(folder, case_deck(), CASE_DEVICES)


def test_garbled_block_data_fails(tmp_path):
    folder = case_folder(tmp_path)
    shutil.copy(CASES / "model_case_point_garbled.dat", folder / "model_case_point.dat")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_run(folder, case_deck(), CASE_DEVICES)


@pytest.mark.parametrize("name, edit, message", [
    ("model_case_sweep.dat", lambda lines: lines[:-1], "rows"),
    ("model_case_sweep.dat", lambda lines: [lines[0]] + [line.replace(" 3.0000000000e-08", "") for line in lines[1:]],
     "fields"),
    ("model_case_devices.dat", lambda lines: lines[:-1], "rows"),
    ("model_case_devices.dat", lambda lines: [lines[0].replace("minus_idd", "spare")] + lines[1:], "no column"),
    ("model_case_noise.dat", lambda lines: [lines[0].replace("xdi", "xdo")] + lines[1:], "no column"),
    ("model_case_point.dat", lambda lines: lines + lines[1:], "rows"),
    ("model_case_point.dat", lambda lines: [lines[0], lines[1].replace("3.3090000000e-01", "inf")], "not a number"),
    ("model_case_point.dat", lambda lines: lines[:1], "no data"),
    ("model_case_sweep.dat", lambda lines: [lines[0]] + [line.replace("7.0000000000e+01", "7.5000000000e+01")
                                                         for line in lines[1:]], "does not run"),
])
def test_cut_or_changed_block_data_fails(tmp_path, name, edit, message):
    folder = case_folder(tmp_path)
    path = folder / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(bench.BenchError, match=message):
        bench.read_run(folder, case_deck(), CASE_DEVICES)


def test_run_off_its_seed_or_pushed_too_far_fails(tmp_path):
    folder = case_folder(tmp_path)
    run = bench.read_run(folder, case_deck(), CASE_DEVICES)
    run.point["op_output"] = np.array([0.3315])
    assert any("settled seed run" in problem for problem in bench.check_run(run))
    run = bench.read_run(folder, case_deck(), CASE_DEVICES)
    run.table["plus"][2] = 0.36
    assert any("mismatch shift" in problem for problem in bench.check_run(run))
    run = bench.read_run(folder, case_deck(), CASE_DEVICES)
    run.point["seed_idd"] = np.array([1e-9])
    assert any("seed idd" in problem for problem in bench.check_run(run))


# the bench: ngspice and its command line

def test_simulator_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="broken.sp"):
        bench.simulate(deck)


def test_clean_simulation_passes(tmp_path):
    deck = tmp_path / "clean.sp"
    deck.write_text("clean\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    bench.simulate(deck)
    assert "v(a) = 1" in (tmp_path / "clean.log").read_text()


def command(tmp_path, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env, cwd=tmp_path)


def test_command_without_signoff_corner_fails(tmp_path):
    done = command(tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "model: error" in done.stderr


def test_command_with_netlist_lacking_top_level_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    shutil.copy(CASES / "cells.spice", netlist)
    text = netlist.read_text().replace(".subckt ennor ", ".subckt other ").replace(".ends ennor", ".ends other")
    netlist.write_text(text)
    done = command(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                   SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="27")
    assert done.returncode == 1
    assert done.stdout == ""
    assert "holds no ennor" in done.stderr
    assert not (tmp_path / "model.dat").exists()
