import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.measure import tempsweep
from tools.measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tempsweep"
COLUMNS = (["temp-sweep", "vptat"] + [f"vds_{name}" for name in tempsweep.PAIRS]
           + [f"id_{name}" for name in tempsweep.PAIRS])

# thermal voltage at the ends of the sweep
UT_COLD = 8.617333262e-5 * (273.15 - 40)
UT_HOT = 8.617333262e-5 * (273.15 + 150)

# The bowed cases give VPTAT 0.8 mV/K for 30 K, 0.85 mV/K from -10 to 60 C and 0.9 mV/K for 90 K.
RISE_MV = 0.85 * 35 + 0.9 * 90
FALL_MV = 0.85 * 35 + 0.8 * 30
WORST_SQUARE = 95**2 - 25 * 19 * 20 / 3

# (T - 55)^2 at the three VDS points, at 27 C on the chord between the points at 25 and 30 C
SQUARE_AT = {"m40": 95**2, "27": 0.6 * 30**2 + 0.4 * 25**2, "150": 95**2}
OFFSET_AT = {"m40": -95, "27": -28, "150": 95}


def load(case):
    return read_table(CASES / case, COLUMNS, min_rows=10)


def run_post(tmp_path, case, drop=(), root=CASES, process="tt"):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "tempsweep.txt")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": process}
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, "-m", "tools.measure.tempsweep", "--root", str(root)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# known answers
def test_bow_of_08_c_on_093_mv_per_k():
    result = tempsweep.figures(load("worst_first.txt"), 27, "tt", CASES)
    assert result["nonlinearity_c"] == pytest.approx(0.8, rel=1e-6)
    assert result["slope_mv_per_k"] == pytest.approx(0.93, rel=1e-6)


def test_bow_either_way_gives_the_same_nonlinearity():
    table = load("worst_first.txt")
    temps = np.asarray(table["temp-sweep"])
    vptat = np.asarray(table["vptat"])
    line = 0.93e-3 * (temps + 273.15)
    table["vptat"] = list(2 * line - vptat)
    assert tempsweep.figures(table, 27, "tt", CASES)["nonlinearity_c"] == pytest.approx(0.8, rel=1e-6)


def test_falling_vptat_fails():
    table = load("worst_first.txt")
    table["vptat"] = table["vptat"][::-1]
    with pytest.raises(MeasureError):
        tempsweep.figures(table, 27, "tt", CASES)


def test_worst_first_in_the_sweep():
    result = tempsweep.figures(load("worst_first.txt"), 27, "tt", CASES)
    assert result["min_vds_ut"] == pytest.approx(0.05 / UT_COLD, rel=1e-6)
    assert result["max_ic"] == pytest.approx(0.6, rel=1e-6)


def test_worst_last_in_the_sweep():
    result = tempsweep.figures(load("worst_last.txt"), 27, "tt", CASES)
    assert result["min_vds_ut"] == pytest.approx(0.1 / UT_HOT, rel=1e-6)
    assert result["max_ic"] == pytest.approx(0.6, rel=1e-6)


def test_inversion_coefficient_follows_the_process():
    # Currents were written for tt, so at ff the planted IC shrinks by the ratio at -40 C.
    result = tempsweep.figures(load("worst_first.txt"), 27, "ff", CASES)
    assert result["max_ic"] == pytest.approx(0.6 * 7.239e-07 / 7.641e-07, rel=1e-6)


@pytest.mark.parametrize("process, ispec_cold", [("sf", 7.000e-07), ("fs", 7.430e-07)])
def test_inversion_coefficient_at_the_skewed_processes(process, ispec_cold):
    # sf has the slow nMOS, so its planted IC grows, and fs has the fast one
    result = tempsweep.figures(load("worst_first.txt"), 27, process, CASES)
    assert result["max_ic"] == pytest.approx(0.6 * 7.239e-07 / ispec_cold, rel=1e-6)


def test_specific_current_matches_the_device_data():
    text = (ROOT / "doc" / "device_data.rst").read_text()
    text = text.split("Weak-inversion parameters")[1].split("Leakage per um")[0]
    rows = re.findall(r"\* - (\w\w)\n\s+- (-?\d+)\n\s+- \S+\n\s+- \S+\n\s+- (\S+)\n", text)
    recorded = {}
    for process, temp_c, ispec in rows:
        recorded.setdefault(process, {})[float(temp_c)] = float(ispec)
    assert set(recorded) == set(tempsweep.SPECIFIC_CURRENT)
    for process, values in tempsweep.SPECIFIC_CURRENT.items():
        assert tuple(recorded[process][temp_c] for temp_c in tempsweep.SPECIFIC_TEMPS) == values


def expected_vds_mv(cell, bow_mv, point):
    return 400 + 0.1 * cell * OFFSET_AT[point] + bow_mv * SQUARE_AT[point] / WORST_SQUARE


def test_rise_and_fall_about_25_c():
    result = tempsweep.figures(load("ms_bows_first.txt"), 27, "tt", CASES)
    assert result["rise_mv"] == pytest.approx(RISE_MV, rel=1e-9)
    assert result["fall_mv"] == pytest.approx(FALL_MV, rel=1e-9)


