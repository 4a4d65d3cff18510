#------------------------------------------------------------------------------
# spectrum.py  -  in-band SNDR of a one-bit stream
#------------------------------------------------------------------------------
import sys

import numpy as np

from wavedata import BenchError, main_guard, print_figure

#---- record and band -----------------------------------------------------------
RECORD       = 65536
TONE_BIN     = 41          # 625.6 Hz at 1 MHz, harmonics to the fifth in band
SAMPLE_RATE  = 1.0e6
BAND         = (300.0, 3400.0)
SIGNAL_BINS  = 3           # each side of the tone, the Hann main lobe and a margin


def band_bins(length=RECORD, sample_rate=SAMPLE_RATE, band=BAND):
    width = sample_rate / length
    first = int(np.ceil(band[0] / width))
    last = int(np.floor(band[1] / width))
    return np.arange(first, last + 1)


def power_spectrum(samples):
    """Hann-windowed power of each bin, and the power of a full-scale
    (amplitude 1) sine on a bin."""
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(len(samples))
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    return power, len(samples) * np.sum(window ** 2) / 4


def analyse(samples, tone_bin=TONE_BIN, sample_rate=SAMPLE_RATE, band=BAND):
    """SNDR in dB and tone level in dB of a full-scale (amplitude 1) sine.

    Noise under the excluded signal bins is taken as the mean of the other band
    bins, so white noise is neither lost nor double counted."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    power, full_scale = power_spectrum(samples)

    bins = band_bins(length, sample_rate, band)
    if not (bins[0] < tone_bin - SIGNAL_BINS and tone_bin + SIGNAL_BINS < bins[-1]):
        raise BenchError(f"tone bin {tone_bin} is not inside the band")
    signal_bins = np.arange(tone_bin - SIGNAL_BINS, tone_bin + SIGNAL_BINS + 1)
    noise_bins = np.setdiff1d(bins, signal_bins)

    signal = np.sum(power[signal_bins])
    noise = np.sum(power[noise_bins]) * len(bins) / len(noise_bins)
    if signal <= 0 or noise <= 0:
        raise BenchError("no signal or no noise in band")
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / full_scale)


def peak(figures):
    """Highest SNDR of a list of (level, sndr) pairs, with its level."""
    if not figures:
        raise BenchError("no SNDR figures")
    level, best = max(figures, key=lambda pair: pair[1])
    return best, level


#---- bit-stream files ----------------------------------------------------------
# One record a line: the input level in dBFS, then the bits as one string of 0 and 1.
def read_records(path, length=RECORD):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read bit file {path}: {error.strerror}")
    if not lines:
        raise BenchError(f"{path}: no records")
    records = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected a level and a bit string")
        try:
            level = float(fields[0])
        except ValueError:
            raise BenchError(f"{path}:{number}: level {fields[0]!r} is not a number")
        text = fields[1]
        if len(text) != length:
            raise BenchError(f"{path}:{number}: {len(text)} bits, {length} expected")
        if text.strip("01"):
            raise BenchError(f"{path}:{number}: bits other than 0 and 1")
        bits = np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")
        records.append((level, bits))
    return records


def bipolar(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def main():
    if len(sys.argv) != 2:
        raise BenchError("usage: spectrum.py BITFILE")
    figures = []
    for level, bits in read_records(sys.argv[1]):
        sndr, measured = analyse(bipolar(bits))
        print(f"level {level:7.2f} dBFS   measured {measured:7.2f} dBFS   sndr {sndr:6.2f} dB")
        figures.append((level, sndr))
    best, level = peak(figures)
    print_figure("sndr_peak_db", best)


if __name__ == "__main__":
    main_guard(main)
