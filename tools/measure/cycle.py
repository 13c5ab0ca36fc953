"""Figures of the cycle bench: wake-up, sample error, flag decisions and supply current.

The run folder holds the channel's DC sweep (cycle_dc.txt), the transient (cycle_tran.txt)
and the transient's operating point (cycle_ref.txt), written by tools/cycle_bench.py. Volts
become C with the slope fitted to that run's own sweep, and the transient's thresholds must
be the ones that slope gives.
"""

import math
import sys
from pathlib import Path

import numpy as np

from tools.measure import flags, ptat
from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder, run_number

EXPECTED_FLAGS = (1, 0)
SLEEP_DELAY = 20e-6
AVERAGE_WINDOW = 1e-6
SAMPLE_EDGE = 0.05

EDGE_GUARD = 0.1e-6

# The slope comes from the channel's own DC sweep over the whole range, PD low.
SWEEP_TABLE = "cycle_dc.txt"
SWEEP_SPAN_C = (-40.0, 150.0)
SWEEP_GUARD_C = 1e-6

# The thresholds sit 3 C of the slope plus the comparator's 2 mV hysteresis either side of
# the DC VPTAT. The transient's low threshold at its operating point must be within 10 uV of
# that, so a run whose thresholds came from another slope gives no figure.
THRESHOLD_C = 3.0
HYSTERESIS = 2e-3
THRESHOLD_TOLERANCE = 10e-6

# NumPy 2 renamed trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz


