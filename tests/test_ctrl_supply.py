import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools.measure import ctrl_supply
from tools.measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl_supply"

# Every case leaks 10 nA. Each clock period adds 0.15 pC in sleep and 1.5 pC awake, and
# the edge that sees START 0.3 pC, which the sleep must leave out.
SLEEP_UA = 0.01 + 0.15
ACTIVE_UA = 0.01 + 1.5


def currents(case, period=1e-6):
    return ctrl_supply.currents(read_table(CASES / case, ctrl_supply.COLUMNS), period, 2 * period)


def run_cli(tmp_path, case, *options):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "ctrl_gates.txt")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "tools.measure.ctrl_supply", *options],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_sleep_and_active_currents():
    result = currents("nominal.txt")
    assert result["ctrl_sleep_ua"] == pytest.approx(SLEEP_UA, rel=1e-9)
    assert result["ctrl_active_ua"] == pytest.approx(ACTIVE_UA, rel=1e-9)
    assert result["ctrl_active_us"] == pytest.approx(25, rel=1e-9)


def test_half_the_clock_halves_the_switching_share():
    result = currents("slow_clock.txt", period=2e-6)
    assert result["ctrl_sleep_ua"] == pytest.approx(0.01 + 0.075, rel=1e-9)
    assert result["ctrl_active_ua"] == pytest.approx(0.01 + 0.75, rel=1e-9)
    assert result["ctrl_active_us"] == pytest.approx(50, rel=1e-9)


def test_cli_prints_figures(tmp_path):
    result = run_cli(tmp_path, "nominal.txt")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ctrl_sleep_ua"]) == pytest.approx(SLEEP_UA, rel=1e-5)
    assert float(printed["ctrl_active_ua"]) == pytest.approx(ACTIVE_UA, rel=1e-5)


def test_cli_takes_the_period(tmp_path):
    result = run_cli(tmp_path, "slow_clock.txt", "--period", "2e-6", "--skip", "4e-6")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ctrl_sleep_ua"]) == pytest.approx(0.085, rel=1e-5)


@pytest.mark.parametrize("case", [
    "sign_swapped.txt",
    "never_wakes.txt",
    "starts_awake.txt",
    "stays_awake.txt",
    "short_sleep.txt",
])
def test_unusable_table_raises(case):
    with pytest.raises(MeasureError):
        currents(case)


@pytest.mark.parametrize("case", [
    "garbled.txt",
    "no_current.txt",
    "never_wakes.txt",
    "sign_swapped.txt",
    None,
])
def test_bad_input_gives_no_figure(tmp_path, case):
    result = run_cli(tmp_path, case)
    assert result.returncode != 0
    assert "ctrl_sleep_ua" not in result.stdout
    assert "ctrl_supply:" in result.stderr
