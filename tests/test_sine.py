#------------------------------------------------------------------------------
# test_sine.py  -  known-answer tests of the sine record fit
#------------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
sys.path.insert(0, POST)

import sine                                          # noqa: E402
from wavedata import BenchError                      # noqa: E402

LENGTH = sine.RECORD_CYCLES
CYCLE = np.arange(LENGTH)
AMPLITUDE = 10 ** (sine.LEVEL_DBFS / 20)


#---- ideal loop ---------------------------------------------------------------------
def modulate(signal, first=0.0, second=0.0):
    """Second-order loop with delaying integrators, a1 = 1/3 and a2 = 1/4, as in
    the circuit. Bit 1 is +full scale."""
    bits = np.empty(len(signal), dtype=np.uint8)
    for n, value in enumerate(signal):
        feedback = 1.0 if second > 0 else -1.0
        bits[n] = feedback > 0
        first, second = first + (value - feedback) / 3, second + (first - feedback) / 4
    return bits


def phase(seed):
    start = np.random.default_rng(seed).uniform(0, 2 * np.pi)
    return 2 * np.pi * sine.TONE_HZ / sine.SAMPLE_RATE * CYCLE + start


def band_noise(power, seed, count=300):
    """Sines at random frequencies across 300 to 3400 Hz with the total power
    given, which the loop passes as noise in band."""
    rng = np.random.default_rng(seed + 1000)
    frequency = rng.uniform(*sine.BAND, count)
    start = rng.uniform(0, 2 * np.pi, count)
    angle = 2 * np.pi * np.outer(CYCLE, frequency) / sine.SAMPLE_RATE + start
    return np.sqrt(2 * power / count) * np.sum(np.sin(angle), axis=1)


def record(amplitude=AMPLITUDE, harmonics=None, offset=0.0, noise=0.0, seed=1):
    angle = phase(seed)
    signal = amplitude * np.sin(angle) + offset
    for harmonic, dbc in (harmonics or {}).items():
        signal += amplitude * 10 ** (dbc / 20) * np.sin(harmonic * angle + 0.7 * harmonic)
    if noise:
        signal += band_noise(noise, seed)
    return modulate(signal, first=0.01 * seed, second=-0.02)


#---- known answers ------------------------------------------------------------------
@pytest.mark.parametrize("harmonic", [2, 3, 4, 5])
def test_harmonic_read_at_its_order(harmonic):
    figures = sine.fit(record(harmonics={harmonic: -60}))
    assert figures[f"h{harmonic}_dbc"] == pytest.approx(-60, abs=1)
    for other in set(range(2, 6)) - {harmonic}:
        assert figures[f"h{other}_dbc"] < -80
    assert figures["fundamental_dbfs"] == pytest.approx(sine.LEVEL_DBFS, abs=0.05)


@pytest.mark.parametrize("amplitude", [AMPLITUDE, AMPLITUDE / 2])
def test_fundamental_level(amplitude):
    figures = sine.fit(record(amplitude, harmonics={3: -60}))
    assert figures["fundamental_dbfs"] == pytest.approx(20 * np.log10(amplitude), abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-60, abs=1)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_dc_sign(offset):
    bits = record(offset=offset)
    assert sine.fit(bits)["dc_fs"] == pytest.approx(offset, abs=1e-3)
    inverted = sine.fit(1 - bits)
    assert inverted["dc_fs"] == pytest.approx(-offset, abs=1e-3)
    assert inverted["fundamental_dbfs"] == pytest.approx(sine.LEVEL_DBFS, abs=0.05)


@pytest.mark.parametrize("dbfs", [-60, -66])
def test_residual_of_band_noise(dbfs):
    # About four degrees of freedom are left after the fit on 3 ms, so the
    # power of one record scatters by 70%; the mean power of 64 is read.
    power = 0.5 * 10 ** (dbfs / 10)
    readings = [sine.fit(record(noise=power, seed=seed))["residual_dbfs"] for seed in range(64)]
    mean = 10 * np.log10(np.mean(10 ** (np.array(readings) / 10)))
    assert mean == pytest.approx(dbfs, abs=1)


