import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools.measure import core_alone_tempsweep
from tools.measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_alone_tempsweep"
COLUMNS = ["temp-sweep", "vptat"]


def load(case):
    return read_table(CASES / case, COLUMNS, min_rows=10)


def run_post(tmp_path, case, drop=()):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "core_alone_tempsweep.txt")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, "-m", "tools.measure.core_alone_tempsweep"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# known answers: a bow of exactly 0.5 C about the line 0.93 mV/K times T
@pytest.mark.parametrize("case, nonlinearity", [("straight.txt", 0.0), ("bow_half_c.txt", 0.5)])
def test_nonlinearity_and_slope(case, nonlinearity):
    result = core_alone_tempsweep.figures(load(case))
    assert result["nonlinearity_c"] == pytest.approx(nonlinearity, abs=1e-9)
    assert result["slope_mv_per_k"] == pytest.approx(0.93, rel=1e-9)


def test_dead_core_at_one_point_fails():
    with pytest.raises(MeasureError, match="80 C"):
        core_alone_tempsweep.figures(load("dead_at_80.txt"))


def test_falling_temperature_fails():
    table = {name: values[::-1] for name, values in load("bow_half_c.txt").items()}
    with pytest.raises(MeasureError):
        core_alone_tempsweep.figures(table)


# command line
def test_post_prints_every_figure(tmp_path):
    result = run_post(tmp_path, "bow_half_c.txt")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (text.split(" = ") for text in result.stdout.splitlines())}
    assert figures == {"nonlinearity_c": pytest.approx(0.5, rel=1e-5), "slope_mv_per_k": pytest.approx(0.93, rel=1e-5)}


@pytest.mark.parametrize("case", ["stops_at_100.txt", "dead_at_80.txt", "flat.txt", None])
def test_bad_table_gives_no_figure(tmp_path, case):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("core_alone_tempsweep: ")


def test_missing_run_folder_fails(tmp_path):
    result = run_post(tmp_path, "bow_half_c.txt", drop=["SIGNOFF_DIR"])
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
