import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools.measure import ptat, startup
from tools.measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
BAND = 0.5 * 0.93e-3
RAMP_END = 100e-6
STOP = 140e-6


def waveform(case):
    table = read_table(CASES / case, ["time", "vptat", "vptat_dc"])
    return table["time"], table["vptat"], table["vptat_dc"][0]


def run_post(tmp_path, case, temp_case="temp_nominal.txt", temp="27", kick_case="kick_small.txt"):
    for source, name in ((case, "startup.txt"), (temp_case, "startup_temp.txt"), (kick_case, "startup_kick.txt")):
        if source is not None:
            shutil.copy(CASES / source, tmp_path / name)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": temp}
    return subprocess.run([sys.executable, "-m", "tools.measure.startup"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("case, expected", [
    ("from_below.txt", 9e-6),
    ("from_above.txt", 13.5e-6),
    ("settled.txt", 0.0),
    ("reenters.txt", 18.8375e-6),
])
def test_settle_time_known_answers(case, expected):
    time, vptat, final = waveform(case)
    assert ptat.settle_time(time, vptat, final, BAND, RAMP_END, STOP) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("case", ["never.txt", "leaves.txt"])
def test_settle_time_outside_at_stop_fails(case):
    time, vptat, final = waveform(case)
    with pytest.raises(MeasureError):
        ptat.settle_time(time, vptat, final, BAND, RAMP_END, STOP)


def test_settle_time_refuses_a_window_past_the_waveform():
    time, vptat, final = waveform("early_end.txt")
    with pytest.raises(MeasureError):
        ptat.settle_time(time, vptat, final, BAND, RAMP_END, STOP)


def test_settle_time_refuses_a_zero_band():
    time, vptat, final = waveform("from_below.txt")
    with pytest.raises(MeasureError):
        ptat.settle_time(time, vptat, final, 0.0, RAMP_END, STOP)


def test_band_follows_the_fitted_slope():
    tran = read_table(CASES / "from_below.txt", ["time", "vptat", "vptat_dc"])
    half = read_table(CASES / "temp_half_slope.txt", ["temp-sweep", "vptat"])
    result = startup.figures(tran, half, 27, RAMP_END, STOP)
    assert result["slope_mv_per_k"] == pytest.approx(0.465, rel=1e-9)
    assert result["start_us"] == pytest.approx(9.5, abs=1e-6)


@pytest.mark.parametrize("case, expected", [
    ("from_below.txt", 9.0),
    ("from_above.txt", 13.5),
    ("settled.txt", 0.0),
    ("reenters.txt", 18.8375),
])
def test_post_prints_start_time(tmp_path, case, expected):
    result = run_post(tmp_path, case)
    assert result.returncode == 0, result.stderr
    figures = dict(text.split(" = ") for text in result.stdout.splitlines())
    assert float(figures["start_us"]) == pytest.approx(expected, abs=1e-4)
    assert float(figures["slope_mv_per_k"]) == pytest.approx(0.93, abs=1e-5)


@pytest.mark.parametrize("kick_case, expected", [
    ("kick_small.txt", 1e-4),
    ("kick_worst_first.txt", 0.4),
    ("kick_worst_last.txt", 0.4),
])
def test_kick_ratio_takes_the_larger_point(kick_case, expected):
    table = read_table(CASES / kick_case, ["i_kick", "i_loop"])
    assert startup.kick_ratio_pct(table["i_kick"], table["i_loop"]) == pytest.approx(expected, rel=1e-9)


def test_post_prints_kick_ratio(tmp_path):
    result = run_post(tmp_path, "from_below.txt", kick_case="kick_worst_last.txt")
    assert result.returncode == 0, result.stderr
    figures = dict(text.split(" = ") for text in result.stdout.splitlines())
    assert float(figures["kick_ratio_pct"]) == pytest.approx(0.4, rel=1e-5)


@pytest.mark.parametrize("kick_case", ["kick_dead_loop.txt", "kick_garbled.txt", None])
def test_bad_kick_table_gives_no_figure(tmp_path, kick_case):
    result = run_post(tmp_path, "from_below.txt", kick_case=kick_case)
    assert result.returncode != 0
    assert "kick_ratio_pct" not in result.stdout


@pytest.mark.parametrize("case, temp_case", [
    ("never.txt", "temp_nominal.txt"),
    ("leaves.txt", "temp_nominal.txt"),
    ("dead.txt", "temp_nominal.txt"),
    ("early_end.txt", "temp_nominal.txt"),
    ("garbled.txt", "temp_nominal.txt"),
    ("no_dc_value.txt", "temp_nominal.txt"),
    ("from_below.txt", "garbled.txt"),
    (None, "temp_nominal.txt"),
    ("from_below.txt", None),
])
def test_bad_input_gives_no_figure(tmp_path, case, temp_case):
    result = run_post(tmp_path, case, temp_case)
    assert result.returncode != 0
    assert "start_us" not in result.stdout


def test_dead_dc_value_at_another_temperature_fails(tmp_path):
    result = run_post(tmp_path, "from_below.txt", temp="150")
    assert result.returncode != 0
    assert "start_us" not in result.stdout