def test_residual_of_quiet_loop():
    # The loop's own quantisation noise, -92.5 dBFS in band from a long record
    # with a Hann window, reads 4 to 9 dB high, because it lies mostly above the
    # fifth harmonic where the fit takes none of it.
    readings = [sine.fit(record(seed=seed))["residual_dbfs"] for seed in range(8)]
    assert -92 < np.median(readings) < -82


def test_fit_refuses_short_and_garbled_records():
    bits = record()
    with pytest.raises(BenchError):
        sine.fit(bits[:-1])
    garbled = bits.copy()
    garbled[50] = 2
    with pytest.raises(BenchError):
        sine.fit(garbled)


def test_spread_of_records():
    results = [{name: value for name, value in zip(sine.FIGURES, values)}
               for values in ([1, 2, 3, 4, 5, 6, 7], [3, 4, 5, 6, 7, 8, 9], [2, 3, 4, 5, 6, 7, 8])]
    summary = sine.spread(results)
    assert summary["fundamental_dbfs_median"] == 2
    assert summary["residual_dbfs_median"] == 8
    assert summary["h2_dbc_std"] == pytest.approx(1.0)


#---- the deck against the script ----------------------------------------------------
def test_deck_matches_record():
    text = open(os.path.join(ROOT, "benches", "sine.sp")).read()
    params = dict(re.findall(r"(\w+)=([-\d.]+)\s", re.search(r"^\.param tone=.*$", text, re.M).group(0) + " "))
    assert float(params["tone"]) == sine.TONE_HZ
    assert float(params["level"]) == sine.LEVEL_DBFS
    release = re.search(r"^vpd\s.*pwl\(0 \{vdd\} ([\d.]+)u", text, re.M)
    assert float(release.group(1)) * 1e-6 == pytest.approx(sine.RELEASE)
    stop = re.search(r"^tran 10n ([\d.]+)u$", text, re.M)
    # the last clock fall of the record is half a cycle before the stop
    assert float(stop.group(1)) == LENGTH
    assert LENGTH - sine.START_CYCLES >= 2200
    assert sine.TONE_HZ * 5 <= sine.BAND[1] and sine.TONE_HZ >= sine.BAND[0]


