#------------------------------------------------------------------------------
# test_post.py  -  known-answer tests of the bench scripts
#------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
CASES = os.path.join(ROOT, "tests", "cases")


def run(script, folder, vdd=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    result = subprocess.run([sys.executable, os.path.join(POST, script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


#---- wake --------------------------------------------------------------------
RELEASE = 1.25e-6     # as in the wake deck
DECK_END = 106.25e-6  # the wake deck's last time point
END = 127e-6          # a longer record, so that slow synthetic settlings fit


def wake_columns(taus, density_bits, end=END):
    time = np.arange(0, end, 5e-9)
    clock = np.where((time % 1e-6) < 0.5e-6, 1.2, 0.0)
    pd = np.where(time < RELEASE, 1.2, 0.0)
    columns = {"time": time, "clk": clock, "pd": pd, "vdd": np.full_like(time, 1.2),
               "xinp": np.full_like(time, 0.675), "xinn": np.full_like(time, 0.525),
               "vrp": np.full_like(time, 0.9), "vrn": np.full_like(time, 0.3)}
    after = np.clip(time - RELEASE, 0, None)
    for index, tau in enumerate(taus):
        current = 5e-6 * (1 - np.exp(-after / tau)) * (time > RELEASE)
        columns[f"i_branch{index}"] = current
    cycle = np.floor(time / 1e-6).astype(int)
    bits = np.array([density_bits(k) for k in range(cycle.max() + 1)])
    # bs changes at the rise of the clock, so it is stable at the falling edge
    columns["bs"] = 1.2 * bits[cycle]
    return columns


def expected_settle(tau):
    # last cycle whose average is more than 1% low ends the settling
    starts = np.arange(2e-6, 126e-6, 1e-6)
    for start in starts:
        a, b = start - RELEASE, start + 1e-6 - RELEASE
        mean = 1 - tau * (np.exp(-a / tau) - np.exp(-b / tau)) / 1e-6
        if mean >= 0.99:
            return (start - RELEASE) * 1e6
    raise AssertionError


def test_wake_known_answer(tmp_path):
    pattern = lambda k: 1 if k % 5 < 3 else 0          # 0.6 ones
    write_table(tmp_path / "wake.dat", wake_columns([2e-6], pattern))
    code, figures = run("wake.py", tmp_path)
    assert code == 0
    assert figures["bias_settle_us"][0] == pytest.approx(expected_settle(2e-6), abs=1e-6)
    assert figures["ones_density"][0] == pytest.approx(0.6)
    assert figures["density_error"][0] == pytest.approx(0.025, abs=1e-6)


def test_wake_density_record_follows_the_settling(tmp_path):
    # 0.6 ones in the 100 cycles from the settling on, all ones elsewhere
    first = int(round((RELEASE + expected_settle(2e-6) * 1e-6) / 1e-6))
    pattern = lambda k: (1 if k % 5 < 3 else 0) if first <= k < first + 100 else 1
    write_table(tmp_path / "wake.dat", wake_columns([2e-6], pattern))
    code, figures = run("wake.py", tmp_path)
    assert code == 0
    assert figures["ones_density"][0] == pytest.approx(0.6)


def test_wake_record_too_short_for_the_settling(tmp_path):
    # the deck's record judges a settling of up to 4.75 us; 8.75 us leaves fewer
    # than 100 bits before its end
    write_table(tmp_path / "wake.dat", wake_columns([2e-6], lambda k: k % 2, DECK_END))
    code, figures = run("wake.py", tmp_path)
    assert code != 0
    assert "ones_density" not in figures


def test_wake_record_long_enough_for_a_settling_of_4_75_us(tmp_path):
    write_table(tmp_path / "wake.dat", wake_columns([1e-6], lambda k: k % 2, DECK_END))
    code, figures = run("wake.py", tmp_path)
    assert code == 0
    assert figures["bias_settle_us"][0] == pytest.approx(4.75, abs=1e-6)
    assert figures["ones_density"][0] == pytest.approx(0.5)


def test_wake_factor_two_moves_settle(tmp_path):
    pattern = lambda k: k % 2
    write_table(tmp_path / "wake.dat", wake_columns([4e-6], pattern))
    code, figures = run("wake.py", tmp_path)
    assert code == 0
    assert figures["bias_settle_us"][0] == pytest.approx(expected_settle(4e-6), abs=1e-6)
    assert figures["bias_settle_us"][0] > 1.5 * expected_settle(2e-6)


@pytest.mark.parametrize("taus", [[1e-6, 3e-6], [3e-6, 1e-6]])
def test_wake_worst_branch_in_either_order(tmp_path, taus):
    write_table(tmp_path / "wake.dat", wake_columns(taus, lambda k: k % 2))
    code, figures = run("wake.py", tmp_path)
    assert code == 0
    assert figures["bias_settle_us"][0] == pytest.approx(expected_settle(3e-6), abs=1e-6)


def test_wake_density_sign(tmp_path):
    columns = wake_columns([1e-6], lambda k: 1 if k % 5 < 3 else 0)
    columns["xinp"], columns["xinn"] = columns["xinn"], columns["xinp"]
    write_table(tmp_path / "wake.dat", columns)
    code, figures = run("wake.py", tmp_path)
    assert code == 0
    assert figures["density_error"][0] == pytest.approx(0.225, abs=1e-6)


def test_wake_missing_file(tmp_path):
    code, figures = run("wake.py", tmp_path)
    assert code != 0 and not figures


def test_wake_garbled_file(tmp_path):
    write_table(tmp_path / "wake.dat", wake_columns([1e-6], lambda k: 1))
    with open(tmp_path / "wake.dat", "a") as handle:
        handle.write("1.0 nan-ish\n")
    code, figures = run("wake.py", tmp_path)
    assert code != 0 and not figures


def test_wake_short_run(tmp_path):
    columns = wake_columns([1e-6], lambda k: 1)
    keep = columns["time"] < 100e-6
    write_table(tmp_path / "wake.dat", {name: value[keep] for name, value in columns.items()})
    code, figures = run("wake.py", tmp_path)
    assert code != 0 and not figures


#---- settle ------------------------------------------------------------------
# Cycle starts of the settle bench: the phases after 6 us and 10 us are held.
STARTS = [0, 1, 2, 3, 4, 5, 6, 10, 14]
END    = 14.2e-6


def settle_columns(tau, step, tail_tau=None, tail=0.0, held=(None, None)):
    """Outputs that step by step each cycle, alternately up and down, or by the
    signed steps held[0] and held[1] in the two held phases where those are
    given; each p2 starts from the level the last one reached."""
    time = np.arange(0, END, 1e-9)
    starts = np.array(STARTS) * 1e-6
    index = np.searchsorted(starts, time, side="right") - 1
    start = starts[index]
    p2 = np.where(time - start >= 0.5e-6, 1.2, 0.0)
    since = np.clip(time - start - 0.5e-6, 0, None)
    steps = np.where(np.arange(len(STARTS)) % 2 == 0, step, -step)
    for position, value in zip((6, 7), held):
        if value is not None:
            steps[position] = value
    ends = np.cumsum(steps) - step / 2
    before = np.concatenate(([-step / 2], ends[:-1]))
    approach = (1 - tail) * np.exp(-since / tau)
    if tail_tau is not None:
        approach = approach + tail * np.exp(-since / tail_tau)
    level = np.where(p2 > 0, ends[index] + (before[index] - ends[index]) * approach,
                     before[index])
    return {"time": time, "p2": p2, "vdd": np.full_like(time, 1.2),
            "outp": 0.6 + level / 2, "outn": 0.6 - level / 2,
            "vrp": np.full_like(time, 0.9), "vrn": np.full_like(time, 0.3)}


def test_settle_known_answer(tmp_path):
    write_table(tmp_path / "settle.dat", settle_columns(40e-9, 0.4))
    code, figures = run("settle.py", tmp_path)
    assert code == 0
    assert figures["settle_ns"][0] == pytest.approx(40 * np.log(1000), rel=0.03)


def test_settle_factor_two(tmp_path):
    write_table(tmp_path / "settle.dat", settle_columns(55e-9, 0.4))
    code, figures = run("settle.py", tmp_path)
    assert code == 0
    assert figures["settle_ns"][0] == pytest.approx(55 * np.log(1000), rel=0.03)


def test_settle_slow_tail_beyond_a_normal_phase(tmp_path):
    # 1% of the step left on a 300 ns tail: settled only after 300 ln(10) ns
    # more than the fast part needs, past the end of a normal phase
    columns = settle_columns(20e-9, 0.4, tail_tau=300e-9, tail=0.01)
    write_table(tmp_path / "settle.dat", columns)
    code, figures = run("settle.py", tmp_path)
    assert code == 0
    expected = 300 * np.log(0.01 / 1e-3)
    assert figures["settle_ns"][0] == pytest.approx(expected, rel=0.03)
    assert figures["settle_ns"][0] > 500


def test_settle_swapped_outputs(tmp_path):
    # the settling is the same; an integrator of the wrong sign steps the
    # wrong way, 200% of its step from the right one
    columns = settle_columns(40e-9, 0.4)
    columns["outp"], columns["outn"] = columns["outn"], columns["outp"]
    write_table(tmp_path / "settle.dat", columns)
    code, figures = run("settle.py", tmp_path)
    assert code == 0
    assert figures["settle_ns"][0] == pytest.approx(40 * np.log(1000), rel=0.03)
    assert figures["step_error_pct"][0] == pytest.approx(200.0, abs=0.1)


#---- step of the held phases against Cs1/Ci1 -----------------------------------
def settle_case(tmp_path, **options):
    write_table(tmp_path / "settle.dat", settle_columns(40e-9, 0.4, **options))
    code, figures = run("settle.py", tmp_path)
    assert code == 0
    return figures


def test_step_known_answer(tmp_path):
    figures = settle_case(tmp_path)
    assert figures["step_error_pct"][0] == pytest.approx(0.0, abs=0.02)


def test_step_coefficient_half_a_percent_low(tmp_path):
    figures = settle_case(tmp_path, held=(0.398, -0.398))
    assert figures["step_error_pct"][0] == pytest.approx(0.5, abs=0.02)


def test_step_factor_two(tmp_path):
    figures = settle_case(tmp_path, held=(0.8, -0.8))
    assert figures["step_error_pct"][0] == pytest.approx(100.0, abs=0.1)


def test_step_worst_of_both_orders(tmp_path):
    first = settle_case(tmp_path, held=(0.404, -0.398))
    assert first["step_error_pct"][0] == pytest.approx(1.0, abs=0.02)
    second = settle_case(tmp_path, held=(0.398, -0.404))
    assert second["step_error_pct"][0] == pytest.approx(1.0, abs=0.02)


def test_step_one_reference_lost(tmp_path):
    # one reference switch on the wrong rail: the down step integrates the
    # sample alone, half the step
    figures = settle_case(tmp_path, held=(0.4, -0.2))
    assert figures["step_error_pct"][0] == pytest.approx(50.0, abs=0.1)


def test_step_missing_reference(tmp_path):
    columns = settle_columns(40e-9, 0.4)
    del columns["vrn"]
    write_table(tmp_path / "settle.dat", columns)
    code, figures = run("settle.py", tmp_path)
    assert code != 0 and "step_error_pct" not in figures


def test_settle_no_step(tmp_path):
    write_table(tmp_path / "settle.dat", settle_columns(40e-9, 0.01))
    code, figures = run("settle.py", tmp_path)
    assert code != 0 and not figures


def test_settle_no_held_phase(tmp_path):
    columns = settle_columns(40e-9, 0.4)
    keep = columns["time"] < 9e-6
    write_table(tmp_path / "settle.dat", {name: value[keep] for name, value in columns.items()})
    code, figures = run("settle.py", tmp_path)
    assert code != 0 and not figures


def test_settle_missing_column(tmp_path):
    columns = settle_columns(40e-9, 0.4)
    del columns["p2"]
    write_table(tmp_path / "settle.dat", columns)
    code, figures = run("settle.py", tmp_path)
    assert code != 0 and not figures


#---- stress ------------------------------------------------------------------
def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


def stress_case(tmp_path, high_a, high_b):
    time = np.linspace(0, 1e-6, 11)
    ramp = np.linspace(0, 1, 11)
    vectors = {"time": time, "v(vdd)": np.full(11, 1.2),
               "v(na)": 0.2 * ramp, "v(nb)": np.zeros(11),
               "v(ng)": high_a * ramp, "v(nh)": high_b * ramp,
               "v(nx)": 5.0 * ramp}
    write_raw(tmp_path / "stress.raw", vectors)
    with open(os.path.join(CASES, "stress_deck.sp")) as source:
        (tmp_path / "run.sp").write_text(source.read())


@pytest.mark.parametrize("high_a, high_b", [(1.0, 1.5), (1.5, 1.0)])
def test_stress_worst_in_either_order(tmp_path, high_a, high_b):
    stress_case(tmp_path, high_a, high_b)
    code, figures = run("stress.py", tmp_path, vdd=1.2)
    assert code == 0
    # the worst is a gate at 1.5 V over a grounded source; nx is outside xdut
    assert figures["margin_mv"][0] == pytest.approx(-300, abs=1e-6)


def test_stress_within_supply(tmp_path):
    stress_case(tmp_path, 0.9, 0.7)
    code, figures = run("stress.py", tmp_path, vdd=1.2)
    assert code == 0
    assert figures["margin_mv"][0] == pytest.approx(300, abs=1e-6)


def test_stress_missing_node(tmp_path):
    stress_case(tmp_path, 0.9, 0.7)
    text = (tmp_path / "run.sp").read_text().replace("nh    top", "nz    top")
    (tmp_path / "run.sp").write_text(text)
    code, figures = run("stress.py", tmp_path, vdd=1.2)
    assert code != 0 and not figures


def test_stress_truncated_raw(tmp_path):
    stress_case(tmp_path, 0.9, 0.7)
    blob = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(blob[:-40])
    code, figures = run("stress.py", tmp_path, vdd=1.2)
    assert code != 0 and not figures


def test_stress_missing_supply(tmp_path):
    stress_case(tmp_path, 0.9, 0.7)
    code, figures = run("stress.py", tmp_path)
    assert code != 0 and not figures


#---- probe -------------------------------------------------------------------
PROBE_LOG = """Circuit: dsm CPU time probe over 10 clock cycles
probe_cycles = 10
Transient analysis time = 44.0
Transient timepoints = 4800
"""


def test_probe_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(PROBE_LOG)
    code, figures = run("probe.py", tmp_path)
    assert code == 0
    assert figures["cpu_s_cycle"] == [pytest.approx(4.4)]
    assert figures["points_cycle"] == [pytest.approx(480)]


def test_probe_missing_time_fails(tmp_path):
    (tmp_path / "run.log").write_text(PROBE_LOG.replace("Transient analysis time", "Analysis"))
    code, figures = run("probe.py", tmp_path)
    assert code != 0 and not figures


def test_probe_missing_log_fails(tmp_path):
    code, figures = run("probe.py", tmp_path)
    assert code != 0 and not figures
