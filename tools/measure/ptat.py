"""Line fit, nonlinearity and settling measurements of VPTAT."""

import math

import numpy as np

from tools.measure.wrdata import MeasureError

NOMINAL_SLOPE = 0.93e-3
GUARD_SHARE = 0.25
KELVIN = 273.15


def fit_line(temp_c, volts):
    """Least-squares slope (V/K) and intercept of VPTAT against temperature."""
    temp_c = np.asarray(temp_c, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if temp_c.size < 3 or temp_c.shape != volts.shape:
        raise MeasureError("a line fit needs three or more points of equal length")
    if np.ptp(temp_c) <= 0:
        raise MeasureError("the temperature does not move")
    slope, intercept = np.polyfit(temp_c, volts, 1)
    if slope <= 0:
        raise MeasureError(f"VPTAT falls with temperature ({slope * 1e3:.3f} mV/K)")
    return float(slope), float(intercept)


def nonlinearity_c(temp_c, volts):
    """Worst distance of VPTAT from its least-squares line, in C of the fitted slope."""
    slope, intercept = fit_line(temp_c, volts)
    residual = np.asarray(volts, dtype=float) - (slope * np.asarray(temp_c, dtype=float) + intercept)
    return float(np.max(np.abs(residual)) / slope)


def check_span(temp_c, low=-40.0, high=150.0):
    """Raise unless a sweep's temperatures rise from point to point and cover low to high."""
    temp_c = np.asarray(temp_c, dtype=float)
    if np.any(np.diff(temp_c) <= 0):
        raise MeasureError("the temperature does not rise from point to point")
    if temp_c[0] > low or temp_c[-1] < high:
        raise MeasureError(f"sweep covers {temp_c[0]:g} to {temp_c[-1]:g} C, not {low:g} to {high:g} C")


def check_alive(vptat, temp_c, what="VPTAT", subject="the core"):
    """Raise unless VPTAT lies within 25 % of 0.93 mV/K times the absolute temperature."""
    if not math.isfinite(temp_c):
        raise MeasureError(f"temperature {temp_c} is not finite")
    expected = NOMINAL_SLOPE * (temp_c + KELVIN)
    if not math.isfinite(vptat) or abs(vptat - expected) > GUARD_SHARE * expected:
        raise MeasureError(f"{what} {vptat:.4f} V at {temp_c:g} C is not within 25 % of {expected:.4f} V; "
                           f"{subject} is not running")


def check_sweep(temp_c, vptat, low=-40.0, high=150.0):
    """Raise unless a temperature sweep covers low to high and the core runs at every point.

    A failed operating point that ngspice replaced by a transient one leaves a dead core at
    that point only.
    """
    check_span(temp_c, low, high)
    for temp, volts in zip(np.asarray(temp_c, dtype=float), np.asarray(vptat, dtype=float)):
        check_alive(volts, temp)


def settle_time(time, value, final, band, start, stop):
    """Time from start until value last enters final +- band before stop.

    Returns 0 when value is inside the band from start on. Raises when value is
    outside the band at stop, because then it never settled in the window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or np.any(np.diff(time) < 0):
        raise MeasureError("waveform needs two or more points in time order")
    if band <= 0:
        raise MeasureError("settling band must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    window = (time >= start) & (time <= stop)
    inside = np.abs(value[window] - final) <= band
    times = time[window]
    if not inside[-1]:
        raise MeasureError(f"still {abs(value[window][-1] - final):.3g} V from final at {stop:g} s")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the entry into the band between the last point out and the next one in
    before, after = value[window][last], value[window][last + 1]
    edge = final + math.copysign(band, before - final)
    share = (before - edge) / (before - after) if before != after else 1.0
    entry = times[last] + share * (times[last + 1] - times[last])
    return float(entry - start)


def crossing(time, value, level, rising, after=None):
    """First time after 'after' at which value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("waveform needs two or more points")
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), time.size):
        low, high = value[index - 1], value[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g}" + ("" if after is None else f" after {after:g} s"))
