import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.measure import cycle
from tools.measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cycle"
SUPPLY = 1.2
TEMP = 27
FIGURES = ["wake_us", "sample_error_c", "flag_error", "active_ua", "sleep_ua"]

# PD fall, SAMPLE rise at 5 %, SAMPLE fall at 95 %, PD rise, as generated
EDGES = [(4.0e-6, 24.0e-6, 25.0e-6, 26.0e-6), (41.0e-6, 61.0e-6, 62.0e-6, 63.0e-6)]


def tables(case):
    reference = read_table(CASES / case / "cycle_ref.txt", ["vptat_dc", "vout_dc"], min_rows=1)
    tran = read_table(CASES / case / "cycle_tran.txt", min_rows=100)
    return reference, tran


def run_post(case, temp="27", vdd="1.2"):
    env = {**os.environ, "SIGNOFF_DIR": str(CASES / case), "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}
    return subprocess.run([sys.executable, "-m", "tools.measure.cycle"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_edges_of_both_conversions():
    _, tran = tables("nominal")
    edges = cycle.conversions(np.asarray(tran["time"]), np.asarray(tran["pd"]), np.asarray(tran["sample"]),
                              SUPPLY, (3e-6, 40e-6))
    assert np.asarray(edges) == pytest.approx(np.asarray(EDGES), abs=1e-12)


# Nominal: VOUT enters the band 6.5 us after PD fall (from below) and 4.25 us after
# (from above), CAP ends 0.6 mV low and 0.28 mV high, flags 1 then 0, 12.5 uA awake
# and 85 nA asleep. second_worse: 3.75 and 8.6 us, 0.4 mV high and 1.0 mV low, 9 uA
# and 0.42 uA.
@pytest.mark.parametrize("case, expected", [
    ("nominal", [6.5, 0.75, 0, 12.5, 0.085]),
    ("second_worse", [8.6, 1.25, 0, 9.0, 0.42]),
    ("sleep_fits", [6.5, 0.75, 0, 12.5, 0.085]),
    ("flag_first_wrong", [6.5, 0.75, 1, 12.5, 0.085]),
    ("flag_second_wrong", [6.5, 0.75, 1, 12.5, 0.085]),
    ("flags_swapped", [6.5, 0.75, 2, 12.5, 0.085]),
    ("flag_mid_supply", [6.5, 0.75, 1, 12.5, 0.085]),
])
def test_known_figures(case, expected):
    reference, tran = tables(case)
    result = cycle.figures(reference, tran, SUPPLY, TEMP)
    assert result["flag_error"] == expected[2]
    for name, value in zip(FIGURES, expected):
        assert result[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("case, expected", [
    ("nominal", [6.5, 0.75, 0, 12.5, 0.085]),
    ("second_worse", [8.6, 1.25, 0, 9.0, 0.42]),
    ("flags_swapped", [6.5, 0.75, 2, 12.5, 0.085]),
])
def test_post_prints_figures(case, expected):
    result = run_post(case)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == FIGURES
    for name, value in zip(FIGURES, expected):
        assert float(printed[name]) == pytest.approx(value, abs=1e-5), name


@pytest.mark.parametrize("case", [
    "dead_core",
    "dead_in_transient",
    "dead_buffer_in_transient",
    "early_end",
    "first_unsampled",
    "no_reference",
    "no_transient",
    "garbled",
    "no_cap_column",
    "no_vout_dc",
])
def test_bad_input_gives_no_figure(case):
    result = run_post(case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("cycle: ")


@pytest.mark.parametrize("temp, vdd", [("150", "1.2"), ("nan", "1.2"), ("inf", "1.2"), ("27", "nan"),
                                       ("27", "high")])
def test_bad_environment_gives_no_figure(temp, vdd):
    result = run_post("nominal", temp=temp, vdd=vdd)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unsettled_wake_leaves_only_wake_out():
    result = run_post("never_settles")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == [name for name in FIGURES if name != "wake_us"]
    assert result.stderr.startswith("cycle: wake_us not printed: still ")


def test_unsettled_wake_raises_without_a_miss_list():
    with pytest.raises(MeasureError):
        cycle.figures(*tables("never_settles"), 1.2, 27)


def test_missing_run_folder_gives_no_figure():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "-m", "tools.measure.cycle"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_dead_core_fails_in_figures_too():
    reference, tran = tables("dead_core")
    with pytest.raises(MeasureError):
        cycle.figures(reference, tran, SUPPLY, TEMP)
