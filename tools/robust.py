#------------------------------------------------------------------------------
# robust.py  -  count whole-modulator runs that stopped early
#------------------------------------------------------------------------------
import os
import re
import sys

STOP_PATTERNS = (r"timestep too small", r"simulation\(s\) aborted")


class RobustError(Exception):
    pass


def stopped(log_text):
    return any(re.search(pattern, log_text, re.IGNORECASE) for pattern in STOP_PATTERNS)


def count_stops(folder, expected):
    if not os.path.isdir(folder):
        raise RobustError(f"no run folder {folder}")
    runs = sorted(name for name in os.listdir(folder)
                  if os.path.isdir(os.path.join(folder, name)))
    if len(runs) != expected:
        raise RobustError(f"{len(runs)} runs in {folder}, {expected} expected")
    stops = []
    for name in runs:
        log = os.path.join(folder, name, "run.log")
        if not os.path.isfile(log):
            raise RobustError(f"run {name} has no log")
        with open(log, errors="replace") as handle:
            text = handle.read()
        if not text.strip():
            raise RobustError(f"run {name} has an empty log")
        if stopped(text):
            stops.append(name)
    return runs, stops


def main(arguments):
    if len(arguments) != 2:
        raise RobustError("usage: robust.py RUN_FOLDER EXPECTED_RUNS")
    runs, stops = count_stops(arguments[0], int(arguments[1]))
    for name in stops:
        print(f"stopped: {name}")
    print(f"robust: {len(stops)} of {len(runs)} runs stopped")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RobustError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
