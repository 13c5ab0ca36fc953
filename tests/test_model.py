import math

import numpy as np
import pytest

from model import runs
from model import therm_model as tm
from tools.measure import ptat
from tools.measure.wrdata import MeasureError

TEMPS = np.arange(-40, 150 + 1e-9, 5.0)
UNIT = 0.2e-6
NO_LEAK = [np.zeros_like(TEMPS)] * 4
# ln(16 x 15 x 13 x 9) for the ideal ratios 15/8, 7/4, 3/2 and 1
IDEAL_LOG_SUM = math.log(16 * 15 * 13 * 9)


def ideal_shape():
    return tm.shape(TEMPS, tm.current_ratios(np.full_like(TEMPS, UNIT), NO_LEAK, NO_LEAK))


def test_ratios_without_leakage_are_the_copy_counts():
    ratios = tm.current_ratios(np.full_like(TEMPS, UNIT), NO_LEAK, NO_LEAK)
    assert [float(m[0]) for m in ratios] == pytest.approx([15 / 8, 7 / 4, 3 / 2, 1.0], rel=1e-12)


def test_leakage_of_a_v_node_lowers_its_cell_and_those_below():
    leak_v = [np.zeros_like(TEMPS) for _ in range(4)]
    leak_v[2] = np.full_like(TEMPS, 0.1 * UNIT)
    ratios = tm.current_ratios(np.full_like(TEMPS, UNIT), leak_v, NO_LEAK)
    # cell 3 carries 2 + 1 - 0.1 units against 2, cells 1 and 2 lose the same 0.1 unit
    assert float(ratios[2][0]) == pytest.approx(2.9 / 2, rel=1e-12)
    assert float(ratios[1][0]) == pytest.approx(6.9 / 4, rel=1e-12)
    assert float(ratios[0][0]) == pytest.approx(14.9 / 8, rel=1e-12)
    assert float(ratios[3][0]) == pytest.approx(1.0, rel=1e-12)


def test_leakage_of_a_y_node_lowers_the_saturated_current():
    leak_y = [np.zeros_like(TEMPS) for _ in range(4)]
    leak_y[3] = np.full_like(TEMPS, 0.5 * UNIT)
    ratios = tm.current_ratios(np.full_like(TEMPS, UNIT), NO_LEAK, leak_y)
    assert float(ratios[3][0]) == pytest.approx(1.0, rel=1e-12)
    assert float(ratios[2][0]) == pytest.approx(2.5 / 2, rel=1e-12)


def test_leakage_above_the_saturated_current_fails():
    leak_y = [np.full_like(TEMPS, 9 * UNIT)] * 4
    with pytest.raises(MeasureError):
        tm.current_ratios(np.full_like(TEMPS, UNIT), NO_LEAK, leak_y)


def test_ideal_shape_is_ut_times_the_log_sum():
    shape = ideal_shape()
    assert shape == pytest.approx(tm.thermal_voltage(TEMPS) * IDEAL_LOG_SUM, rel=1e-12)


def test_gain_and_offset_come_from_the_two_points():
    shape = ideal_shape()
    points = [0.25, 0.41]
    model = tm.Vptat(TEMPS, shape, points)
    assert float(model(-12.0)) == pytest.approx(0.25, abs=1e-12)
    assert float(model(122.0)) == pytest.approx(0.41, abs=1e-12)
    # a straight shape gives a straight model, 0.16 V over 134 K
    assert model.slope() == pytest.approx(0.16 / 134, rel=1e-9)


def test_a_falling_output_fails():
    with pytest.raises(MeasureError):
        tm.Vptat(TEMPS, ideal_shape(), [0.41, 0.25])


def test_agreement_is_the_worst_difference_in_c():
    model = tm.Vptat(TEMPS, ideal_shape(), [0.2698, 0.3944])
    curve = model(TEMPS).copy()
    slope = ptat.fit_line(TEMPS, curve)[0]
    bumped = curve.copy()
    bumped[10] += 0.4 * slope
    bumped[30] -= 0.2 * slope
    assert tm.agreement_c(model, TEMPS, curve) == pytest.approx(0.0, abs=1e-9)
    # the slope of the bumped curve moves a little, so the check is to 1 %
    assert tm.agreement_c(model, TEMPS, bumped) == pytest.approx(0.4, rel=0.01)
    flipped = curve.copy()
    flipped[10] -= 0.2 * slope
    flipped[30] += 0.4 * slope
    assert tm.agreement_c(model, TEMPS, flipped) == pytest.approx(0.4, rel=0.01)


def test_agreement_refuses_a_dead_curve():
    model = tm.Vptat(TEMPS, ideal_shape(), [0.2698, 0.3944])
    with pytest.raises(MeasureError):
        tm.agreement_c(model, TEMPS, np.zeros_like(TEMPS))


class Line:
    def __init__(self, slope):
        self.slope = slope

    def __call__(self, temp):
        return self.slope * (np.asarray(temp, dtype=float) + ptat.KELVIN)


