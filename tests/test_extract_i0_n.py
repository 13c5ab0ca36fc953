import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import extract_i0_n  # noqa: E402
from tools.measure.wrdata import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "extract_i0_n"


def exponential(i0, n, temp_c, w_over_l, vg):
    return i0 * w_over_l * np.exp(vg / (n * extract_i0_n.thermal_voltage(temp_c)))


def ekv(i0, n, temp_c, w_over_l, vg, ispec_per_square=0.8e-6):
    """Weak-inversion asymptote I0 (W/L) exp(VG/(n Ut)), rounding into strong inversion."""
    ut = extract_i0_n.thermal_voltage(temp_c)
    ispec = ispec_per_square * w_over_l
    vt0 = n * ut * math.log(ispec / (i0 * w_over_l))
    return ispec * np.log1p(np.exp((vg - vt0) / (2 * n * ut))) ** 2


@pytest.mark.parametrize("i0, n, temp_c", [(4.7e-10, 1.23, 27), (3.4e-8, 1.26, 150), (1.6e-12, 1.22, -40)])
def test_exponential_comes_back_within_one_percent(i0, n, temp_c):
    vg = np.arange(-0.3, 0.6, 0.005)
    found_i0, found_n, _, _ = extract_i0_n.extract(vg, exponential(i0, n, temp_c, 10.0, vg), temp_c, 10.0)
    assert found_i0 == pytest.approx(i0, rel=0.01)
    assert found_n == pytest.approx(n, rel=0.01)


def test_width_over_length_divides_i0():
    vg = np.arange(-0.3, 0.6, 0.005)
    current = exponential(1e-9, 1.3, 27, 10.0, vg)
    narrow, _, _, _ = extract_i0_n.extract(vg, current, 27, 5.0)
    wide, _, _, _ = extract_i0_n.extract(vg, current, 27, 20.0)
    assert narrow == pytest.approx(2e-9, rel=0.01)
    assert wide == pytest.approx(0.5e-9, rel=0.01)


def test_window_stops_before_strong_inversion():
    vg = np.arange(-0.3, 0.9, 0.005)
    current = ekv(5e-10, 1.25, 27, 10.0, vg)
    i0, n, first, last = extract_i0_n.extract(vg, current, 27, 10.0)
    assert n == pytest.approx(1.25, rel=0.01)
    assert i0 == pytest.approx(5e-10, rel=0.05)
    assert vg[last] < 0.2
    assert first < last


def test_specific_current_at_inversion_one():
    # Charge-based EKV form, in which gm n Ut / ID = 2 / (sqrt(4 IC + 1) + 1) is 0.618 at IC = 1
    n, ut, ispec = 1.25, extract_i0_n.thermal_voltage(27), 10 * 0.8e-6
    inversion = np.logspace(-4, 2, 600)
    root = np.sqrt(4 * inversion + 1)
    vg = 0.35 + n * ut * (root + np.log(root - 1) - 1 - math.log(2))
    found = extract_i0_n.specific_current(vg, ispec * inversion, 27, n, 10.0)
    assert found == pytest.approx(0.8e-6, rel=0.01)


def test_falling_gate_voltage_fails():
    vg = np.arange(0.6, -0.3, -0.005)
    with pytest.raises(MeasureError):
        extract_i0_n.extract(vg, exponential(1e-9, 1.3, 27, 10.0, vg), 27, 10.0)


def test_flat_current_fails():
    vg = np.arange(-0.3, 0.6, 0.005)
    with pytest.raises(MeasureError):
        extract_i0_n.extract(vg, np.full_like(vg, 1e-9), 27, 10.0)


def test_negative_current_fails():
    vg = np.arange(-0.3, 0.6, 0.005)
    current = exponential(1e-9, 1.3, 27, 10.0, vg)
    current[10] = -1e-12
    with pytest.raises(MeasureError):
        extract_i0_n.extract(vg, current, 27, 10.0)


def test_table_on_the_command_line(tmp_path, capsys):
    vg = np.arange(-0.3, 0.6, 0.005)
    table = tmp_path / "sweep.txt"
    rows = [f"{v:.6e} {i:.6e}" for v, i in zip(vg, exponential(2e-9, 1.3, 27, 4.0, vg))]
    table.write_text("v-sweep id\n" + "\n".join(rows) + "\n")
    assert extract_i0_n.main(["extract", str(table), "--temp", "27", "--w-over-l", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["i0"]) == pytest.approx(2e-9, rel=0.01)
    assert float(printed["n"]) == pytest.approx(1.3, rel=0.01)


@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "missing.txt"])
def test_bad_table_fails(name, capsys):
    assert extract_i0_n.main(["extract", str(CASES / name), "--temp", "27", "--w-over-l", "10"]) == 1
    assert "i0 =" not in capsys.readouterr().out
