#------------------------------------------------------------------------------
# test_spectrum.py  -  known-answer tests of the SNDR code
#------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
sys.path.insert(0, POST)

import spectrum                                      # noqa: E402
from wavedata import BenchError                      # noqa: E402

N = spectrum.RECORD
TIME = np.arange(N)
WIDTH = spectrum.SAMPLE_RATE / N
BAND_HZ = 3100.0


#---- synthetic signals -----------------------------------------------------------
def tone(amplitude, harmonic=1):
    return amplitude * np.sin(2 * np.pi * harmonic * spectrum.TONE_BIN * TIME / N + 0.3)


def band_noise(power, seed=1):
    """Coherent sines on every third bin across the band, with the total power
    given. Three bins apart, their windowed spectra do not overlap, so the power
    in band is exact."""
    frequencies = np.arange(21, 220, 3) * WIDTH
    rng = np.random.default_rng(seed)
    phases = rng.uniform(0, 2 * np.pi, len(frequencies))
    amplitude = np.sqrt(2 * power / len(frequencies))
    return amplitude * np.sum(np.sin(2 * np.pi * np.outer(frequencies, TIME) / spectrum.SAMPLE_RATE
                                     + phases[:, None]), axis=0)


def shaped_noise(sigma, seed=2):
    """Second-order shaped white noise, large out of band as in a modulator."""
    white = np.random.default_rng(seed).normal(0, sigma, N + 2)
    return white[2:] - 2 * white[1:-1] + white[:-2]


def shaped_in_band(sigma):
    omega = np.linspace(2 * np.pi * 300 / 1e6, 2 * np.pi * 3400 / 1e6, 20001)
    density = sigma ** 2 / np.pi * (2 * np.sin(omega / 2)) ** 4
    return np.trapezoid(density, omega)


#---- known answers ------------------------------------------------------------------
def test_tone_with_known_noise():
    amplitude, noise = 0.5, 1e-8
    sndr, level = spectrum.analyse(tone(amplitude) + band_noise(noise))
    assert sndr == pytest.approx(10 * np.log10(amplitude ** 2 / 2 / noise), abs=0.2)
    assert level == pytest.approx(20 * np.log10(amplitude), abs=0.05)


@pytest.mark.parametrize("amplitude", [0.25, 1.0])
def test_amplitude_factor_two(amplitude):
    sndr, level = spectrum.analyse(tone(amplitude) + band_noise(1e-8))
    assert level == pytest.approx(20 * np.log10(amplitude), abs=0.05)
    assert sndr == pytest.approx(10 * np.log10(amplitude ** 2 / 2 / 1e-8), abs=0.2)


def test_band_follows_bin_width():
    # A band read with twice or half the bin width would hold about half or a
    # different share of the noise, 3 dB away.
    bins = spectrum.band_bins()
    assert bins[0] * WIDTH >= 300 and (bins[0] - 1) * WIDTH < 300
    assert bins[-1] * WIDTH <= 3400 and (bins[-1] + 1) * WIDTH > 3400
    assert spectrum.TONE_BIN * WIDTH == pytest.approx(625.6, abs=0.1)
    narrow = band_noise(1e-8) + np.sin(2 * np.pi * 2500 * TIME / 1e6) * 1e-3
    with_outside = tone(0.5) + narrow
    sndr, _ = spectrum.analyse(with_outside)
    inside = 1e-8 + 0.5e-6
    assert sndr == pytest.approx(10 * np.log10(0.125 / inside), abs=0.2)


