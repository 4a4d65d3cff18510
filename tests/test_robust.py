#------------------------------------------------------------------------------
# test_robust.py  -  known-answer tests of the stop counter
#------------------------------------------------------------------------------
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "robust.py")

STOPPED_LOG = ("doAnalyses: TRAN:  Timestep too small; time = 3.7e-05, timestep = 6.25e-21: "
               "trouble with node \"vrefp\"\ntran simulation(s) aborted\n")
FINISHED_LOG = "No. of Data Rows : 25410\nbinary raw file \"wake.raw\"\n"


def make_runs(folder, logs):
    for index, text in enumerate(logs):
        run = folder / f"slow_xin_{index}"
        run.mkdir()
        if text is not None:
            (run / "run.log").write_text(text)


def call(folder, expected):
    result = subprocess.run([sys.executable, SCRIPT, str(folder), str(expected)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def test_counts_stopped_runs(tmp_path):
    make_runs(tmp_path, [FINISHED_LOG, STOPPED_LOG, FINISHED_LOG, STOPPED_LOG, STOPPED_LOG])
    code, output = call(tmp_path, 5)
    assert code == 0
    assert output.splitlines()[-1] == "robust: 3 of 5 runs stopped"


def test_no_stop(tmp_path):
    make_runs(tmp_path, [FINISHED_LOG] * 3)
    code, output = call(tmp_path, 3)
    assert code == 0
    assert output.splitlines()[-1] == "robust: 0 of 3 runs stopped"


def test_missing_log_fails(tmp_path):
    make_runs(tmp_path, [FINISHED_LOG, None])
    assert call(tmp_path, 2)[0] != 0


def test_empty_log_fails(tmp_path):
    make_runs(tmp_path, [FINISHED_LOG, ""])
    assert call(tmp_path, 2)[0] != 0


def test_wrong_run_count_fails(tmp_path):
    make_runs(tmp_path, [FINISHED_LOG] * 7)
    assert call(tmp_path, 8)[0] != 0


def test_missing_folder_fails(tmp_path):
    assert call(tmp_path / "absent", 8)[0] != 0
