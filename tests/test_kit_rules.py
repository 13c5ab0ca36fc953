import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"
GENERATOR = ROOT / "tests" / "cases" / "kit_rules" / "make_cases.py"

# case: exit code, LU.b violations and worst um, wide-space violations and worst um
EXPECTED = {
    "lu_clean": (0, 0, 4.0, 0, None),
    "lu_far": (1, 1, 26.0, 0, None),
    "lu_near": (0, 0, 16.0, 0, None),
    "lu_strip": (1, 1, 29.0, 0, None),
    "lu_worst_first": (1, 2, 31.0, 0, None),
    "lu_worst_last": (1, 2, 31.0, 0, None),
    "lu_nwell": (0, 0, 4.0, 0, None),
    "lu_tie_in_nwell": (1, 1, None, 0, None),
    "lu_none": (0, 0, None, 0, None),
    "space_clean": (0, 0, 4.0, 0, None),
    "m1_space_020": (1, 0, None, 1, 0.2),
    "m1_space_025": (0, 0, None, 0, None),
    "m1_short_run": (0, 0, None, 0, None),
    "m1_narrow": (0, 0, None, 0, None),
    "m1_one_wide": (1, 0, None, 1, 0.2),
    "m1_worst_first": (1, 0, None, 2, 0.19),
    "m1_worst_last": (1, 0, None, 2, 0.19),
    "mn_space_022": (1, 0, None, 2, 0.22),
    "m3_space_050": (1, 0, None, 1, 0.5),
    "m3_space_070": (0, 0, None, 0, None),
    "tm2_space_4": (1, 0, None, 1, 4.0),
    "tm2_space_6": (0, 0, None, 0, None),
    "hierarchy": (1, 1, 33.0, 1, 0.2),
}

LOCATIONS = {
    "lu_far": "LU.b: N+ over 20 um from a substrate tie at (26.000, 0.000) to (27.000, 1.000) um",
    "lu_strip": "LU.b: N+ over 20 um from a substrate tie at (21.000, 0.000) to (30.000, 1.000) um",
    "lu_tie_in_nwell": "LU.b: N+ with no substrate tie at (8.000, 0.000) to (9.000, 1.000) um",
    "lu_none": "LU.b: no N+ outside NWell, passes trivially",
    "m1_space_020": "M1.e: Metal1 space 0.200 um under 0.22 um at (0.000, 0.500) to (2.000, 0.700) um",
    "m1_worst_last": "M1.e: Metal1 space 0.190 um under 0.22 um at (0.000, 5.500) to (2.000, 5.690) um",
    "mn_space_022": "Mn.e: Metal5 space 0.220 um under 0.24 um at (0.000, 5.500) to (2.000, 5.720) um",
    "m3_space_050": "Mn.f: Metal3 space 0.500 um under 0.6 um at (0.000, 12.000) to (12.000, 12.500) um",
    "tm2_space_4": "TM2.bR: TopMetal2 space 4.000 um under 5 um at (0.000, 6.000) to (60.000, 10.000) um",
    "hierarchy": "LU.b: N+ over 20 um from a substrate tie at (33.000, 0.000) to (34.000, 1.000) um",
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, and the checker needs a Python with klayout.db")
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode:
        pytest.fail(f"{python} can't import klayout.db: {probe.stderr.strip()}")

    folder = tmp_path_factory.mktemp("kit_rules")
    subprocess.run([python, str(GENERATOR), str(folder)], check=True)
    return python, folder


def run(cases, gds, cell="top", *options):
    python, folder = cases
    result = subprocess.run([python, str(SCRIPT), str(folder / gds), cell, *options],
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.MULTILINE))
    return result, figures


def worst(text):
    return None if text == "none" else float(text)


@pytest.mark.parametrize("case", EXPECTED)
def test_known_answer(cases, case):
    code, lu_count, lu_worst, space_count, space_worst = EXPECTED[case]
    result, figures = run(cases, f"{case}.gds")
    assert result.returncode == code, result.stdout + result.stderr
    assert int(figures["lu_b_violations"]) == lu_count
    assert worst(figures["lu_b_worst_um"]) == pytest.approx(lu_worst, abs=0.005)
    assert int(figures["wide_space_violations"]) == space_count
    assert worst(figures["wide_space_worst_um"]) == pytest.approx(space_worst, abs=0.0005)
    if case in LOCATIONS:
        assert LOCATIONS[case] in result.stdout.splitlines()


@pytest.mark.parametrize("gds, cell, options", [
    ("missing.gds", "top", []),
    ("garbled.gds", "top", []),
    ("lu_far.gds", "nocell", []),
    ("lu_far.gds", "top", ["--layers", "garbled.lyp"]),
    ("lu_far.gds", "top", ["--layers", "missing.lyp"]),
])
def test_bad_input_fails(cases, gds, cell, options):
    options = [str(cases[1] / option) if option.endswith(".lyp") else option for option in options]
    result, figures = run(cases, gds, cell, *options)
    assert result.returncode == 2
    assert "error" in result.stderr
    assert not figures