def test_out_of_band_power_needs_the_window():
    # Shaped noise and a strong tone between bins well above the band, as a bit
    # stream carries them. Without the window they leak into the band by tens of dB.
    sigma, noise = 0.5, 1e-9
    above = 0.3 * np.sin(2 * np.pi * 20.3e3 * TIME / spectrum.SAMPLE_RATE)
    signal = tone(0.5) + band_noise(noise) + shaped_noise(sigma) + above
    expected = 10 * np.log10(0.125 / (noise + shaped_in_band(sigma)))
    sndr, _ = spectrum.analyse(signal)
    assert sndr == pytest.approx(expected, abs=0.3)

    power = np.abs(np.fft.rfft(signal)) ** 2
    bins = spectrum.band_bins()
    keep = np.abs(bins - spectrum.TONE_BIN) > spectrum.SIGNAL_BINS
    tone_bins = slice(spectrum.TONE_BIN - spectrum.SIGNAL_BINS, spectrum.TONE_BIN + spectrum.SIGNAL_BINS + 1)
    rectangular = 10 * np.log10(np.sum(power[tone_bins]) / np.sum(power[bins[keep]]))
    assert rectangular < expected - 20


@pytest.mark.parametrize("harmonic", [2, 3, 5])
def test_harmonics_count_as_distortion(harmonic):
    distortion = 0.5 * 10 ** (-70 / 20)
    signal = tone(0.5) + tone(distortion, harmonic) + band_noise(1e-12)
    sndr, _ = spectrum.analyse(signal)
    assert sndr == pytest.approx(70.0, abs=0.2)


def test_harmonic_outside_band_is_ignored():
    signal = tone(0.5) + tone(0.5 * 10 ** (-60 / 20), 6) + band_noise(1e-9)
    sndr, _ = spectrum.analyse(signal)
    assert sndr > 80


@pytest.mark.parametrize("figures", [[(-6, 80.0), (-3, 84.0), (-1, 82.0)],
                                     [(-1, 82.0), (-3, 84.0), (-6, 80.0)]])
def test_peak_in_either_order(figures):
    assert spectrum.peak(figures) == (84.0, -3)


def test_bit_stream_of_ideal_loop():
    # A second-order loop with delaying integrators, a1 = 1/3 and a2 = 1/4, at
    # -6 dBFS reaches well above 80 dB; without the window it reads far lower.
    u = tone(0.5)
    v1 = v2 = 0.0
    bits = np.empty(N)
    for n in range(N):
        y = 1.0 if v2 > 0 else -1.0
        bits[n] = y
        v1, v2 = v1 + (u[n] - y) / 3, v2 + (v1 - y) / 4
    sndr, level = spectrum.analyse(bits)
    assert sndr > 80
    assert level == pytest.approx(-6.02, abs=0.1)


#---- bit files ----------------------------------------------------------------------
def write_records(path, records):
    with open(path, "w") as handle:
        for level, bits in records:
            handle.write(f"{level} {''.join(str(int(b)) for b in bits)}\n")


def test_read_records(tmp_path):
    bits = (np.arange(N) % 3 == 0).astype(int)
    write_records(tmp_path / "bits.txt", [(-6, bits), (-3, 1 - bits)])
    records = spectrum.read_records(tmp_path / "bits.txt")
    assert [level for level, _ in records] == [-6, -3]
    assert np.array_equal(records[0][1], bits)
    assert np.array_equal(records[1][1], 1 - bits)


def test_missing_file(tmp_path):
    with pytest.raises(BenchError):
        spectrum.read_records(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "-6\n", "-6 0101\n", "x " + "0" * N + "\n",
                                  "-6 " + "0" * (N - 1) + "2\n",
                                  "-6 " + "0" * (N - 1) + "\n"])
def test_garbled_file(tmp_path, text):
    (tmp_path / "bits.txt").write_text(text)
    with pytest.raises(BenchError):
        spectrum.read_records(tmp_path / "bits.txt")


def test_command_fails_on_garbled_file(tmp_path):
    (tmp_path / "bits.txt").write_text("-6 01x1\n")
    result = subprocess.run([sys.executable, os.path.join(POST, "spectrum.py"),
                             str(tmp_path / "bits.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_peak_db" not in result.stdout
