import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.measure.phase_margin import COLUMNS, phase_margin
from tools.measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "phase_margin"


def measure(name):
    table = read_table(CASES / name, COLUMNS)
    return phase_margin(*(table[column] for column in COLUMNS))


def run_post(tmp_path, case=None):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "loop_gain.txt")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run(
        [sys.executable, "-m", "tools.measure.phase_margin"],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def crossing(gain, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return math.sqrt(low * high)


def test_single_pole_gives_90_degrees():
    pm_deg, ugf_hz, dc_gain_db = measure("single_pole.txt")
    ugf_expected = 1e3 * math.sqrt(1000**2 - 1)
    assert pm_deg == pytest.approx(180 - math.degrees(math.atan(ugf_expected / 1e3)), abs=0.2)
    assert ugf_hz == pytest.approx(ugf_expected, rel=0.01)
    assert dc_gain_db == pytest.approx(60, abs=0.01)


def test_two_poles_match_the_computed_margin():
    # 80 dB, poles at 100 Hz and 1 MHz
    gain = lambda f: 1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e6))
    ugf_expected = crossing(gain, 1e3, 1e8)
    pm_expected = 180 + math.degrees(np.angle(gain(ugf_expected)))
    pm_deg, ugf_hz, _ = measure("two_pole.txt")
    assert 45 < pm_expected < 60
    assert pm_deg == pytest.approx(pm_expected, abs=1)
    assert ugf_hz == pytest.approx(ugf_expected, rel=0.02)


@pytest.mark.parametrize("case, ugf_expected", [
    ("two_crossings_worst_last.txt", 1e5),
    ("two_crossings_worst_first.txt", 1e3),
])
def test_worst_of_several_crossings_is_reported(case, ugf_expected):
    pm_deg, ugf_hz, _ = measure(case)
    assert pm_deg == pytest.approx(30, abs=0.5)
    assert ugf_hz == pytest.approx(ugf_expected, rel=0.02)


def test_conjugated_loop_gain_is_not_read_as_stable():
    table = read_table(CASES / "two_pole.txt", COLUMNS)
    flipped = [-value for value in table["loop_im"]]
    pm_deg, _, _ = phase_margin(table["frequency"], table["loop_re"], flipped)
    assert pm_deg > 270


def test_post_prints_figures(tmp_path):
    result = run_post(tmp_path, "single_pole.txt")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(90, abs=0.2)
    assert float(figures["ugf_mhz"]) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("case", [
    None,
    "garbled.txt",
    "never_crosses.txt",
    "starts_below.txt",
    "positive_feedback.txt",
])
def test_bad_input_fails_without_a_figure(tmp_path, case):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_falling_frequencies_are_refused():
    table = read_table(CASES / "single_pole.txt", COLUMNS)
    with pytest.raises(MeasureError):
        phase_margin(*(column[::-1] for column in (table[name] for name in COLUMNS)))
