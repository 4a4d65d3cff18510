#------------------------------------------------------------------------------
# test_run_times.py  -  wall time of bench runs from their folders
#------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import run_times  # noqa: E402


def run_folder(path, start, end):
    os.makedirs(path)
    for name, stamp in (("run.sp", start), ("run.log", end), ("post.log", (start + end) / 2)):
        file = os.path.join(path, name)
        open(file, "w").close()
        os.utime(file, (stamp, stamp))


def test_spans_add_up_per_bench(tmp_path):
    run_folder(tmp_path / "wake" / "typ", 1000.0, 1600.0)
    run_folder(tmp_path / "wake" / "slow", 1000.0, 1900.0)
    run_folder(tmp_path / "ota" / "typ", 2000.0, 2030.0)
    benches = run_times.bench_times(str(tmp_path))
    assert benches["wake"] == (2, pytest.approx(1500.0), pytest.approx(900.0))
    assert benches["ota"] == (1, pytest.approx(30.0), pytest.approx(30.0))


def test_run_with_one_file_fails(tmp_path):
    os.makedirs(tmp_path / "wake" / "typ")
    open(tmp_path / "wake" / "typ" / "run.sp", "w").close()
    with pytest.raises(SystemExit):
        run_times.bench_times(str(tmp_path))


def test_bench_without_runs_fails(tmp_path):
    os.makedirs(tmp_path / "wake")
    with pytest.raises(SystemExit):
        run_times.bench_times(str(tmp_path))