#---- command ------------------------------------------------------------------------
def command(*arguments, folder=None):
    environment = dict(os.environ)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
        environment["SIGNOFF_CORNER"] = "slow"
    result = subprocess.run([sys.executable, os.path.join(POST, "sine.py"), *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result, figures


def bit_text(bits):
    return "".join(str(int(bit)) for bit in bits)


def test_command_reads_each_record(tmp_path):
    first = record(harmonics={3: -60}, seed=1)
    longer = np.concatenate((record(harmonics={3: -60}, seed=2), [1, 0, 1]))
    (tmp_path / "bits.txt").write_text(f"seed1 {bit_text(first)}\nseed2 {bit_text(longer)}\n")
    result, figures = command(tmp_path / "bits.txt")
    assert result.returncode == 0, result.stderr
    assert len(figures["h3_dbc"]) == 2
    assert all(value == pytest.approx(-60, abs=1) for value in figures["h3_dbc"])
    assert figures["h3_dbc_median"][0] == pytest.approx(-60, abs=1)
    assert "residual_dbfs_std" in figures


def test_command_single_record_has_no_spread(tmp_path):
    (tmp_path / "bits.txt").write_text(f"one {bit_text(record())}\n")
    result, figures = command(tmp_path / "bits.txt")
    assert result.returncode == 0, result.stderr
    assert "fundamental_dbfs" in figures and "fundamental_dbfs_median" not in figures


@pytest.mark.parametrize("text", ["", "label\n", "label " + "0" * (LENGTH - 1) + "\n",
                                  "label " + "0" * (LENGTH - 1) + "x\n",
                                  "label " + "01" * LENGTH + " extra\n"])
def test_command_fails_on_garbled_file(tmp_path, text):
    good = f"good {bit_text(record())}\n"
    (tmp_path / "bits.txt").write_text(good + text if text else text)
    result, figures = command(tmp_path / "bits.txt")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not figures


def test_command_fails_on_missing_file(tmp_path):
    result, figures = command(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not figures


def test_command_needs_a_file():
    result, _ = command()
    assert result.returncode != 0


#---- post mode on a synthetic run ---------------------------------------------------
VDD = 1.14
STEP = 0.05e-6


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: synthetic sine run", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


def synthetic_run(folder, bits, low, high, cycles=LENGTH):
    """A clock of 1 us, bs changing at each rise, and integ1 outputs with their
    closest approach to ground (low) and to the supply (high) in mV."""
    time = np.arange(0, cycles * 1e-6 + STEP / 2, STEP)
    cycle = np.minimum((time / 1e-6).astype(int), cycles - 1)
    clock = np.where(time % 1e-6 < 0.5e-6, VDD, 0.0)
    wave = np.sin(2 * np.pi * sine.TONE_HZ * time)
    near_ground = low * 1e-3 + 0.25 * (1 + wave)
    near_supply = VDD - high * 1e-3 - 0.25 * (1 + wave)
    # excursions in the dropped start must not count
    early = (time > 5e-6) & (time < 5.2e-6)
    near_ground[early] = 0.001
    vectors = {"time": time, "v(clk)": clock, "v(bs)": VDD * bits[cycle].astype(float),
               "v(vdd)": np.full_like(time, VDD)}
    return vectors, near_ground, near_supply


def write_post_folder(folder, o1p_near_ground, cycles=LENGTH, log=True):
    bits = record(harmonics={3: -60})
    vectors, near_ground, near_supply = synthetic_run(folder, bits, 150.0, 200.0, cycles)
    if o1p_near_ground:
        vectors["v(xdut.o1p)"], vectors["v(xdut.o1n)"] = near_ground, near_supply
    else:
        vectors["v(xdut.o1p)"], vectors["v(xdut.o1n)"] = near_supply, near_ground
    write_raw(folder / "sine.raw", vectors)
    if log:
        (folder / "run.log").write_text("Transient analysis time = 9198.0\n\n"
                                        "Transient timepoints = 1839600\n")
    return bits


@pytest.mark.parametrize("o1p_near_ground", [True, False])
def test_post_reads_transistor_run(tmp_path, o1p_near_ground):
    bits = write_post_folder(tmp_path, o1p_near_ground)
    result, figures = command("--post", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["h3_dbc"][0] == pytest.approx(-60, abs=1)
    assert figures["fundamental_dbfs"][0] == pytest.approx(sine.LEVEL_DBFS, abs=0.05)
    rails = (150.0, 200.0) if o1p_near_ground else (200.0, 150.0)
    assert figures["o1p_rail_mv"][0] == pytest.approx(rails[0], abs=1)
    assert figures["o1n_rail_mv"][0] == pytest.approx(rails[1], abs=1)
    assert figures["cpu_s_cycle"][0] == pytest.approx(3.0)
    assert figures["points_cycle"][0] == pytest.approx(600.0)
    label, written = sine.read_records(tmp_path / "sine_bits.txt")[0]
    assert label == "slow"
    assert np.array_equal(written, bits)


def test_post_fails_on_short_run(tmp_path):
    write_post_folder(tmp_path, True, cycles=LENGTH - 2)
    result, figures = command("--post", folder=tmp_path)
    assert result.returncode != 0
    assert "clock falls" in result.stderr
    assert not figures


def test_post_fails_without_waveforms(tmp_path):
    (tmp_path / "run.log").write_text("Transient analysis time = 1\nTransient timepoints = 1\n")
    result, figures = command("--post", folder=tmp_path)
    assert result.returncode != 0
    assert not figures


def test_post_fails_without_cost_lines(tmp_path):
    write_post_folder(tmp_path, True, log=False)
    (tmp_path / "run.log").write_text("no rusage here\n")
    result, _ = command("--post", folder=tmp_path)
    assert result.returncode != 0
