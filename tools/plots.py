#------------------------------------------------------------------------------
# plots.py  -  datasheet curves from the files of a sign-off run
#------------------------------------------------------------------------------
# Writes the PNG curves of doc/datasheet.rst from the run folders of a
# `signoff run` (build/signoff/shudsm/spec by default). Each picture names the
# run it came from in a label at its foot (the run folder unless LABEL is given).
#
#   python3 tools/plots.py wake RUN_FOLDER doc/wake.png "LABEL"
#   python3 tools/plots.py spectrum RUN_FOLDER doc/spectrum.png
#   python3 tools/plots.py levels RUN_FOLDER doc/sndr_levels.png
#   python3 tools/plots.py decimator RUN_FOLDER doc/decimator_response.png
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import spectrum  # noqa: E402
from wavedata import column, crossings, read_table, window_mean  # noqa: E402

SIZE = (6.4, 3.6)
DPI  = 100


LABEL = None


def finish(figure, path, source):
    figure.text(0.01, 0.01, f"from {LABEL or source}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    print(f"wrote {path}")


#---- wake-up -------------------------------------------------------------------
def wake(folder, path):
    table = read_table(os.path.join(folder, "wake.dat"))
    time = table["time"]
    half = column(table, "vdd") / 2
    release = crossings(time, column(table, "pd") - half, 0.0, rising=False)[0]
    rises = crossings(time, column(table, "clk") - half, 0.0, rising=True)
    starts = rises[rises >= release - 5e-6]
    falls = crossings(time, column(table, "clk") - half, 0.0, rising=False)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    for name in [n for n in table if n.startswith("i_")]:
        level = np.abs(table[name])
        averages = np.array([window_mean(time, level, a, b) for a, b in zip(starts[:-1], starts[1:])])
        top.plot((starts[:-1] - release) * 1e6, averages / np.mean(averages[-10:]), lw=0.8, label=name[2:])
    top.axhline(1.01, color="grey", lw=0.5, ls="--")
    top.axhline(0.99, color="grey", lw=0.5, ls="--")
    top.set_ylim(0, 1.3)
    top.set_ylabel("cycle mean / final")
    top.set_title("Bias currents of iref and both opamps after power-down release", fontsize=9)
    top.legend(fontsize=6, ncol=3)

    bits = np.interp(falls, time, column(table, "bs")) > np.interp(falls, time, column(table, "vdd")) / 2
    bottom.step((falls - release) * 1e6, bits.astype(int), where="post", lw=0.6)
    bottom.set_ylabel("bs")
    bottom.set_xlabel("time after release (us)")
    bottom.set_xlim(-5, 40)
    finish(figure, path, folder)


#---- model spectrum and levels -------------------------------------------------
def model_levels(folder):
    return [(level, spectrum.analyse(spectrum.bipolar(bits))[0], bits)
            for level, bits in spectrum.read_records(os.path.join(folder, "model_bits.txt"))]


def spectrum_plot(folder, path):
    level, sndr, bits = max(model_levels(folder), key=lambda record: record[1])
    power, full_scale = spectrum.power_spectrum(spectrum.bipolar(bits))
    power = power / full_scale
    frequency = np.arange(len(power)) * spectrum.SAMPLE_RATE / len(bits)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), lw=0.4)
    axis.axvspan(300, 3400, color="green", alpha=0.08)
    axis.set_xlim(100, 5e5)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_title(f"Model output at {level:.0f} dBFS, SNDR {sndr:.1f} dB, 65536 bits, Hann", fontsize=9)
    finish(figure, path, folder)


def levels(folder, path):
    records = model_levels(folder)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([r[0] for r in records], [r[1] for r in records], "o-", ms=3)
    axis.axhline(72, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR, 300 to 3400 Hz (dB)")
    axis.set_title("SNDR against input level, model", fontsize=9)
    finish(figure, path, folder)


#---- decimator ---------------------------------------------------------------
def decimator(folder, path):
    taps = np.loadtxt(os.path.join(folder, "impulse.txt"))
    frequency = np.linspace(10, 100e3, 4000)
    n = np.arange(len(taps))
    response = np.abs(np.exp(-2j * np.pi * np.outer(frequency, n) / 1e6) @ taps) / np.sum(taps)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency / 1e3, 20 * np.log10(np.maximum(response, 1e-9)), lw=0.8)
    axis.axvline(3.4, color="grey", lw=0.5, ls="--")
    axis.set_ylim(-80, 2)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Decimator response from the RTL's impulse response", fontsize=9)
    finish(figure, path, folder)


PLOTS = {"wake": wake, "spectrum": spectrum_plot, "levels": levels, "decimator": decimator}

if __name__ == "__main__":
    if len(sys.argv) not in (4, 5) or sys.argv[1] not in PLOTS:
        raise SystemExit("usage: plots.py {%s} RUN_FOLDER OUTPUT.png [LABEL]" % ",".join(PLOTS))
    if len(sys.argv) == 5:
        LABEL = sys.argv[4]
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
