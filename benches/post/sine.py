#------------------------------------------------------------------------------
# sine.py  -  harmonics and residual of a sine record
#------------------------------------------------------------------------------
import functools
import os
import re
import sys

import numpy as np

from probe import PATTERNS
from wavedata import BenchError, main_guard, print_figure, read_raw, run_file

#---- record --------------------------------------------------------------------
# A lower tone puts the harmonics where the shaped noise is lower. Over 24
# records of an ideal loop at -3 dBFS the fit missed H3 by -105 dBc at 500 Hz
# and by -100 dBc at 680 Hz. Fewer than 2200 fitted cycles hold too little of
# one period at 500 Hz to tell the fundamental from DC.
TONE_HZ       = 500.0
LEVEL_DBFS    = -3.0
SAMPLE_RATE   = 1.0e6
BAND          = (300.0, 3400.0)
HARMONICS     = 5
START_CYCLES  = 100           # loop start after the release, dropped
FILTER_TAPS   = 767
FIT_CYCLES    = 2200
RECORD_CYCLES = START_CYCLES + FILTER_TAPS - 1 + FIT_CYCLES
RELEASE       = 0.25e-6       # pd release in the transistor deck

#---- band-limiting filter ------------------------------------------------------
# A Kaiser-windowed sinc at half amplitude on the band edge, 80 dB down from
# 7 kHz. A record of 3 ms allows no sharper edge. Its droop in band (2.2 dB at
# 2.5 kHz) does not reach the harmonics, because the basis is filtered alike.
# The residual is scaled so that noise white across the band reads at its
# power there, after the droop and after the share that the fit takes.
CUTOFF_HZ     = 3400.0
KAISER_BETA   = 8.0
BAND_POINTS   = 4096

FIGURES = ["fundamental_dbfs", "h2_dbc", "h3_dbc", "h4_dbc", "h5_dbc", "dc_fs", "residual_dbfs"]


def lowpass(taps=FILTER_TAPS, cutoff=CUTOFF_HZ, beta=KAISER_BETA, sample_rate=SAMPLE_RATE):
    offset = np.arange(taps) - (taps - 1) / 2
    ratio = 2 * cutoff / sample_rate
    response = ratio * np.sinc(ratio * offset) * np.kaiser(taps, beta)
    return response / np.sum(response)


