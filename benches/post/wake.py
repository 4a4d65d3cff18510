#------------------------------------------------------------------------------
# wake.py  -  bias settling and ones-density after power-down release
#------------------------------------------------------------------------------
import numpy as np

from wavedata import (BenchError, column, crossings, main_guard, print_figure,
                      read_table, run_file, window_mean)

SETTLE_BAND  = 0.01       # bias within 1% of final
DENSITY_BITS = 100        # bits recorded once the bias has settled
FINAL_CYCLES = 10         # cycles averaged for the final bias


def cycle_means(time, series, starts):
    return np.array([window_mean(time, series, a, b) for a, b in zip(starts[:-1], starts[1:])])


def bias_settle(table, release, rises):
    """Branch currents (i_*) within 1% of final. Returns the clock rise from
    which every branch stays in its band, and the final level of each branch."""
    branches = [name for name in table if name.startswith("i_")]
    if not branches:
        raise BenchError("no bias branch currents (columns i_*)")
    starts = rises[rises >= release]
    if len(starts) < FINAL_CYCLES + 2:
        raise BenchError("too few clock cycles after release")
    time = table["time"]
    settled_from = starts[0]
    finals = {}
    for name in branches:
        averages = cycle_means(time, np.abs(table[name]), starts)
        final = np.mean(averages[-FINAL_CYCLES:])
        finals[name] = final
        if final <= 0:
            raise BenchError(f"branch {name} carries no current")
        outside = np.nonzero(np.abs(averages / final - 1) > SETTLE_BAND)[0]
        if len(outside):
            settled_from = max(settled_from, starts[outside[-1] + 1])
    return settled_from, finals


def ones_density(table, settled, falls):
    """Ones-density over the DENSITY_BITS clock falls after the bias settles."""
    samples = falls[falls >= settled][:DENSITY_BITS]
    if len(samples) < DENSITY_BITS:
        raise BenchError(f"only {len(samples)} bits after the bias settles, {DENSITY_BITS} needed")
    time = table["time"]
    bits = np.interp(samples, time, column(table, "bs")) > np.interp(samples, time, column(table, "vdd")) / 2
    return float(np.mean(bits))


def expected_density(table, release):
    time = table["time"]
    end = time[-1]
    level = lambda name: window_mean(time, column(table, name), release, end)
    reference = level("vrp") - level("vrn")
    if reference <= 0:
        raise BenchError("reference is not positive")
    return (1 + (level("xinp") - level("xinn")) / reference) / 2


def main():
    table = read_table(run_file("wake.dat"))
    time = table["time"]
    half = column(table, "vdd") / 2
    releases = crossings(time, column(table, "pd") - half, 0.0, rising=False)
    if len(releases) != 1:
        raise BenchError(f"expected one release of pd, found {len(releases)}")
    release = releases[0]
    clock = column(table, "clk") - half
    rises = crossings(time, clock, 0.0, rising=True)
    falls = crossings(time, clock, 0.0, rising=False)

    settled, finals = bias_settle(table, release, rises)
    density = ones_density(table, settled, falls)
    error = abs(density - expected_density(table, release))

    print_figure("bias_settle_us", (settled - release) * 1e6)
    print_figure("ones_density", density)
    print_figure("density_error", error)
    if "i_iref1" in finals:
        print_figure("ib_final_ua", finals["i_iref1"] * 1e6)


if __name__ == "__main__":
    main_guard(main)
