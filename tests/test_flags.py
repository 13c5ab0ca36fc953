import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.measure import flags  # noqa: E402
from tools.measure.wrdata import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flags"
HYSTERESIS = [1, 1, 0, 1, 0, 0, 1]


def run(monkeypatch, capsys, table, expect="1,1,0,1,0,0,1", vdd="1.2", extra=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = flags.main(["--expect", expect, "--table", table, *extra])
    return status, capsys.readouterr().out


@pytest.mark.parametrize(
    "table, wrong",
    [("all_right.txt", 0), ("one_wrong.txt", 1), ("swapped.txt", 2), ("mid_level.txt", 1)],
)
def test_known_sequences(monkeypatch, capsys, table, wrong):
    status, out = run(monkeypatch, capsys, table)
    assert status == 0
    assert out == f"wrong_flags = {wrong}\n"


def test_name_sets_the_figure(monkeypatch, capsys):
    status, out = run(monkeypatch, capsys, "one_wrong.txt", extra=["--name", "flag_error"])
    assert status == 0
    assert out == "flag_error = 1\n"


def test_thresholds_at_three_and_seven_tenths():
    assert flags.decide(0.85, 1.2) == 1
    assert flags.decide(0.83, 1.2) is None
    assert flags.decide(0.37, 1.2) is None
    assert flags.decide(0.35, 1.2) == 0
    assert flags.decide(0.6, 1.2) is None


def test_each_wrong_level_counts_once_in_either_order():
    assert flags.count_wrong([1.2, 0.0], [1, 0], [1.2, 1.2]) == 0
    assert flags.count_wrong([0.0, 1.2], [1, 0], [1.2, 1.2]) == 2
    assert flags.count_wrong([1.2, 0.0], [0, 1], [1.2, 1.2]) == 2
    assert flags.count_wrong([1.2, 1.2, 1.2], [1, 0, 0], [1.2] * 3) == 2


def test_supply_column_overrides_environment(monkeypatch, capsys):
    # 0.9 V is high against 1.2 V but undecided against the column's 1.32 V.
    _, out = run(monkeypatch, capsys, "supply_column.txt", vdd="1.2")
    assert out == "wrong_flags = 0\n"
    _, out = run(monkeypatch, capsys, "supply_column.txt", vdd=None, extra=["--supply-column", "supply"])
    assert out == "wrong_flags = 1\n"


def test_supply_from_environment_is_used(monkeypatch, capsys):
    _, out = run(monkeypatch, capsys, "supply_column.txt", vdd="1.32")
    assert out == "wrong_flags = 1\n"


@pytest.mark.parametrize(
    "table, expect, vdd",
    [
        ("missing.txt", "1,1,0,1,0,0,1", "1.2"),
        ("garbled.txt", "1,1,0,1,0,0,1", "1.2"),
        ("header_only.txt", "1,1,0,1,0,0,1", "1.2"),
        ("short.txt", "1,1,0,1,0,0,1", "1.2"),
        ("all_right.txt", "1,1,0,1,0", "1.2"),
        ("all_right.txt", "1,1,0,1,0,0,2", "1.2"),
        ("all_right.txt", "1,1,0,1,0,0,1", None),
        ("all_right.txt", "1,1,0,1,0,0,1", "high"),
        ("supply_column.txt", "1,1,0,1,0,0,1", "-1.2"),
    ],
)
def test_bad_input_fails_without_a_figure(monkeypatch, capsys, table, expect, vdd):
    status, out = run(monkeypatch, capsys, table, expect=expect, vdd=vdd)
    assert status != 0
    assert out == ""


def test_missing_supply_column_fails():
    with pytest.raises(MeasureError):
        flags.measure(CASES / "all_right.txt", HYSTERESIS, supply_column="supply")


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert flags.main(["--expect", "1,1,0,1,0,0,1"]) != 0
    assert capsys.readouterr().out == ""
