#------------------------------------------------------------------------------
# settle.py  -  integrator settling to 0.1% in held integrating phases, and the
#               step of each held phase against Cs1/Ci1
#------------------------------------------------------------------------------
import numpy as np

from wavedata import (BenchError, column, crossings, main_guard, print_figure,
                      read_table, run_file)

ACCURACY    = 1e-3
HELD_PHASES = 2           # held integrating phases, one step each way
HELD_LEAST  = 2e-6        # an integrating phase at least this long is held
LEAST_STEP  = 0.05        # V, a smaller step means the bench is not stepping
FINAL_LEAD  = 2e-9        # final value taken this long before p2 falls
COEFFICIENT = 0.5 / 1.5   # Cs1 / Ci1 as cells/integ1.sp sizes them
DIRECTIONS  = (1.0, -1.0) # the held phases step up, then down


def settle_time(time, signal, start, stop):
    initial = np.interp(start, time, signal)
    final = np.interp(stop - FINAL_LEAD, time, signal)
    step = final - initial
    if abs(step) < LEAST_STEP:
        raise BenchError(f"step of {step * 1e3:.1f} mV at {start * 1e6:.2f} us is too small")
    inside = (time >= start) & (time <= stop - FINAL_LEAD)
    away = np.nonzero(np.abs(signal[inside] - final) > ACCURACY * abs(step))[0]
    if len(away) == 0:
        return 0.0, step
    last = np.nonzero(inside)[0][away[-1]]
    if last + 1 >= len(time):
        raise BenchError("output never settles")
    return time[last + 1] - start, step


def main():
    table = read_table(run_file("settle.dat"))
    time = table["time"]
    phase = column(table, "p2") - column(table, "vdd") / 2
    rises = crossings(time, phase, 0.0, rising=True)
    falls = crossings(time, phase, 0.0, rising=False)
    pulses = [(a, falls[falls > a][0]) for a in rises if np.any(falls > a)]
    held = [(a, b) for a, b in pulses if b - a >= HELD_LEAST]
    if len(held) != HELD_PHASES:
        raise BenchError(f"{len(held)} held integrating phases, {HELD_PHASES} expected")
    output = column(table, "outp") - column(table, "outn")
    results = [settle_time(time, output, a, b) for a, b in held]
    if np.sign(results[0][1]) == np.sign(results[1][1]):
        raise BenchError("both held phases step the same way")
    print_figure("settle_ns", max(seconds for seconds, _ in results) * 1e9)

    # Each held phase integrates a full-scale sample less the opposite
    # reference, 2 (vrefp - vrefn) differential, scaled by Cs1/Ci1.
    reference = column(table, "vrp") - column(table, "vrn")
    errors = []
    for (start, _), (_, step), direction in zip(held, results, DIRECTIONS):
        expected = direction * COEFFICIENT * 2 * np.interp(start, time, reference)
        errors.append((step - expected) / abs(expected))
    print_figure("step_error_pct", max(abs(error) for error in errors) * 100)


if __name__ == "__main__":
    main_guard(main)
