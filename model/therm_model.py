"""VPTAT of the channel over temperature, its trimmed error over mismatch and its average current."""

import math
import sys

import numpy as np

from tools.measure import ptat
from tools.measure.wrdata import MeasureError, print_figures

BOLTZMANN_OVER_Q = 8.617333262e-5
RATIO = 8

# Saturated-side currents of cells 1 to 4 in core units, as the core's PMOS copies give them
SATURATED_UNITS = (8, 4, 2, 1)

# Model temperatures
POINT_TEMPS = (-12.0, 122.0)
TRIM_TEMP = 25.0
ERROR_TEMPS = (("m40", -40.0), ("0", 0.0), ("60", 60.0), ("100", 100.0), ("150", 150.0))

# Duty cycle
SAMPLE_PERIOD = 1e-3


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + ptat.KELVIN)


# Cell currents
#
# Cell k's saturated device MS(k) carries its copies' current less the leakage of its drain
# node Y(k). The conducting device MC(k) carries every saturated current from cell k up,
# less the leakage of the V nodes from k up:
#
#     Is(k) = n(k) Iu - Iy(k)
#     Ic(k) = Is(k) + Ic(k+1) - Iv(k),   Ic(5) = 0
#     m(k)  = Ic(k) / Is(k)

def current_ratios(unit, leak_v, leak_y):
    """m(k) of each cell, bottom first, from the unit current and the node leakages (A)."""
    unit = np.asarray(unit, dtype=float)
    saturated = [units * unit - np.asarray(leak, dtype=float)
                 for units, leak in zip(SATURATED_UNITS, leak_y)]
    if any(np.any(current <= 0) for current in saturated):
        raise MeasureError("a cell's saturated current is not positive once its leakage is taken")
    conducting = [None] * len(saturated)
    above = 0.0
    for k in reversed(range(len(saturated))):
        above = saturated[k] + above - np.asarray(leak_v[k], dtype=float)
        conducting[k] = above
    return [c / s for c, s in zip(conducting, saturated)]


# VPTAT
#
# Each cell steps by Ut ln(1 + 8 m(k)), so the core's shape over temperature is
#
#     S(T) = sum over k of Ut(T) ln(1 + 8 m(k, T))
#
# and the channel gives VPTAT(T) = gain S(T) + offset. Gain and offset come from the
# channel's output at -12 and 122 C, where S carries the leakage of those temperatures.

def shape(temp_c, ratios):
    ut = thermal_voltage(temp_c)
    return sum(ut * np.log(1 + RATIO * np.asarray(m, dtype=float)) for m in ratios)


class Vptat:
    """VPTAT(T) = gain S(T) + offset, on the shape's temperature grid."""

    def __init__(self, temps, shape_volts, point_volts):
        self.temps = np.asarray(temps, dtype=float)
        self.shape = np.asarray(shape_volts, dtype=float)
        ptat.check_span(self.temps)
        low, high = (float(np.interp(t, self.temps, self.shape)) for t in POINT_TEMPS)
        if not high > low:
            raise MeasureError("the core's shape does not rise from -12 to 122 C")
        v_low, v_high = point_volts
        self.gain = (v_high - v_low) / (high - low)
        self.offset = v_low - self.gain * low
        if not self.gain > 0:
            raise MeasureError(f"the channel's output falls from -12 to 122 C ({v_low:.4f} to {v_high:.4f} V)")

    def __call__(self, temp_c):
        return self.gain * np.interp(temp_c, self.temps, self.shape) + self.offset

    def slope(self):
        """Least-squares slope over -40 to 150 C (V/K), the corner's conversion factor."""
        return ptat.fit_line(self.temps, self(self.temps))[0]


def agreement_c(model, temps, volts):
    """Worst difference between the model and the transistors' curve, in C of the curve's slope."""
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    ptat.check_sweep(temps, volts)
    slope, _ = ptat.fit_line(temps, volts)
    return float(np.max(np.abs(model(temps) - volts)) / slope)


# Error after the one-point trim
#
# The reading at T is 25 C plus (V(T) - V(25)) over the corner's nominal slope, so the
# offset is trimmed away at 25 C and only gain and shape errors remain:
#
#     e(T) = (V(T) - V(25)) / slope - (T - 25) + n(T) - n(25)
#
# with n the output noise in C, one draw for each reading.

def trim_errors(sample, nominal_slope, noise_c, draws):
    """Signed error at each of the error temperatures, in C."""
    if not nominal_slope > 0:
        raise MeasureError(f"nominal slope {nominal_slope} V/K is not positive")
    if noise_c < 0 or not math.isfinite(noise_c):
        raise MeasureError(f"noise {noise_c} C rms is not a finite magnitude")
    draws = np.asarray(draws, dtype=float)
    if draws.shape != (len(ERROR_TEMPS) + 1,):
        raise MeasureError(f"{draws.size} noise draws, expected {len(ERROR_TEMPS) + 1}")
    trimmed = float(sample(TRIM_TEMP))
    errors = {}
    for (name, temp), draw in zip(ERROR_TEMPS, draws[1:]):
        error = (float(sample(temp)) - trimmed) / nominal_slope - (temp - TRIM_TEMP)
        errors[f"trim_error_{name}_c"] = error + noise_c * (draw - draws[0])
    return errors


def noise_draws(seed):
    return np.random.default_rng(seed).standard_normal(len(ERROR_TEMPS) + 1)


# Average current at 1 kHz
#
# Each conversion takes the charge of one awake window from both supplies, and both sleep
# for the rest of the period:
#
#     I = (Qa + Qd) / T + (Ia,sleep + Id,sleep) (T - t_awake) / T

def average_current(awake_charge, awake_time, sleep_current, period=SAMPLE_PERIOD):
    """Average current (A) from the awake charge (C) and sleep current (A) of both supplies."""
    if not 0 < awake_time < period:
        raise MeasureError(f"awake time {awake_time:g} s does not fit a {period:g} s period")
    if awake_charge < 0 or sleep_current < 0:
        raise MeasureError("a charge or sleep current is negative")
    return awake_charge / period + sleep_current * (period - awake_time) / period


def main():
    from model import runs

    try:
        result = runs.run_model()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
