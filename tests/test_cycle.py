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
FIGURES = ["wake_us", "sample_error_c", "flag_error", "active_ua", "sleep_ua", "slope_mv_per_k"]

# PD fall, SAMPLE rise at 5 %, SAMPLE fall at 95 %, PD rise, as generated
EDGES = [(4.0e-6, 24.0e-6, 25.0e-6, 26.0e-6), (41.0e-6, 61.0e-6, 62.0e-6, 63.0e-6)]


def tables(case):
    """The reference, the transient and the slope of the case's sweep (not checked for a running core)."""
    reference = read_table(CASES / case / "cycle_ref.txt", ["vptat_dc", "vout_dc"], min_rows=1)
    tran = read_table(CASES / case / "cycle_tran.txt", min_rows=100)
    return reference, tran, cycle.sweep_slope(cycle.read_sweep(CASES / case))


def run_post(case, temp="27", vdd="1.2"):
    env = {**os.environ, "SIGNOFF_DIR": str(CASES / case), "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}
    return subprocess.run([sys.executable, "-m", "tools.measure.cycle"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_edges_of_both_conversions():
    _, tran, _ = tables("nominal")
    edges = cycle.conversions(np.asarray(tran["time"]), np.asarray(tran["pd"]), np.asarray(tran["sample"]),
                              SUPPLY, (3e-6, 40e-6))
    assert np.asarray(edges) == pytest.approx(np.asarray(EDGES), abs=1e-12)


# Nominal: VOUT enters the band 6.5 us after PD fall (from below) and 4.25 us after
# (from above), CAP ends 0.6 mV low and 0.28 mV high, flags 1 then 0, 12.5 uA awake
# and 85 nA asleep, and the sweep has 0.80 mV/K. second_worse: 3.75 and 8.6 us, 0.4 mV
# high and 1.0 mV low, 9 uA and 0.42 uA. steep_slope is nominal with a sweep of
# 0.95 mV/K, bowed 2 mV so that neither its ends nor a part of it give that slope, and
# VOUT enters the band of 0.475 mV at the same times; 0.6 mV is 0.6316 C there. With
# 0.80 mV/K the wake would be 6.516 us and the error 0.75 C. shallow_slope is second_worse
# with 0.70 mV/K, 1.0 mV is 1.4286 C.
@pytest.mark.parametrize("case, expected", [
    ("nominal", [6.5, 0.75, 0, 12.5, 0.085, 0.80]),
    ("second_worse", [8.6, 1.25, 0, 9.0, 0.42, 0.80]),
    ("sleep_fits", [6.5, 0.75, 0, 12.5, 0.085, 0.80]),
    ("flag_first_wrong", [6.5, 0.75, 1, 12.5, 0.085, 0.80]),
    ("flag_second_wrong", [6.5, 0.75, 1, 12.5, 0.085, 0.80]),
    ("flags_swapped", [6.5, 0.75, 2, 12.5, 0.085, 0.80]),
    ("flag_mid_supply", [6.5, 0.75, 1, 12.5, 0.085, 0.80]),
    ("steep_slope", [6.5, 0.6 / 0.95, 0, 12.5, 0.085, 0.95]),
    ("shallow_slope", [8.6, 1.0 / 0.70, 0, 9.0, 0.42, 0.70]),
])
def test_known_figures(case, expected):
    reference, tran, slope = tables(case)
    result = cycle.figures(reference, tran, slope, SUPPLY, TEMP)
    assert list(result) == FIGURES
    assert result["flag_error"] == expected[2]
    for name, value in zip(FIGURES, expected):
        assert result[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("case, expected", [
    ("nominal", [6.5, 0.75, 0, 12.5, 0.085, 0.80]),
    ("second_worse", [8.6, 1.25, 0, 9.0, 0.42, 0.80]),
    ("flags_swapped", [6.5, 0.75, 2, 12.5, 0.085, 0.80]),
    ("steep_slope", [6.5, 0.6 / 0.95, 0, 12.5, 0.085, 0.95]),
    ("shallow_slope", [8.6, 1.0 / 0.70, 0, 9.0, 0.42, 0.70]),
])
def test_post_prints_figures(case, expected):
    result = run_post(case)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == FIGURES
    for name, value in zip(FIGURES, expected):
        assert float(printed[name]) == pytest.approx(value, abs=1e-5), name


def test_steep_case_is_not_met_with_the_old_slope():
    """The steep case's figures at 0.80 mV/K lie well outside the tolerance of its known answers."""
    reference, tran, slope = tables("steep_slope")
    with pytest.raises(MeasureError, match="not the 4.4000 mV of the slope 0.8000 mV/K"):
        cycle.figures(reference, tran, 0.80e-3, SUPPLY, TEMP)
    # with thresholds that match, the wake and the error in C follow the slope
    reference = {**reference, "vth_low": [reference["vptat_dc"][0] - cycle.threshold_margin(0.80e-3)]}
    wrong = cycle.figures(reference, tran, 0.80e-3, SUPPLY, TEMP)
    assert wrong["wake_us"] == pytest.approx(6.5158, abs=1e-3)
    assert wrong["sample_error_c"] == pytest.approx(0.75, abs=1e-6)
    assert slope == pytest.approx(0.95e-3, rel=1e-8)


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
    "stale_thresholds",
    "no_sweep",
    "garbled_sweep",
    "sweep_no_vptat",
    "sweep_to_100",
    "sweep_from_m20",
    "dead_sweep",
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


@pytest.mark.parametrize("case, says", [
    ("stale_thresholds", "the low threshold sits 4.4000 mV under the DC VPTAT, not the 4.8500 mV"),
    ("no_sweep", "cycle_dc.txt: no such result table"),
    ("garbled_sweep", "is not a number"),
    ("sweep_no_vptat", "no column 'vptat'"),
    ("sweep_to_100", "the DC sweep covers -40 to 100 C, not -40 to 150 C"),
    ("sweep_from_m20", "the DC sweep covers -20 to 150 C, not -40 to 150 C"),
    ("dead_sweep", "VPTAT of the DC sweep 0.0020 V at 27 C"),
])
def test_bad_sweep_or_thresholds_say_why(case, says):
    result = run_post(case)
    assert result.returncode != 0
    assert says in result.stderr


# Slope fit input

def line(temps, slope=0.9e-3, at_27=0.28):
    temps = np.asarray(temps, dtype=float)
    return {"temp-sweep": list(temps), "vptat": list(at_27 + slope * (temps - 27))}


def test_sweep_slope_is_the_least_squares_one():
    temps = np.arange(-40, 151, 5.0)
    sweep = line(temps)
    # a bend at the hot end moves the least-squares slope, and not only the ends
    sweep["vptat"][-1] += 1e-3
    expected = np.polyfit(temps, sweep["vptat"], 1)[0]
    assert cycle.sweep_slope(sweep) == pytest.approx(expected, rel=1e-12)
    assert cycle.sweep_slope(line(temps)) == pytest.approx(0.9e-3, rel=1e-9)


@pytest.mark.parametrize("temps", [
    np.arange(-40, 101, 5.0),
    np.arange(-35, 151, 5.0),
    np.arange(0, 101, 5.0),
    [-40.0, 150.0],
    [-40.0],
])
def test_sweep_short_of_the_range_fails(temps):
    with pytest.raises(MeasureError):
        cycle.sweep_slope(line(temps))


def test_sweep_out_of_order_or_falling_fails():
    temps = np.arange(-40, 151, 5.0)
    with pytest.raises(MeasureError, match="do not rise"):
        cycle.sweep_slope(line(temps[::-1]))
    with pytest.raises(MeasureError, match="falls with temperature"):
        cycle.sweep_slope(line(temps, slope=-0.9e-3, at_27=0.28))


def test_sweep_of_a_dead_core_fails_at_the_run_temperature():
    temps = np.arange(-40, 151, 5.0)
    sweep = line(temps, slope=1e-6, at_27=2e-3)
    assert cycle.sweep_slope(sweep) == pytest.approx(1e-6)
    with pytest.raises(MeasureError, match="the core is not running"):
        cycle.sweep_slope(sweep, 27)


@pytest.mark.parametrize("slope", [0.0, -0.8e-3, float("nan"), float("inf")])
def test_figures_need_a_positive_slope(slope):
    reference, tran, _ = tables("nominal")
    with pytest.raises(MeasureError):
        cycle.figures(reference, tran, slope, SUPPLY, TEMP)


def test_threshold_margin_is_3_c_plus_the_hysteresis():
    assert cycle.threshold_margin(0.80e-3) == pytest.approx(4.4e-3, abs=1e-15)
    assert cycle.threshold_margin(0.95e-3) == pytest.approx(4.85e-3, abs=1e-15)


def test_missing_run_folder_gives_no_figure():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "-m", "tools.measure.cycle"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_dead_core_fails_in_figures_too():
    reference, tran, slope = tables("dead_core")
    with pytest.raises(MeasureError, match="the core is not running"):
        cycle.figures(reference, tran, slope, SUPPLY, TEMP)


# The command bench, tools/cycle_bench.py, with a stand-in for ngspice that copies a case's tables

FAKE_NGSPICE = r"""#!/usr/bin/env bash
# ngspice -b DECK, run in the run folder: copies the tables of $FAKE_CASE, or fails as $FAKE_FAIL says
deck=${@: -1}
stem=${deck%.sp}
echo "$deck" >> calls.txt
echo "vptat = 0.28"
case "${FAKE_FAIL:-}" in
    "$stem:exit") echo "doAnalyses: not converged"; exit 1 ;;
    "$stem:error") echo "Error: unknown subckt: xdut vdda 0 therm_channel"; exit 0 ;;
    "$stem:timestep") echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"; exit 0 ;;
    "$stem:silent") exit 0 ;;
esac
if [[ $stem == cycle_dc ]]; then
    cp "$FAKE_CASE/cycle_dc.txt" .
else
    cp "$FAKE_CASE/cycle_tran.txt" "$FAKE_CASE/cycle_ref.txt" .
fi
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A project with the real decks and channel, a stand-in co-simulation model, and a run folder."""
    from tools import cycle_bench

    root = tmp_path / "project"
    for name in ("benches/cycle_dc.spice", "benches/cycle_tran.spice", "benches/adc_load.spice",
                 "circuits/therm_channel.spice"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text((ROOT / name).read_text())
    ctrl = root / "build" / "ctrl"
    ctrl.mkdir(parents=True)
    (ctrl / "therm_ctrl_cosim.vvp").write_text("#! vvp\n")
    (ctrl / "therm_ctrl_cosim.spice").write_text(
        "* therm_ctrl: stand-in\n.subckt therm_ctrl VDDD VSSD\n"
        '.model therm_ctrl_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/therm_ctrl_cosim.vvp"] delay=1p\n'
        ".ends therm_ctrl\n")
    monkeypatch.setattr(cycle_bench, "ROOT", root)
    monkeypatch.setattr(cycle_bench, "DC_DECK", root / "benches" / "cycle_dc.spice")
    monkeypatch.setattr(cycle_bench, "TRAN_DECK", root / "benches" / "cycle_tran.spice")

    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n.temp 27\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("FAKE_FAIL", raising=False)

    def run(case, fail=None):
        monkeypatch.setenv("FAKE_CASE", str(CASES / case))
        if fail:
            monkeypatch.setenv("FAKE_FAIL", fail)
        return cycle_bench.main()

    run.folder = folder
    run.ctrl = ctrl
    return run


def calls(folder):
    path = folder / "calls.txt"
    return path.read_text().split() if path.is_file() else []


def test_bench_runs_the_sweep_then_the_transient_with_its_margin(bench, capsys):
    assert bench("steep_slope") == 0
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert list(printed) == FIGURES, err
    for name, value in zip(FIGURES, [6.5, 0.6 / 0.95, 0, 12.5, 0.085, 0.95]):
        assert float(printed[name]) == pytest.approx(value, abs=1e-5), name
    assert calls(bench.folder) == ["cycle_dc.sp", "cycle_tran.sp"]

    # both decks start with the corner's header and the cells, and only the transient has the controller
    dc = (bench.folder / "cycle_dc.sp").read_text().split("\n")
    tran = (bench.folder / "cycle_tran.sp").read_text().split("\n")
    for deck in (dc, tran):
        assert deck[1:3] == [f'.include "{bench.folder / "header.spice"}"', f'.include "{bench.folder / "cells.spice"}"']
        assert ".subckt therm_channel VDDA VSSA PD VTH FLAG VPTAT VOUT OT_RAW" in deck
        assert ".subckt adc_load VSSA IN SAMPLE RESET CAP" in deck
        assert deck[-2:] == [".end", ""] and deck.count(".end") == 1
    assert "dc temp -40 150 5" in dc and not any("therm_ctrl" in line for line in dc)
    assert ".param margin=4.850000000e-03" in tran
    assert any(line.startswith("BVTH VTH_SRC 0 V = V(REF) + {margin} * V(SIGN)") for line in tran)

    # the co-simulation model is linked into the run folder under a name in lower case
    model = [line for line in tran if "d_cosim" in line]
    assert model == ['.model therm_ctrl_core d_cosim simulation="ivlng" sim_args=["./cosim0.vvp"] delay=1p']
    assert (bench.folder / "cosim0.vvp").resolve() == bench.ctrl / "therm_ctrl_cosim.vvp"
    assert "$ROOT" not in "\n".join(tran)


@pytest.mark.parametrize("fail, ran", [
    ("cycle_dc:exit", ["cycle_dc.sp"]),
    ("cycle_dc:error", ["cycle_dc.sp"]),
    ("cycle_dc:silent", ["cycle_dc.sp"]),
    ("cycle_tran:exit", ["cycle_dc.sp", "cycle_tran.sp"]),
    ("cycle_tran:error", ["cycle_dc.sp", "cycle_tran.sp"]),
    ("cycle_tran:timestep", ["cycle_dc.sp", "cycle_tran.sp"]),
    ("cycle_tran:silent", ["cycle_dc.sp", "cycle_tran.sp"]),
])
def test_bench_fails_when_a_simulation_fails(bench, capsys, fail, ran):
    assert bench("steep_slope", fail) == 1
    out, err = capsys.readouterr()
    assert out == ""
    what = "DC sweep" if fail.startswith("cycle_dc") else "transient"
    assert err.startswith(f"cycle: the {what} ")
    assert calls(bench.folder) == ran


@pytest.mark.parametrize("case", ["no_sweep", "garbled_sweep", "sweep_to_100", "sweep_from_m20", "dead_sweep"])
def test_bench_runs_no_transient_after_a_bad_sweep(bench, capsys, case):
    assert bench(case) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("cycle: ")
    assert calls(bench.folder) == ["cycle_dc.sp"]


@pytest.mark.parametrize("case", ["no_reference", "no_transient", "garbled", "stale_thresholds"])
def test_bench_fails_on_a_bad_transient_table(bench, capsys, case):
    assert bench(case) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("cycle: ")


def test_bench_says_the_channel_is_not_running(bench, capsys):
    # what the fault startup_no_kick_cycle looks for
    assert bench("dead_buffer_in_transient") == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.strip().splitlines()[-1].endswith("the channel is not running")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"])
def test_bench_needs_its_environment(bench, capsys, monkeypatch, name):
    monkeypatch.delenv(name)
    assert bench("nominal") == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("cycle: ")
    assert calls(bench.folder) == []


def test_log_errors():
    from tools.cycle_bench import log_errors

    clean = ("Note: No compatibility mode selected!\nWarning: redefinition of .subckt sg13g2_buf_1, ignored\n"
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 39\nerror_count = 0\n")
    assert log_errors(clean) == []
    for line in ["Error: no such vector vptat", "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                 "tran simulation(s) aborted", "Warning from checkvalid: parameter out of range",
                 "Warning : IC on non-existent node x", "Unable to open input file cells.spice"]:
        assert log_errors(clean + line + "\n") == [line], line
