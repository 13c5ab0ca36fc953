import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools.measure import line
from tools.measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "line"


def tables(supply_case, temp_case="temp_nominal.txt"):
    return (read_table(CASES / supply_case, ["v-sweep", "vptat", "i_loop"]),
            read_table(CASES / temp_case, ["temp-sweep", "vptat"]))


def run_post(tmp_path, supply_case, temp_case="temp_nominal.txt", temp="27"):
    for case, name in ((supply_case, "line.txt"), (temp_case, "line_temp.txt")):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": temp}
    return subprocess.run([sys.executable, "-m", "tools.measure.line"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("case", ["spread_rising.txt", "spread_falling.txt"])
def test_spread_of_047_mv_is_0505_c(case):
    result = line.figures(*tables(case), 27)
    assert result["line_c"] == pytest.approx(0.47 / 0.93, rel=1e-6)
    assert result["slope_mv_per_k"] == pytest.approx(0.93, rel=1e-9)


def test_extremes_inside_the_sweep_count():
    result = line.figures(*tables("spread_inside.txt"), 27)
    assert result["line_c"] == pytest.approx(0.47 / 0.93, rel=1e-6)


def test_slope_comes_from_the_temperature_sweep():
    result = line.figures(*tables("spread_rising.txt", "temp_half_slope.txt"), 27)
    assert result["slope_mv_per_k"] == pytest.approx(0.465, rel=1e-9)
    assert result["line_c"] == pytest.approx(2 * 0.47 / 0.93, rel=1e-6)


@pytest.mark.parametrize("case, expected", [
    ("spread_rising.txt", 1.0),
    ("loop_falling.txt", 1.2),
    ("loop_peak.txt", 2.0),
])
def test_loop_current_spread_in_percent(case, expected):
    assert line.figures(*tables(case), 27)["loop_line_pct"] == pytest.approx(expected, rel=1e-9)


def test_post_prints_figures(tmp_path):
    result = run_post(tmp_path, "spread_rising.txt")
    assert result.returncode == 0, result.stderr
    figures = dict(text.split(" = ") for text in result.stdout.splitlines())
    assert float(figures["line_c"]) == pytest.approx(0.50538, abs=1e-4)
    assert float(figures["slope_mv_per_k"]) == pytest.approx(0.93, abs=1e-5)
    assert float(figures["loop_line_pct"]) == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("supply_case, temp_case", [
    ("dead_supply.txt", "temp_dead.txt"),
    ("dead_supply.txt", "temp_nominal.txt"),
    ("dies_low.txt", "temp_nominal.txt"),
    ("short_supply.txt", "temp_nominal.txt"),
    ("spread_rising.txt", "temp_to_100.txt"),
    ("spread_rising.txt", "temp_falling.txt"),
    ("garbled.txt", "temp_nominal.txt"),
    ("spread_rising.txt", "garbled.txt"),
    ("loop_dead.txt", "temp_nominal.txt"),
    ("no_loop_current.txt", "temp_nominal.txt"),
    (None, "temp_nominal.txt"),
    ("spread_rising.txt", None),
])
def test_bad_input_gives_no_figure(tmp_path, supply_case, temp_case):
    result = run_post(tmp_path, supply_case, temp_case)
    assert result.returncode != 0
    assert "line_c" not in result.stdout


def test_missing_temperature_fails(tmp_path):
    shutil.copy(CASES / "spread_rising.txt", tmp_path / "line.txt")
    shutil.copy(CASES / "temp_nominal.txt", tmp_path / "line_temp.txt")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "tools.measure.line"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "line_c" not in result.stdout


def test_flat_slope_is_refused():
    with pytest.raises(MeasureError):
        line.line_c([0.3, 0.301], 0)
