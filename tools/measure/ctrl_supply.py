"""The controller's VDDD current in sleep and while PD is low, from the ctrl_gates table."""

import argparse
import sys

import numpy as np

from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder

COLUMNS = ("time", "pd", "iddd")
PERIOD = 1e-6
SKIP = 2e-6
# The sleep window stops this many periods before PD falls, so that neither the edge
# that sees START nor the wake edge is counted as sleep.
WAKE_PERIODS = 2
MIN_SLEEP_PERIODS = 10


def crossings(time, level, threshold):
    """Times at which level falls below and rises above threshold, interpolated."""
    high = level >= threshold
    falls, rises = [], []
    for index in np.flatnonzero(high[:-1] != high[1:]):
        share = (threshold - level[index]) / (level[index + 1] - level[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        (falls if high[index] else rises).append(moment)
    return falls, rises


def average(time, current, start, stop):
    """Time average of current from start to stop, trapezoids on the simulator's own points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def currents(table, period=PERIOD, skip=SKIP):
    """Average VDDD current in sleep and over the first time PD is low, in uA.

    PD is judged at half of its highest level. The sleep average takes whole clock
    periods from skip on, up to WAKE_PERIODS periods before PD falls. The active
    average runs from PD's fall to its rise.
    """
    time = np.asarray(table["time"], dtype=float)
    pd = np.asarray(table["pd"], dtype=float)
    current = np.asarray(table["iddd"], dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise from row to row")
    if period <= 0 or skip < time[0]:
        raise MeasureError(f"period {period:g} s and skip {skip:g} s do not fit a table from {time[0]:g} s")

    threshold = pd.max() / 2
    if threshold <= 0:
        raise MeasureError("PD never rises above zero")
    if pd[0] < threshold:
        raise MeasureError("PD is low at the start of the table, so there is no sleep before the conversion")
    falls, rises = crossings(time, pd, threshold)
    if not falls:
        raise MeasureError("PD never falls, so there is no conversion")
    fall = falls[0]
    rise = next((moment for moment in rises if moment > fall), None)
    if rise is None:
        raise MeasureError("PD does not rise again after the conversion")

    sleep_stop = fall - WAKE_PERIODS * period
    periods = int(np.floor((sleep_stop - skip) / period * (1 + 1e-12)))
    if periods < MIN_SLEEP_PERIODS:
        raise MeasureError(f"{max(periods, 0)} whole clock periods of sleep, at least {MIN_SLEEP_PERIODS} needed")
    sleep = average(time, current, sleep_stop - periods * period, sleep_stop)
    active = average(time, current, fall, rise)
    if sleep <= 0 or active <= 0:
        raise MeasureError(f"the VDDD current averages {sleep:.3g} A in sleep and {active:.3g} A active, "
                           "not a current drawn from the supply")
    return {"ctrl_sleep_ua": sleep * 1e6,
            "ctrl_active_ua": active * 1e6,
            "ctrl_active_us": float(rise - fall) * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="ctrl_gates.txt", help="wrdata table, relative to SIGNOFF_DIR")
    parser.add_argument("--period", type=float, default=PERIOD, help="clock period in s")
    parser.add_argument("--skip", type=float, default=SKIP, help="time at the start left out of the sleep, in s")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(run_folder() / arguments.table, COLUMNS, min_rows=10)
        result = currents(table, arguments.period, arguments.skip)
    except (MeasureError, ValueError) as error:
        print(f"ctrl_supply: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
