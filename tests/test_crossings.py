import subprocess
import sys
from pathlib import Path

import pytest

from tools import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "therm.toml"
RUNS = CASES / "runs"

# The logs under runs/ are signoff sim output from runs made here at fs_hot_low and
# sf_cold_low, with the run folders renamed. core_loop at sf_cold_low has a garbled
# figure (9o.527), and cycle at sf_cold_low was never run.


def run_of(bench, corner):
    return crossings.read_run(RUNS, bench, corner)


def collect(*arguments):
    return subprocess.run([sys.executable, "tools/crossings.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# known answers
def test_figures_and_missed_rows():
    run = run_of("tempsweep", "fs_hot_low")
    assert run["failure"] is None
    assert len(run["figures"]) == 19
    assert run["figures"]["nonlinearity_c"] == 12.477
    assert run["figures"]["min_vds_ut"] == 1.8044
    assert run["figures"]["ms_vds_bow_mv"] == 86.403
    assert run["rows"] == [
        {"row": "nonlinearity", "verdict": "missed", "detail": "12.4773 C, at most 1.5"},
        {"row": "nonlinearity_stretch", "verdict": "missed", "detail": "12.4773 C, at most 0.75"},
    ]


def test_met_row():
    run = run_of("core_loop", "fs_hot_low")
    assert run["failure"] is None
    assert run["figures"] == {"pm_deg": 90.527, "ugf_mhz": 6.2755, "dc_gain_db": 14.144}
    assert run["rows"] == [{"row": "core_stability", "verdict": "met", "detail": "90.527 deg, at least 45"}]


def test_row_without_a_value_is_not_a_met_row():
    run = run_of("cycle", "fs_hot_low")
    assert run["failure"] is None
    assert run["figures"]["sleep_ua"] == 0.091953
    wakeup = run["rows"][0]
    assert wakeup["row"] == "wakeup"
    assert wakeup["verdict"] == "not measured"
    assert wakeup["detail"] == "no line 'wake_us = number' was printed"
    assert [row["verdict"] for row in run["rows"][1:]] == ["met"] * 5


def test_failed_post_is_a_failure():
    run = run_of("tempsweep", "sf_cold_low")
    assert run["failure"] == ("the post of bench tempsweep exited with 1: "
                              "tempsweep: no specific current for process 'sf'")
    assert run["figures"] == {}


# missing and garbled runs
def test_garbled_figure_is_a_failure():
    assert run_of("core_loop", "sf_cold_low")["failure"].startswith("pm_deg=9o.527")


def test_run_never_made_is_a_failure():
    assert "not made" in run_of("cycle", "sf_cold_low")["failure"]


@pytest.mark.parametrize("text, status, failure", [
    ("", 1, "no figure printed, last line: empty log"),
    ("Traceback (most recent call last):\nKeyError: 'x'\n", 1, "unparsed line: Traceback (most recent call last):"),
    ("line typ temp=27.0 vdd=1.2: line_c=1.5\n", None, "no exit status, last line: line typ temp=27.0 vdd=1.2: line_c=1.5"),
    ("line typ temp=27.0 vdd=1.2: line_c=1.5\n", 1, "exit status 1 with every row met, last line: line typ"),
    ("line typ temp=27.0 vdd=1.2: line_c=inf\n", 0, "line_c=inf"),
    ("line typ temp=27.0 vdd=1.2: line_c=1.5\nline typ temp=150.0 vdd=1.2: line_c=1.6\n", 0, "2 points printed"),
    ("line slow temp=27.0 vdd=1.2: line_c=1.5\n", 0, "unparsed line: line slow"),
    ("line typ temp=27.0 vdd=1.2: line_c=1.5\nrow line missed\n", 1, "unparsed line: row line missed"),
])
def test_bad_run_is_a_failure(text, status, failure):
    run = crossings.parse_run("line", "typ", text, status)
    assert run["failure"].startswith(failure)


def test_clean_run_passes_the_parser():
    text = ("line typ temp=27.0 vdd=1.2: line_c=0.25, slope_mv_per_k=0.93\n"
            "row line, met on the schematic: 0.25 C (at most 0.5) at typ temp=27.0 vdd=1.2\n")
    run = crossings.parse_run("line", "typ", text, 0)
    assert run == {"figures": {"line_c": 0.25, "slope_mv_per_k": 0.93},
                   "rows": [{"row": "line", "verdict": "met", "detail": "0.25 C, at most 0.5"}], "failure": None}


def test_mismatch_summary_is_not_a_figure():
    text = ("tempsweep typ temp=27.0 vdd=1.2: nonlinearity_c=0.6, rise_mv=129.5\n"
            "tempsweep typ temp=27.0 vdd=1.2 mismatch: nonlinearity_c=0.5..0.7(sigma 0.05), rise_mv=129..130(sigma 0.25)\n"
            "row rise_spread, met on the schematic: 0.25 mV (at most 0.67) at typ, sigma of 30 samples\n")
    run = crossings.parse_run("tempsweep", "typ", text, 0)
    assert run["failure"] is None
    assert run["figures"] == {"nonlinearity_c": 0.6, "rise_mv": 129.5}
    assert [row["row"] for row in run["rows"]] == ["rise_spread"]


def test_mismatch_summary_of_another_corner_is_a_failure():
    text = ("tempsweep typ temp=27.0 vdd=1.2: nonlinearity_c=0.6\n"
            "tempsweep slow temp=27.0 vdd=1.2 mismatch: nonlinearity_c=0.5..0.7(sigma 0.05)\n")
    run = crossings.parse_run("tempsweep", "typ", text, 0)
    assert run["failure"].startswith("unparsed line: tempsweep slow")


# configuration
def test_crossings_in_file_order():
    assert [corner["name"] for corner in crossings.crossings(CONFIG)] == ["sf_cold_low", "fs_hot_low"]
    assert collect("at", str(CONFIG), "fs_hot_low").stdout == "--at temp=150 --at vdd=1.08\n"
    assert collect("at", str(CONFIG), "sf_cold_low").stdout == "--at temp=-40 --at vdd=1.08\n"


@pytest.mark.parametrize("text", ["[[corner]]\nname = \"a\"\nprocess = \"sf\"\nvdd = 1.08\n",
                                  "include = \"x.toml\"\n", "[[corner]\nname = ",
                                  None])
def test_bad_configuration_fails(tmp_path, text):
    config = tmp_path / "crossings.toml"
    if text is not None:
        config.write_text(text)
    result = collect("names", str(config))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("crossings: ")


def test_unknown_crossing_fails():
    result = collect("at", str(CONFIG), "nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr


# report
def test_report_holds_every_run():
    result = collect("collect", str(CONFIG), str(RUNS), "tempsweep", "core_loop", "cycle")
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "the run of 2000-01-01 00:00 UTC on commit 0000000" in text
    for bench in ("tempsweep", "core_loop", "cycle"):
        assert f"\n{bench}\n{'-' * len(bench)}\n" in text
    assert text.count("     - failure: ") == 3
    assert "nonlinearity missed (12.4773 C, at most 1.5)" in text
    summary = text.split("Summary")[1].split("tempsweep\n---")[0]
    assert "   * - tempsweep\n     - 2\n     - sf_cold_low\n     - fs_hot_low\n" in summary
    assert "   * - core_loop\n     - 2\n     - sf_cold_low\n     - none\n" in summary
    assert "   * - cycle\n     - 2\n     - sf_cold_low\n     - fs_hot_low\n" in summary
    assert "pm_deg = 90.527, ugf_mhz = 6.2755, dc_gain_db = 14.144" in text
    assert "   * - fs_hot_low\n     - fs\n     - 1.08\n     - 150\n     - bcs\n" in text


def test_report_without_a_stamp_fails(tmp_path):
    result = collect("collect", str(CONFIG), str(tmp_path), "tempsweep")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "stamp.txt" in result.stderr
