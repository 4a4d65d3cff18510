#------------------------------------------------------------------------------
# run_times.py  -  wall time of each bench run of a sign-off run
#------------------------------------------------------------------------------
# Each run folder holds the deck signoff wrote at the start (run.sp, or
# command.log.cmd for a command bench) and the logs written up to its end. A
# run's time is the span between the oldest and the newest file of its folder.
# Every simulation is one thread, so on a machine with no more jobs than cores
# this is close to its CPU; with more jobs than cores it is somewhat more.
#
#   python3 tools/run_times.py build/signoff/shudsm/spec
import os
import sys


def run_span(folder):
    times = [os.path.getmtime(os.path.join(root, name))
             for root, _, names in os.walk(folder) for name in names]
    if len(times) < 2:
        raise SystemExit(f"{folder}: too few files to time")
    return max(times) - min(times)


def bench_times(spec):
    benches = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise SystemExit(f"{path}: no runs")
        spans = [run_span(run) for run in runs]
        benches[bench] = (len(runs), sum(spans), max(spans))
    return benches


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: run_times.py SPEC_FOLDER")
    benches = bench_times(sys.argv[1])
    total = sum(span for _, span, _ in benches.values())
    print(f"{'bench':<12} {'runs':>5} {'minutes':>9} {'longest':>9}")
    for bench, (runs, span, longest) in sorted(benches.items(), key=lambda item: -item[1][1]):
        print(f"{bench:<12} {runs:>5} {span / 60:>9.1f} {longest / 60:>9.1f}")
    print(f"{'all':<12} {sum(r for r, _, _ in benches.values()):>5} {total / 60:>9.1f}")


if __name__ == "__main__":
    main()
