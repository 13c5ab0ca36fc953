import numpy as np
import pytest

from tools.measure import ptat
from tools.measure.wrdata import MeasureError

SLOPE = 0.93e-3
TEMPS = np.arange(-40, 150 + 1e-9, 5.0)

# For v = a (T - 55)^2 on 39 points 5 C apart around 55 C the fitted line is flat at
# a times the mean square, 25 x 19 x 20 / 3. The worst residual is at both ends,
# a (95^2 - 25 x 19 x 20 / 3) = 5858.33 a.
WORST_SQUARE = 95**2 - 25 * 19 * 20 / 3


def ideal(temps=TEMPS):
    return SLOPE * (np.asarray(temps) + ptat.KELVIN)


def test_fit_line_recovers_slope_and_intercept():
    slope, intercept = ptat.fit_line(TEMPS, ideal())
    assert slope == pytest.approx(SLOPE, rel=1e-12)
    assert intercept == pytest.approx(SLOPE * ptat.KELVIN, rel=1e-12)


def test_fit_line_refuses_a_falling_line():
    with pytest.raises(MeasureError):
        ptat.fit_line(TEMPS, 0.5 - SLOPE * TEMPS)


@pytest.mark.parametrize("temps, volts", [
    ([27, 27, 27], [0.27, 0.28, 0.29]),
    ([0, 50], [0.25, 0.3]),
    ([0, 50, 100], [0.25, 0.3]),
])
def test_fit_line_refuses_bad_sweeps(temps, volts):
    with pytest.raises(MeasureError):
        ptat.fit_line(temps, volts)


@pytest.mark.parametrize("sign", [1, -1])
def test_nonlinearity_of_a_known_bow(sign):
    bow_c = 1.2
    curvature = sign * bow_c * SLOPE / WORST_SQUARE
    volts = ideal() + curvature * (TEMPS - 55) ** 2
    assert ptat.nonlinearity_c(TEMPS, volts) == pytest.approx(bow_c, rel=1e-9)


def test_nonlinearity_of_a_straight_line_is_zero():
    assert ptat.nonlinearity_c(TEMPS, ideal()) == pytest.approx(0, abs=1e-9)


def bumped(first_mv, last_mv):
    """Ideal line with a bump on the second point and another on the second to last."""
    volts = ideal().copy()
    volts[1] += first_mv * 1e-3
    volts[-2] += last_mv * 1e-3
    return volts


def worst_residual_c(volts):
    design = np.vstack([TEMPS, np.ones_like(TEMPS)]).T
    (slope, intercept), *_ = np.linalg.lstsq(design, volts, rcond=None)
    return np.max(np.abs(volts - slope * TEMPS - intercept)) / slope


@pytest.mark.parametrize("first_mv, last_mv", [(2.0, -1.0), (1.0, -2.0), (-2.0, 1.0)])
def test_nonlinearity_picks_the_worst_bump_in_either_place(first_mv, last_mv):
    volts = bumped(first_mv, last_mv)
    result = ptat.nonlinearity_c(TEMPS, volts)
    assert result == pytest.approx(worst_residual_c(volts), rel=1e-9)
    # a 2 mV bump stays near 2 mV once the line is refitted
    assert 1.7 / 0.93 < result < 2.0 / 0.93


def test_nonlinearity_does_not_depend_on_the_sweep_direction():
    volts = bumped(2.0, -1.0)
    assert ptat.nonlinearity_c(TEMPS[::-1], volts[::-1]) == pytest.approx(ptat.nonlinearity_c(TEMPS, volts))


@pytest.mark.parametrize("temp_c", [-40, 27, 150])
@pytest.mark.parametrize("share", [1.0, 0.8, 1.2])
def test_check_alive_passes_near_the_nominal_line(temp_c, share):
    ptat.check_alive(share * SLOPE * (temp_c + ptat.KELVIN), temp_c)


@pytest.mark.parametrize("temp_c", [-40, 27, 150])
@pytest.mark.parametrize("share", [0.0, 2.0, 0.7, 1.3, -1.0, float("nan")])
def test_check_alive_fails_off_the_nominal_line(temp_c, share):
    with pytest.raises(MeasureError):
        ptat.check_alive(share * SLOPE * (temp_c + ptat.KELVIN), temp_c)


@pytest.mark.parametrize("temp_c", [float("nan"), float("inf"), -float("inf")])
def test_check_alive_fails_at_a_temperature_that_is_not_finite(temp_c):
    with pytest.raises(MeasureError):
        ptat.check_alive(0.28, temp_c)


TIME = np.arange(0, 11.0)
PULSE = np.array([0, 0, 0, 1, 2, 3, 3, 3, 2, 1, 0], dtype=float)


def test_crossing_rising_and_falling():
    assert ptat.crossing(TIME, PULSE, 1.5, rising=True) == pytest.approx(3.5)
    assert ptat.crossing(TIME, PULSE, 1.5, rising=False) == pytest.approx(8.5)
    assert ptat.crossing(TIME, PULSE, 2.75, rising=True) == pytest.approx(4.75)


def test_crossing_after_skips_earlier_edges():
    double = np.concatenate([PULSE, PULSE[1:]])
    time = np.arange(double.size, dtype=float)
    assert ptat.crossing(time, double, 1.5, rising=True, after=5) == pytest.approx(13.5)


def test_crossing_refuses_a_missing_edge():
    rising_only = np.array([0, 1, 2, 3], dtype=float)
    with pytest.raises(MeasureError):
        ptat.crossing(TIME[:4], rising_only, 1.5, rising=False)
    with pytest.raises(MeasureError):
        ptat.crossing(TIME[:4], rising_only[::-1], 1.5, rising=True)
    with pytest.raises(MeasureError):
        ptat.crossing(TIME, PULSE, 5.0, rising=True)


def test_settle_time_approach_from_either_side():
    time = np.linspace(0, 10, 101)
    below = np.clip(time - 10, -10, 0)
    assert ptat.settle_time(time, 1 + below, 1, 0.5, 0, 10) == pytest.approx(9.5)
    assert ptat.settle_time(time, 1 - below, 1, 0.5, 0, 10) == pytest.approx(9.5)
    assert ptat.settle_time(time, 1 - below, 1, 2.0, 4, 10) == pytest.approx(4.0)
