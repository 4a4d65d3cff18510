#------------------------------------------------------------------------------
# probe.py  -  CPU seconds and time points per clock cycle of the probe bench
#------------------------------------------------------------------------------
import re

from wavedata import BenchError, main_guard, print_figure, run_file

PATTERNS = {
    "cycles": r"^\s*probe_cycles\s*=\s*(\S+)",
    "seconds": r"^\s*Transient analysis time\s*=\s*(\S+)",
    "points": r"^\s*Transient timepoints\s*=\s*(\S+)",
}


def read_log(text):
    values = {}
    for name, pattern in PATTERNS.items():
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one line for {name} in the log, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[0]}")
    if values["cycles"] <= 0:
        raise BenchError("no cycles simulated")
    return values


def per_cycle(values):
    return values["seconds"] / values["cycles"], values["points"] / values["cycles"]


def main():
    with open(run_file("run.log")) as handle:
        values = read_log(handle.read())
    seconds, points = per_cycle(values)
    print_figure("cpu_s_cycle", seconds)
    print_figure("points_cycle", points)


if __name__ == "__main__":
    main_guard(main)
