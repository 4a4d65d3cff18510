#------------------------------------------------------------------------------
# test_model.py  -  known-answer tests of the model bench's measurements
#------------------------------------------------------------------------------
import os
import shutil
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import agreement                                     # noqa: E402
import model                                         # noqa: E402
from wavedata import BenchError                      # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "agreement_typ")


def step_limit():
    with open(os.path.join(ROOT, "signoff", "shudsm.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "model_step_agreement")


#---- opamp curve -----------------------------------------------------------------
def sweeps(gain, knee, swing=1.1):
    """DC sweeps of an opamp whose incremental gain falls as 1/(1 + (v/knee)^4),
    so it is half its value at the knee, and whose output stalls at the swing."""
    out = np.linspace(0, swing, 221)
    needed = (out + out ** 5 / (5 * knee ** 4)) / gain
    target = np.concatenate((out, out[-1] + np.arange(1, 20) * 5e-3))
    out = np.concatenate((out, np.full(19, swing)))
    needed = np.concatenate((needed, needed[-1] + np.arange(1, 20) * 1e-2))
    up = {"time": target, "out1": out, "in1": needed}
    down = {"time": target, "out1": -out, "in1": -needed}
    return up, down


def test_curve_known_answer():
    grid, needed = model.opamp_curve(*sweeps(3000, 0.8), 1)
    assert grid[0] == pytest.approx(-1.1) and grid[-1] == pytest.approx(1.1)
    assert np.allclose(np.diff(grid), model.CURVE_STEP)
    assert needed[np.argmin(np.abs(grid))] == pytest.approx(0, abs=1e-12)
    assert needed[np.argmin(np.abs(grid - 0.5))] == pytest.approx((0.5 + 0.5 ** 5 / (5 * 0.8 ** 4)) / 3000,
                                                                 rel=1e-3)
    assert model.knee(grid, needed) == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("knee", [0.5, 0.9])
def test_knee_follows_the_curve(knee):
    grid, needed = model.opamp_curve(*sweeps(3000, knee), 1)
    assert model.knee(grid, needed) == pytest.approx(knee, abs=0.01)


def test_knee_of_the_nearer_side_in_either_order():
    up, _ = sweeps(3000, 0.9)
    _, down = sweeps(3000, 0.6)
    grid, needed = model.opamp_curve(up, down, 1)
    assert model.knee(grid, needed) == pytest.approx(0.6, abs=0.01)
    up, _ = sweeps(3000, 0.6)
    _, down = sweeps(3000, 0.9)
    grid, needed = model.opamp_curve(up, down, 1)
    assert model.knee(grid, needed) == pytest.approx(0.6, abs=0.01)


def test_curve_input_sign():
    grid, needed = model.opamp_curve(*sweeps(3000, 0.8), 1)
    assert needed[-1] > 0 > needed[0]


def test_sweep_away_from_zero_fails():
    up, down = sweeps(3000, 0.8)
    up["out1"] = up["out1"] + 0.1
    with pytest.raises(BenchError):
        model.opamp_curve(up, down, 1)


def test_missing_sweep_column_fails():
    up, down = sweeps(3000, 0.8)
    with pytest.raises(BenchError):
        model.opamp_curve(up, down, 2)


def test_linear_opamp_has_no_knee():
    out = np.linspace(0, 1, 201)
    up = {"time": out, "out1": out, "in1": out / 1000}
    down = {"time": out, "out1": -out, "in1": -out / 1000}
    grid, needed = model.opamp_curve(up, down, 1)
    with pytest.raises(BenchError):
        model.knee(grid, needed)


#---- comparator ------------------------------------------------------------------
def comparator_log(threshold_up, threshold_down, halves=model.COMPARATOR_HALVES, prime=(0.0, 1.2)):
    """The trial lines of the bisection deck for a comparator with the given
    thresholds after a 0 and after a 1."""
    lines = []
    bounds = {"up": [-model.COMPARATOR_SPAN, model.COMPARATOR_SPAN],
              "down": [-model.COMPARATOR_SPAN, model.COMPARATOR_SPAN]}
    for _ in range(halves):
        trial = {name: sum(pair) / 2 for name, pair in bounds.items()}
        decision = {"up": trial["up"] > threshold_up, "down": trial["down"] > threshold_down}
        lines.append(f"trial = {trial['up']:.6e} {1.2 if decision['up'] else 0.0} "
                     f"{trial['down']:.6e} {1.2 if decision['down'] else 0.0} "
                     f"{prime[0]} {prime[1]} 1.2")
        for name in bounds:
            bounds[name][0 if not decision[name] else 1] = trial[name]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("up, down", [(3e-6, 1e-6), (1e-6, 3e-6), (-20e-6, -24e-6)])
def test_comparator_known_thresholds(up, down):
    figures = model.comparator_thresholds(comparator_log(up, down))
    resolution = figures["comp_resolution"]
    assert resolution < 0.1e-6
    assert figures["comp_offset"] == pytest.approx((up + down) / 2, abs=resolution)
    assert figures["comp_hysteresis"] == pytest.approx(up - down, abs=2 * resolution)


def test_comparator_priming_missed():
    with pytest.raises(BenchError):
        model.comparator_thresholds(comparator_log(1e-6, 0, prime=(1.2, 1.2)))


def test_comparator_threshold_outside_span():
    with pytest.raises(BenchError):
        model.comparator_thresholds(comparator_log(2e-3, 0))


def test_comparator_missing_trials():
    with pytest.raises(BenchError):
        model.comparator_thresholds(comparator_log(1e-6, 0, halves=model.COMPARATOR_HALVES - 1))


def test_comparator_garbled_trial():
    text = comparator_log(1e-6, 0).replace("trial = ", "trial = x", 1)
    with pytest.raises(BenchError):
        model.comparator_thresholds(text)


#---- transistor states -------------------------------------------------------------
def modulator_table(v1, v2, bits):
    """A 1 MHz run with p2 high from 2 to 498 ns of each cycle and clk high in
    the second half, the outputs stepping to their values as p2 falls and to a
    wrong value as it rises, and bs setting each bit at the rise of clk."""
    time = np.arange(0, (len(v1) + 1) * 1e-6, 1e-9)
    phase = np.mod(time, 1e-6)
    cycle = np.floor(time / 1e-6).astype(int)
    p2 = np.where((phase > 2e-9) & (phase < 498e-9), 1.2, 0.0)
    clk = np.where(phase >= 500e-9, 1.2, 0.0)
    index = np.minimum(cycle, len(v1) - 1)
    held = phase < 499e-9
    o1 = np.where(held, v1[index], 0.5)
    o2 = np.where(held, v2[index], -0.5)
    bs = np.where(phase >= 500e-9, bits[index], bits[np.maximum(cycle - 1, 0)]) * 1.2
    return {"time": time, "clk": clk, "bs": bs, "vdd": np.full(time.shape, 1.2), "p2": p2,
            "o1": o1, "o2": o2}


def test_states_known_answer():
    v1 = np.array([0.1, -0.2, 0.3, 0.05])
    v2 = np.array([0.02, 0.04, -0.06, 0.08])
    bits = np.array([1, 0, 0, 1])
    rows = agreement.states(modulator_table(v1, v2, bits), 0.75e-6, 3)
    assert np.allclose(rows[:, 0], v1[:3], atol=1e-6)
    assert np.allclose(rows[:, 1], v2[:3], atol=1e-6)
    assert list(rows[:, 2]) == [1, 0, 0]


def test_states_too_few_cycles():
    table = modulator_table(np.zeros(3), np.zeros(3), np.zeros(3))
    with pytest.raises(BenchError):
        agreement.states(table, 0.75e-6, 5)


def test_step_error_known_answer():
    rows = np.array([[0.0, 0.0, 1], [0.3, 0.1, 0], [-0.3, 0.2, 1]])
    predictions = np.array([[0.306, 0.1], [-0.3, 0.2]])
    first, second = agreement.step_errors(rows, predictions)
    assert first == pytest.approx(np.sqrt(0.5) * 1.0)
    assert second == pytest.approx(0.0)
    first, second = agreement.step_errors(rows, predictions[:, ::-1])
    assert first > 40 and second > 40


def test_states_file_garbled(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("# note\n0.1 0.2 1\n0.1 x 0\n0.1 0.2 1\n")
    with pytest.raises(BenchError):
        agreement.read_states(str(path))


def test_states_file_missing(tmp_path):
    with pytest.raises(BenchError):
        agreement.read_states(str(tmp_path / "none.txt"))


def test_predictions_short(tmp_path):
    path = tmp_path / "predictions.txt"
    path.write_text("0.1 0.2\n")
    with pytest.raises(BenchError):
        agreement.read_predictions(str(path), 4)


#---- one step ahead on a recorded transistor run -------------------------------------
@pytest.fixture
def recorded(tmp_path, monkeypatch):
    for name in os.listdir(CASE):
        shutil.copy(os.path.join(CASE, name), tmp_path)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "unused"),
                        ("SIGNOFF_NETLIST", "unused"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VREFP", "0.9"),
                        ("SIGNOFF_VREFN", "0.3"), ("SIGNOFF_CORNER", "typ")):
        monkeypatch.setenv(name, value)
    run = model.Run()
    parameters = model.read_parameters(run.path("model_parameters.txt"))
    rows = agreement.read_states(run.path("agreement_states.txt"))
    return run, parameters, rows


def scaled(run, name, factor):
    """An opamp curve with the input scaled, so the gain divides by factor."""
    with open(run.path("curve1.txt")) as source, open(run.path(name), "w") as target:
        for line in source:
            if not line.startswith("#"):
                out, needed = line.split()
                target.write(f"{out} {float(needed) * factor:.9e}\n")


def step_error(run, parameters, rows, **changes):
    return max(model.one_step(run, dict(parameters, **changes), rows, "recorded case"))


def test_real_model_passes(recorded):
    assert step_error(*recorded) < step_limit()


def test_wrong_models_fail(recorded):
    run, parameters, rows = recorded
    curve = np.loadtxt(run.path("curve1.txt"))
    gain = 0.1 / np.interp(0.1, curve[:, 0], curve[:, 1])
    scaled(run, "curve30.txt", gain / 10 ** 1.5)
    wrong = {"cs1 doubled": {"cs1": f"{2 * float(parameters['cs1']):.6e}"},
             "cs2 doubled": {"cs2": f"{2 * float(parameters['cs2']):.6e}"},
             "gain 30 dB": {"curve1": "curve30.txt", "curve2": "curve30.txt"},
             "0.3 MHz": {"unity1_hz": "3.0e5", "unity2_hz": "3.0e5"}}
    errors = {name: step_error(run, parameters, rows, **change) for name, change in wrong.items()}
    assert all(error > step_limit() for error in errors.values()), errors


def test_linear_curve_equals_gain(recorded):
    run, parameters, rows = recorded
    with open(run.path("linear.txt"), "w") as handle:
        for out in np.arange(-1.2, 1.2001, 0.01):
            handle.write(f"{out:.4f} {out / 100:.9e}\n")
    curved = model.one_step(run, dict(parameters, curve1="linear.txt", curve2="linear.txt"), rows, "")
    linear = dict(parameters, gain1="100.0", gain2="100.0", swing1="1.2", swing2="1.2")
    del linear["curve1"], linear["curve2"]
    plain = model.one_step(run, linear, rows, "")
    assert curved == pytest.approx(plain, rel=1e-4)


def test_garbled_curve_fails(recorded):
    run, parameters, rows = recorded
    with open(run.path("garbled.txt"), "w") as handle:
        handle.write("0.0 0.0\n0.01 x\n")
    with pytest.raises(BenchError):
        model.one_step(run, dict(parameters, curve1="garbled.txt"), rows, "")


def test_missing_curve_fails(recorded):
    run, parameters, rows = recorded
    with pytest.raises(BenchError):
        model.one_step(run, dict(parameters, curve1="absent.txt"), rows, "")


#---- kit cells for the extracted blocks ------------------------------------------
def test_kit_cells_that_no_listed_cell_defines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dsm vdd vss\n.ends dsm\n.subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n")
    body = ("xa  y  a  vdd  0  sg13g2_inv_1\nxb  y  a  vdd  0  sg13g2_inv_2\n"
            "xc  y  a  b  vdd  0  sg13g2_nor2_1\nxd  vdd 0 dsm\n")
    assert model.kit_cells_missing(str(netlist), body) == ["sg13g2_inv_1", "sg13g2_nor2_1"]


def test_kit_cell_in_the_deck_itself_is_not_added_again(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dsm vdd vss\n.ends dsm\n")
    body = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\nxa  y  a  vdd  0  sg13g2_inv_1\n"
    assert model.kit_cells_missing(str(netlist), body) == []
