import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools.measure import loop_alone
from tools.measure.wrdata import read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop_alone"

# The cases put the operating point halfway between the points at 10^(-1/80) and 10^(1/80)
# of 0.5 uA, and the window's top point at 10^(-12.5/40) of it.
OPERATING_UA = 0.5 * (10**(-1 / 80) + 10**(1 / 80)) / 2
MARGIN_V = 1.2 - 0.3 - 0.5 * (10**(-1 / 160) + 10**(1 / 160)) / 2
DECLINING_MIN = 1 + 0.3 * (1 - 10**(-12.5 / 40))


def figures(case):
    return loop_alone.figures(read_table(CASES / case, loop_alone.COLUMNS))


def run_post(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "loop_alone.txt")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "tools.measure.loop_alone"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("case", ["declining.txt", "declining_rising_sweep.txt", "leaky_tail.txt"])
def test_smallest_ratio_is_at_half_the_operating_current(case):
    result = figures(case)
    assert result["min_ratio"] == pytest.approx(DECLINING_MIN, abs=1e-9)
    assert result["loop_ua"] == pytest.approx(OPERATING_UA, rel=1e-9)
    assert result["copy_margin_v"] == pytest.approx(MARGIN_V, abs=1e-9)


@pytest.mark.parametrize("case, expected", [
    ("dip_high.txt", 1.0496720693444725),
    ("dip_low.txt", 0.9705893705073789),
])
def test_a_dip_anywhere_in_the_window_is_found(case, expected):
    assert figures(case)["min_ratio"] == pytest.approx(expected, abs=1e-9)


def test_post_prints_figures(tmp_path):
    result = run_post(tmp_path, "declining.txt")
    assert result.returncode == 0, result.stderr
    printed = dict(text.split(" = ") for text in result.stdout.splitlines())
    assert float(printed["min_ratio"]) == pytest.approx(DECLINING_MIN, abs=1e-5)
    assert float(printed["loop_ua"]) == pytest.approx(OPERATING_UA, rel=1e-5)
    assert float(printed["copy_margin_v"]) == pytest.approx(MARGIN_V, abs=1e-5)


@pytest.mark.parametrize("case", [
    "short.txt",
    "no_operating_point.txt",
    "dead.txt",
    "garbled.txt",
    "no_drain.txt",
    None,
])
def test_bad_input_gives_no_figure(tmp_path, case):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert "min_ratio" not in result.stdout
