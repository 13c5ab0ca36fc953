import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.measure.cell_loops import cell_figures
from tools.measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(0, 9, 361)


def single_pole(dc_gain, pole_hz):
    return dc_gain / (1 + 1j * FREQUENCY / pole_hz)


def two_pole(dc_gain, first_hz, second_hz):
    return dc_gain / ((1 + 1j * FREQUENCY / first_hz) * (1 + 1j * FREQUENCY / second_hz))


def table(loop):
    return {"frequency": list(FREQUENCY), "loop_re": list(loop.real), "loop_im": list(loop.imag)}


def write(folder, cell, loop):
    lines = ["frequency loop_re loop_im"]
    lines += [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(FREQUENCY, loop)]
    (folder / f"loop_cell{cell}.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "tools.measure.cell_loops"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_single_pole_cells_give_90_degrees_and_their_time_constant():
    # A single pole at 1 kHz with a gain of 1000 crosses near 1 MHz.
    tables = {cell: table(single_pole(1000, 1e3)) for cell in (1, 2, 3, 4)}
    figures, worst_pm, tau_s = cell_figures(tables)
    ugf = 1e3 * math.sqrt(1000**2 - 1)
    assert worst_pm == pytest.approx(90.06, abs=0.1)
    assert tau_s == pytest.approx(1 / (2 * math.pi * ugf), rel=0.01)


@pytest.mark.parametrize("slow_cell", [1, 4])
def test_worst_margin_and_slowest_cell_are_picked_in_either_order(slow_cell):
    tables = {cell: table(single_pole(1000, 1e3)) for cell in (1, 2, 3, 4)}
    # A second pole at the crossing gives about 45 degrees and a lower crossing.
    tables[slow_cell] = table(two_pole(1000, 1e3, 1e6))
    figures, worst_pm, tau_s = cell_figures(tables)
    assert figures[slow_cell][0] == pytest.approx(worst_pm)
    assert 45 < worst_pm < 60
    assert tau_s == pytest.approx(1 / (2 * math.pi * figures[slow_cell][1]))
    assert tau_s > 1 / (2 * math.pi * 1e6)


def test_missing_cell_fails():
    tables = {cell: table(single_pole(1000, 1e3)) for cell in (1, 2, 4)}
    with pytest.raises(MeasureError, match="cell 3"):
        cell_figures(tables)


def test_positive_feedback_cell_fails():
    tables = {cell: table(single_pole(1000, 1e3)) for cell in (1, 2, 3, 4)}
    tables[2] = table(-single_pole(45, 1e4))
    with pytest.raises(MeasureError, match="not negative feedback"):
        cell_figures(tables)


def test_post_prints_figures(tmp_path):
    for cell in (1, 2, 3, 4):
        write(tmp_path, cell, single_pole(1000, 1e3 * cell))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(90.06, abs=0.1)
    assert float(figures["tau_us"]) == pytest.approx(1e6 / (2 * math.pi * 1e6), rel=0.01)


def test_post_fails_on_missing_table(tmp_path):
    for cell in (1, 2, 3):
        write(tmp_path, cell, single_pole(1000, 1e3))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "loop_cell4" in result.stderr


def test_post_fails_on_garbled_table(tmp_path):
    for cell in (1, 2, 3, 4):
        write(tmp_path, cell, single_pole(1000, 1e3))
    path = tmp_path / "loop_cell2.txt"
    path.write_text(path.read_text().replace("e+00 ", "e+00x ", 1))
    result = run_post(tmp_path)
    assert result.returncode != 0