def test_trim_errors_are_signed_gain_errors():
    quiet = np.zeros(len(tm.ERROR_TEMPS) + 1)
    slope = 1e-3
    high = tm.trim_errors(Line(1.01 * slope), slope, 0.0, quiet)
    low = tm.trim_errors(Line(0.99 * slope), slope, 0.0, quiet)
    # 1 % of gain is 1.25 C at 150 C and -0.65 C at -40 C
    assert high["trim_error_150_c"] == pytest.approx(1.25, rel=1e-9)
    assert high["trim_error_m40_c"] == pytest.approx(-0.65, rel=1e-9)
    assert low["trim_error_150_c"] == pytest.approx(-1.25, rel=1e-9)
    assert low["trim_error_m40_c"] == pytest.approx(0.65, rel=1e-9)
    assert high["trim_error_0_c"] == pytest.approx(-0.25, rel=1e-9)


def test_trim_code_spread_over_samples_of_both_signs():
    # gains spread with a known sigma of 0.4 %, half of them below nominal
    slope = 1e-3
    gains = np.array([-1.5, -1.0, -0.5, 0.5, 1.0, 1.5]) * 0.004 / np.std([-1.5, -1.0, -0.5, 0.5, 1.0, 1.5])
    quiet = np.zeros(len(tm.ERROR_TEMPS) + 1)
    errors = [tm.trim_errors(Line(slope * (1 + gain)), slope, 0.0, quiet)["trim_error_150_c"] for gain in gains]
    assert min(errors) < 0 < max(errors)
    assert np.mean(errors) == pytest.approx(0.0, abs=1e-9)
    assert np.std(errors) == pytest.approx(0.004 * 125, rel=1e-9)


def test_noise_enters_as_the_difference_of_two_readings():
    slope = 1e-3
    draws = np.array([0.5, 1.5, -1.0, 0.0, 2.0, -0.5])
    errors = tm.trim_errors(Line(slope), slope, 0.1, draws)
    assert errors["trim_error_m40_c"] == pytest.approx(0.1 * (1.5 - 0.5), abs=1e-12)
    assert errors["trim_error_0_c"] == pytest.approx(0.1 * (-1.0 - 0.5), abs=1e-12)
    assert errors["trim_error_150_c"] == pytest.approx(0.1 * (-0.5 - 0.5), abs=1e-12)


def test_noise_draws_repeat_for_a_seed():
    assert np.array_equal(tm.noise_draws(7), tm.noise_draws(7))
    assert not np.array_equal(tm.noise_draws(7), tm.noise_draws(8))


def test_trim_errors_refuse_bad_inputs():
    quiet = np.zeros(len(tm.ERROR_TEMPS) + 1)
    with pytest.raises(MeasureError):
        tm.trim_errors(Line(1e-3), 0.0, 0.0, quiet)
    with pytest.raises(MeasureError):
        tm.trim_errors(Line(1e-3), 1e-3, -0.1, quiet)
    with pytest.raises(MeasureError):
        tm.trim_errors(Line(1e-3), 1e-3, 0.0, quiet[:3])


def test_average_current_counts_awake_charge_and_sleep():
    # 20 uA for 25 us, then 100 nA for the rest of 1 ms
    average = tm.average_current(20e-6 * 25e-6, 25e-6, 100e-9)
    assert average == pytest.approx(0.5e-6 + 100e-9 * 0.975, rel=1e-12)


def test_average_current_refuses_a_window_longer_than_the_period():
    with pytest.raises(MeasureError):
        tm.average_current(1e-9, 2e-3, 1e-7)
    with pytest.raises(MeasureError):
        tm.average_current(-1e-9, 25e-6, 1e-7)


def test_switch_off_mismatch_marks_every_kit_device():
    text = (runs.ROOT / "tests" / "cases" / "model" / "cells.spice").read_text()
    marked, count = runs.switch_off_mismatch(text)
    assert count == 5
    lines = marked.splitlines()
    assert lines[1].endswith("mm_ok=0")
    assert "mm_ok=0 ; comment kept" in lines[2]
    assert "XBUF" in lines[5] and "mm_ok" not in lines[5]
    assert lines[6].count("mm_ok") == 1 and lines[6].endswith("mm_ok=0")


def test_core_widths_read_the_pair_devices():
    widths = runs.core_widths()
    assert widths["ms1"] == pytest.approx(8 * widths["mc1"])
    assert widths["ms4"] == pytest.approx(8 * widths["mc4"])


def test_core_widths_fail_on_a_missing_device(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("XMC1 V1 G1 L VSSA sg13_lv_nmos w=1u l=2u\n")
    with pytest.raises(MeasureError):
        runs.core_widths(path)


def test_node_leakage_halves_each_device_on_a_node():
    widths = {f"{kind}{k}": 1.0 for kind in ("mc", "ms", "msc") for k in range(1, 5)}
    leak_v, leak_y = runs.node_leakage(np.array([2.0]), widths)
    assert float(leak_v[0][0]) == pytest.approx(3.0)
    assert float(leak_v[3][0]) == pytest.approx(2.0)
    assert float(leak_y[2][0]) == pytest.approx(2.0)