def basis(samples, tone_hz, sample_rate=SAMPLE_RATE, harmonics=HARMONICS):
    """DC, then the cosine and sine of each harmonic, one column each."""
    phase = 2 * np.pi * tone_hz / sample_rate * np.arange(samples)
    columns = [np.ones(samples)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    return np.column_stack(columns)


def filtered(signal, response):
    return np.convolve(signal, response, mode="valid")


#---- residual scale ------------------------------------------------------------
def band_correlation(response, count, sample_rate=SAMPLE_RATE, band=BAND):
    """Autocorrelation over count lags of noise of unit power, white across the
    band, after the filter."""
    frequency = np.linspace(band[0], band[1], BAND_POINTS)
    omega = 2 * np.pi * frequency / sample_rate
    gain = np.abs(np.exp(-1j * np.outer(omega, np.arange(len(response)))) @ response) ** 2
    return np.cos(np.outer(np.arange(count), omega)) @ gain / BAND_POINTS


def residual_energy(columns, correlation):
    """Expected sum of squares that the fit leaves of unit in-band white noise.
    The fit takes the share of the noise that lies at DC and at each harmonic,
    which on so short a record is most of it."""
    count = len(correlation)
    orthonormal, _ = np.linalg.qr(columns)
    symmetric = np.concatenate((correlation[:0:-1], correlation))
    taken = sum(column @ np.convolve(symmetric, column, mode="valid") for column in orthonormal.T)
    return count * correlation[0] - taken


#---- fit -----------------------------------------------------------------------
@functools.lru_cache(maxsize=8)
def fit_design(tone_hz, count, taps):
    """Filter, filtered basis over the fitted outputs and residual scale, which
    depend on the record's shape alone."""
    response = lowpass(taps)
    columns = basis(count + taps - 1, tone_hz)
    design = np.column_stack([filtered(column, response) for column in columns.T])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BenchError(f"tone {tone_hz} Hz leaves the fit singular")
    return response, design, residual_energy(design, band_correlation(response, count))


def bipolar(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def fit(bits, tone_hz=TONE_HZ, start=START_CYCLES, count=FIT_CYCLES, taps=FILTER_TAPS):
    """Least-squares fit of DC and harmonics 1 to 5 to the band-limited record.

    bits holds at least start + taps - 1 + count bits, 1 for +full scale. The
    filter is applied to the bits and to each basis column alike, and only its
    full outputs are fitted. Amplitudes are in full scale, so 0 dBFS is a sine
    of peak 1."""
    bits = np.asarray(bits)
    need = start + taps - 1 + count
    if bits.ndim != 1 or len(bits) < need:
        raise BenchError(f"record of {bits.size} bits, {need} needed")
    if np.any((bits != 0) & (bits != 1)):
        raise BenchError("record holds values other than 0 and 1")

    response, design, scale = fit_design(tone_hz, count, taps)
    target = filtered(bipolar(bits[start:need]), response)
    coefficients = np.linalg.lstsq(design, target, rcond=None)[0]

    amplitude = np.hypot(coefficients[1::2], coefficients[2::2])
    if amplitude[0] <= 0:
        raise BenchError("no fundamental in the record")
    residual = target - design @ coefficients
    power = np.sum(residual ** 2) / scale
    if power <= 0:
        raise BenchError("no residual in the record")

    figures = {"fundamental_dbfs": 20 * np.log10(amplitude[0])}
    for harmonic in range(2, HARMONICS + 1):
        figures[f"h{harmonic}_dbc"] = 20 * np.log10(max(amplitude[harmonic - 1], 1e-15) / amplitude[0])
    figures["dc_fs"] = coefficients[0]
    figures["residual_dbfs"] = 10 * np.log10(power / 0.5)
    return figures


def spread(records):
    """Median and standard deviation of each figure over records of figures."""
    summary = {}
    for name in FIGURES:
        values = np.array([figures[name] for figures in records])
        summary[name + "_median"] = float(np.median(values))
        summary[name + "_std"] = float(np.std(values, ddof=1))
    return summary


#---- bit-stream files ----------------------------------------------------------
# One record a line: a label, then the bits as one string of 0 and 1, at least
# a whole record long.
def read_records(path, length=RECORD_CYCLES):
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
            raise BenchError(f"{path}:{number}: expected a label and a bit string")
        label, text = fields
        if text.strip("01"):
            raise BenchError(f"{path}:{number}: bits other than 0 and 1")
        if len(text) < length:
            raise BenchError(f"{path}:{number}: {len(text)} bits, at least {length} expected")
        records.append((label, np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")))
    return records


def write_record(path, label, bits):
    with open(path, "w") as handle:
        handle.write(f"{label} {''.join('1' if bit else '0' for bit in bits)}\n")


#---- transistor run ------------------------------------------------------------
def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise BenchError(f"waveform {name} is missing")


def run_bits(vectors, release=RELEASE, count=RECORD_CYCLES):
    """bs at the first count falling clock edges after the release, and the time
    of each."""
    time = vector(vectors, "time")
    half = vector(vectors, "v(vdd)") / 2
    clock = vector(vectors, "v(clk)") - half
    above = clock > 0
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    falls = time[index] + clock[index] * (time[index + 1] - time[index]) / (clock[index] - clock[index + 1])
    falls = falls[falls > release][:count]
    if len(falls) < count:
        raise BenchError(f"{len(falls)} clock falls after the release, {count} needed; "
                         f"the run ends at {time[-1] * 1e6:.2f} us")
    bits = np.interp(falls, time, vector(vectors, "v(bs)")) > np.interp(falls, time, half)
    return bits.astype(np.uint8), falls


def rail_margin(vectors, name, start):
    """Closest approach of a node to either rail after start, in mV."""
    time = vector(vectors, "time")
    keep = time >= start
    level = vector(vectors, name)[keep]
    supply = vector(vectors, "v(vdd)")[keep]
    if not np.any(keep):
        raise BenchError(f"no {name} after {start * 1e6:.2f} us")
    return 1e3 * float(np.min(np.minimum(level, supply - level)))


def simulator_cost(text, cycles):
    """CPU seconds and time points a clock cycle from the rusage lines of the log."""
    values = {}
    for name in ("seconds", "points"):
        found = re.findall(PATTERNS[name], text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one line for {name} in the log, found {len(found)}")
        values[name] = float(found[0])
    return values["seconds"] / cycles, values["points"] / cycles


def post():
    with open(run_file("run.log")) as handle:
        log = handle.read()
    vectors = read_raw(run_file("sine.raw"))
    bits, falls = run_bits(vectors)
    figures = fit(bits)
    start = falls[START_CYCLES]
    figures["o1p_rail_mv"] = rail_margin(vectors, "v(xdut.o1p)", start)
    figures["o1n_rail_mv"] = rail_margin(vectors, "v(xdut.o1n)", start)
    cycles = vector(vectors, "time")[-1] / 1e-6
    figures["cpu_s_cycle"], figures["points_cycle"] = simulator_cost(log, cycles)

    label = os.environ.get("SIGNOFF_CORNER") or "transistors"
    write_record(os.path.join(os.environ["SIGNOFF_DIR"], "sine_bits.txt"), label, bits)
    for name, value in figures.items():
        print_figure(name, value)


#---- command -------------------------------------------------------------------
def main():
    arguments = sys.argv[1:]
    if arguments == ["--post"]:
        post()
        return
    if not arguments or any(argument.startswith("-") for argument in arguments):
        raise BenchError("usage: sine.py FILE... or sine.py --post")
    for path in arguments:
        results = []
        for label, bits in read_records(path):
            print(f"record {label}")
            figures = fit(bits)
            for name in FIGURES:
                print_figure(name, figures[name])
            results.append(figures)
        if len(results) >= 2:
            print(f"{path}: {len(results)} records")
            for name, value in spread(results).items():
                print_figure(name, value)


if __name__ == "__main__":
    main_guard(main)