def time_mean(time, value, start, stop):
    """Time average of value from start to stop, trapezoids on the simulator's own points."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return float(trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def _level_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the transient")
    return float(np.interp(at, time, value))


def threshold_margin(slope):
    """Distance of each threshold from the DC VPTAT (V) for a slope in V/K."""
    return THRESHOLD_C * slope + HYSTERESIS


def read_sweep(folder):
    """The DC sweep table of a run folder."""
    return read_table(Path(folder) / SWEEP_TABLE, ["temp-sweep", "vptat"], min_rows=3)


def sweep_slope(sweep, temp_c=None):
    """Least-squares slope (V/K) of VPTAT over a sweep that covers -40 to 150 C.

    With temp_c, the sweep's VPTAT there must also be that of a running core.
    """
    temps = np.asarray(sweep["temp-sweep"], dtype=float)
    vptat = np.asarray(sweep["vptat"], dtype=float)
    if temps.size < 3 or temps.shape != vptat.shape:
        raise MeasureError("the DC sweep needs three or more temperatures, each with its VPTAT")
    if np.any(np.diff(temps) <= 0):
        raise MeasureError("the DC sweep's temperatures do not rise from row to row")
    low, high = SWEEP_SPAN_C
    if temps[0] > low + SWEEP_GUARD_C or temps[-1] < high - SWEEP_GUARD_C:
        raise MeasureError(f"the DC sweep covers {temps[0]:g} to {temps[-1]:g} C, not {low:g} to {high:g} C")
    if temp_c is not None:
        ptat.check_alive(float(np.interp(temp_c, temps, vptat)), temp_c, "VPTAT of the DC sweep")
    slope, _ = ptat.fit_line(temps, vptat)
    return slope


def check_thresholds(reference, slope):
    """Raise unless the transient's low threshold sits the slope's margin under its DC VPTAT."""
    wanted = threshold_margin(slope)
    used = reference["vptat_dc"][0] - reference["vth_low"][0]
    if not abs(used - wanted) <= THRESHOLD_TOLERANCE:
        raise MeasureError(f"the low threshold sits {used * 1e3:.4f} mV under the DC VPTAT, not the "
                           f"{wanted * 1e3:.4f} mV of the slope {slope * 1e3:.4f} mV/K")


def conversions(time, pd, sample, supply, starts):
    """Return (wake, sample_on, sample_off, sleep) times of each conversion."""
    half = supply / 2
    edges = []
    for start in starts:
        wake = ptat.crossing(time, pd, half, rising=False, after=start)

        # The ADC switch starts to conduct well above 5 % of the supply, so the kick of
        # the empty capacitor comes after sample_on, and the charge its opening injects
        # comes after sample_off.
        sample_on = ptat.crossing(time, sample, SAMPLE_EDGE * supply, rising=True, after=wake)
        sample_off = ptat.crossing(time, sample, (1 - SAMPLE_EDGE) * supply, rising=False, after=sample_on)
        sleep = ptat.crossing(time, pd, half, rising=True, after=sample_off)

        # A conversion without its own SAMPLE pulse would borrow the next one's edges.
        if ptat.crossing(time, pd, half, rising=True, after=wake) < sample_off:
            raise MeasureError(f"no SAMPLE pulse while PD is low from {wake:g} s")
        edges.append((wake, sample_on, sample_off, sleep))
    return edges


def figures(reference, tran, slope, supply, temp_c, starts=(3e-6, 40e-6), misses=None):
    """Figures of the run, in C of slope (V/K). A wake that never settles leaves wake_us out,
    with its reason in misses."""
    if not (math.isfinite(slope) and slope > 0):
        raise MeasureError(f"slope {slope} V/K is not a positive number")
    vptat_dc = reference["vptat_dc"][0]
    vout_dc = reference["vout_dc"][0]
    ptat.check_alive(vptat_dc, temp_c)
    check_thresholds(reference, slope)

    time = np.asarray(tran["time"])
    edges = conversions(time, np.asarray(tran["pd"]), np.asarray(tran["sample"]), supply, starts)
    vout = np.asarray(tran["vout"])
    cap = np.asarray(tran["cap"])

    # A channel that runs at the operating point can still stay dead in the transient.
    # With the loop dead the core can float near its running level, so VOUT is checked too.
    vptat = np.asarray(tran["vptat"])
    for _, _, sample_off, _ in edges:
        ptat.check_alive(_level_at(time, vptat, sample_off), temp_c)
        ptat.check_alive(_level_at(time, vout, sample_off), temp_c, "VOUT", "the channel")
    flag = np.asarray(tran["ot_flag"])
    idda = np.asarray(tran["idda"])

    # The SAMPLE edge couples into VOUT through the switch's overlap before it crosses
    # any level, so the wake window closes a little ahead of it.
    try:
        wake = max(ptat.settle_time(time, vout, vout_dc, 0.5 * slope, on, sample_on - EDGE_GUARD)
                   for on, sample_on, _, _ in edges)
    except MeasureError as error:
        wake = None
        if misses is None:
            raise
        misses.append(f"wake_us not printed: {error}")
    sample_error = max(abs(_level_at(time, cap, sample_off) - vptat_dc) for _, _, sample_off, _ in edges) / slope
    latched = [_level_at(time, flag, sleep + 0.5e-6) for _, _, _, sleep in edges]
    flag_error = flags.count_wrong(latched, list(EXPECTED_FLAGS), [supply] * len(latched))

    first_sample = edges[0][1]
    active = time_mean(time, idda, first_sample - 3e-6, first_sample - 0.5e-6)
    sleep_at = edges[-1][3] + SLEEP_DELAY
    if sleep_at + AVERAGE_WINDOW / 2 > time[-1]:
        raise MeasureError(f"transient ends at {time[-1]:g} s, before 20 us of sleep")
    sleep = time_mean(time, idda, sleep_at - AVERAGE_WINDOW / 2, sleep_at + AVERAGE_WINDOW / 2)
    result = {
        "wake_us": None if wake is None else abs(wake) * 1e6,
        "sample_error_c": abs(sample_error),
        "flag_error": flag_error,
        "active_ua": abs(active) * 1e6,
        "sleep_ua": abs(sleep) * 1e6,
        "slope_mv_per_k": slope * 1e3,
    }
    return {name: value for name, value in result.items() if value is not None}


def main():
    try:
        folder = run_folder()
        temp_c = run_number("SIGNOFF_TEMP")
        supply = run_number("SIGNOFF_VDD")
        slope = sweep_slope(read_sweep(folder), temp_c)
        reference = read_table(folder / "cycle_ref.txt", ["vptat_dc", "vout_dc", "vth_low"], min_rows=1)
        tran = read_table(folder / "cycle_tran.txt",
                          ["time", "pd", "sample", "ready", "ot_flag", "vout", "cap", "vptat", "idda"],
                          min_rows=100)
        misses = []
        result = figures(reference, tran, slope, supply, temp_c, misses=misses)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"cycle: {miss}", file=sys.stderr)
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
