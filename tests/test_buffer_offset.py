import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools.measure import buffer_offset
from tools.measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "buffer_offset"
COLUMNS = ["temp-sweep", "vptat", "offset"]


def load(case):
    return read_table(CASES / case, COLUMNS, min_rows=10)


def run_post(tmp_path, case, drop=()):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "buffer_offset.txt")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, "-m", "tools.measure.buffer_offset"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# known answers: 0.2, 0.1, 0.3, 0.5 and 0.45 mV at -40, 0, 25, 100 and 150 C
@pytest.mark.parametrize("case, sign", [("highest_last.txt", 1), ("highest_first.txt", -1)])
def test_offset_and_drift(case, sign):
    result = buffer_offset.figures(load(case))
    assert result == {
        "offset_25_mv": pytest.approx(sign * 0.3, rel=1e-9),
        "drift_mv": pytest.approx(0.4, rel=1e-9),
        "offset_drift_mv": pytest.approx(sign * 0.15, rel=1e-9),
        "offset_drift_m40_mv": pytest.approx(sign * -0.1, rel=1e-9),
    }


def test_falling_temperature_fails():
    table = {name: values[::-1] for name, values in load("highest_last.txt").items()}
    with pytest.raises(MeasureError):
        buffer_offset.figures(table)


def test_dead_core_at_one_point_fails():
    with pytest.raises(MeasureError, match="80 C"):
        buffer_offset.figures(load("dead_at_80.txt"))


# command line
def test_post_prints_every_figure(tmp_path):
    result = run_post(tmp_path, "highest_first.txt")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (text.split(" = ") for text in result.stdout.splitlines())}
    assert figures == {
        "offset_25_mv": pytest.approx(-0.3, rel=1e-5),
        "drift_mv": pytest.approx(0.4, rel=1e-5),
        "offset_drift_mv": pytest.approx(-0.15, rel=1e-5),
        "offset_drift_m40_mv": pytest.approx(0.1, rel=1e-5),
    }


@pytest.mark.parametrize("case", ["stops_at_100.txt", "starts_at_m30.txt", "no_offset.txt", "dead_at_80.txt",
                                  "garbled.txt", None])
def test_bad_table_gives_no_figure(tmp_path, case):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("buffer_offset: ")


def test_missing_run_folder_fails(tmp_path):
    result = run_post(tmp_path, "highest_last.txt", drop=["SIGNOFF_DIR"])
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