def test_rise_and_fall_interpolate_at_25_c():
    table = load("ms_bows_first.txt")
    keep = [index for index, temp in enumerate(table["temp-sweep"]) if temp != 25]
    table = {name: [values[index] for index in keep] for name, values in table.items()}
    result = tempsweep.figures(table, 27, "tt", CASES)
    assert result["rise_mv"] == pytest.approx(RISE_MV, rel=1e-9)
    assert result["fall_mv"] == pytest.approx(FALL_MV, rel=1e-9)


def test_rise_and_fall_of_the_bowed_line():
    # 0.93 mV/K plus 0.8 C of bow about 55 C, at -40, 25 and 150 C
    result = tempsweep.figures(load("worst_first.txt"), 27, "tt", CASES)
    bow_v_per_k2 = 0.8 * 0.93e-3 / WORST_SQUARE
    assert result["rise_mv"] == pytest.approx(0.93 * 125 + bow_v_per_k2 * (95**2 - 30**2) * 1e3, rel=1e-9)
    assert result["fall_mv"] == pytest.approx(0.93 * 65 - bow_v_per_k2 * (95**2 - 30**2) * 1e3, rel=1e-9)


@pytest.mark.parametrize("case, bows", [("ms_bows_first.txt", (1.5, -0.6, 0.4, 1.0)),
                                        ("ms_bows_last.txt", (1.0, 0.4, -0.6, -1.5))])
def test_vds_of_each_core_device(case, bows):
    result = tempsweep.figures(load(case), 27, "tt", CASES)
    for cell, bow_mv in enumerate(bows, start=1):
        for point in SQUARE_AT:
            assert result[f"vds_ms{cell}_{point}_mv"] == pytest.approx(expected_vds_mv(cell, bow_mv, point),
                                                                        rel=1e-9)


@pytest.mark.parametrize("case", ["ms_bows_first.txt", "ms_bows_last.txt"])
def test_largest_vds_bow_wins(case):
    assert tempsweep.figures(load(case), 27, "tt", CASES)["ms_vds_bow_mv"] == pytest.approx(1.5, rel=1e-6)


def test_falling_temperature_fails():
    table = {name: values[::-1] for name, values in load("ms_bows_first.txt").items()}
    with pytest.raises(MeasureError):
        tempsweep.figures(table, 27, "tt", CASES)


def test_sizes_of_the_test_circuits():
    sizes = {name: tempsweep.width_over_length(name, CASES) for name in tempsweep.PAIRS}
    assert sizes == {"mc1": 10, "ms1": 80, "mc2": 10, "ms2": 10, "mc3": 10, "ms3": 10,
                     "mc4": 10, "ms4": 10, "mb1": 4, "mb2": 32}


def test_project_circuits_hold_every_pair_device():
    sizes = {name: tempsweep.width_over_length(name) for name in tempsweep.PAIRS}
    for cell in "1234":
        assert sizes[f"ms{cell}"] == pytest.approx(8 * sizes[f"mc{cell}"])
    assert sizes["mb2"] == pytest.approx(8 * sizes["mb1"])


# command line
def test_post_prints_every_figure(tmp_path):
    result = run_post(tmp_path, "worst_last.txt")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (text.split(" = ") for text in result.stdout.splitlines())}
    assert {name: figures.pop(name) for name in ("nonlinearity_c", "slope_mv_per_k", "min_vds_ut", "max_ic")} == {
        "nonlinearity_c": pytest.approx(0.8, rel=1e-5),
        "slope_mv_per_k": pytest.approx(0.93, rel=1e-5),
        "min_vds_ut": pytest.approx(0.1 / UT_HOT, rel=1e-5),
        "max_ic": pytest.approx(0.6, rel=1e-5),
    }
    assert set(figures) == {"rise_mv", "fall_mv", "ms_vds_bow_mv"} | {
        f"vds_ms{cell}_{point}_mv" for cell in range(1, 5) for point in SQUARE_AT}
    assert figures["vds_ms1_m40_mv"] == pytest.approx(80, rel=1e-5)
    assert figures["vds_ms2_m40_mv"] == pytest.approx(400, rel=1e-5)


def test_post_prints_the_bowed_figures(tmp_path):
    result = run_post(tmp_path, "ms_bows_last.txt")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (text.split(" = ") for text in result.stdout.splitlines())}
    assert figures["rise_mv"] == pytest.approx(RISE_MV, rel=1e-5)
    assert figures["fall_mv"] == pytest.approx(FALL_MV, rel=1e-5)
    assert figures["vds_ms4_150_mv"] == pytest.approx(expected_vds_mv(4, -1.5, "150"), rel=1e-5)
    assert figures["ms_vds_bow_mv"] == pytest.approx(1.5, rel=1e-5)


@pytest.mark.parametrize("case", ["stops_at_100.txt", "starts_at_m30.txt", "no_id_mb2.txt", "no_vds_ms3.txt",
                                  "garbled.txt", "cut_short.txt", None])
def test_bad_table_gives_no_figure(tmp_path, case):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("tempsweep: ")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"])
def test_missing_environment_fails(tmp_path, name):
    result = run_post(tmp_path, "worst_first.txt", drop=[name])
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


def test_unknown_process_fails(tmp_path):
    result = run_post(tmp_path, "worst_first.txt", process="nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_missing_circuit_fails(tmp_path):
    result = run_post(tmp_path, "worst_first.txt", root=tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""
