"""Core start-up time after a supply ramp, to within 0.5 C of the DC value of VPTAT, and the kick left once the loop runs."""

import argparse
import sys

import numpy as np

from tools.measure import line, ptat
from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder, run_number

BAND_C = 0.5
TIME_TOLERANCE = 1e-9


def start_time(time, vptat, final, slope, ramp_end, stop):
    """Seconds from the ramp's end until VPTAT stays within 0.5 C of final."""
    if not slope > 0:
        raise MeasureError(f"slope {slope:g} V/K is not positive")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < stop - TIME_TOLERANCE:
        raise MeasureError(f"transient ends at {time[-1]:g} s, before {stop:g} s")
    return ptat.settle_time(time, vptat, final, BAND_C * slope, ramp_end, min(stop, time[-1]))


def kick_ratio_pct(i_kick, i_loop):
    """Largest kick current over loop current, in %, over the points given."""
    i_kick = np.asarray(i_kick, dtype=float)
    i_loop = np.asarray(i_loop, dtype=float)
    if i_kick.size == 0 or i_kick.shape != i_loop.shape:
        raise MeasureError("kick and loop currents need one or more points of equal length")
    if np.any(i_loop <= 0):
        raise MeasureError("the loop current is zero or negative, the loop is not running")
    return float(100 * np.max(np.abs(i_kick) / i_loop))


def figures(tran_table, temp_table, temp_c, ramp_end, stop, kick_table=None):
    slope = line.sweep_slope(temp_table)

    # The DC value comes from an operating point and is copied into every row.
    final_column = np.asarray(tran_table["vptat_dc"], dtype=float)
    if np.ptp(final_column) > 0:
        raise MeasureError("the DC value of VPTAT is not the same in every row")
    final = float(final_column[0])
    ptat.check_alive(final, temp_c)

    seconds = start_time(tran_table["time"], tran_table["vptat"], final, slope, ramp_end, stop)
    result = {"start_us": seconds * 1e6, "slope_mv_per_k": slope * 1e3}
    if kick_table is not None:
        result["kick_ratio_pct"] = kick_ratio_pct(kick_table["i_kick"], kick_table["i_loop"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="startup.txt", help="transient, relative to SIGNOFF_DIR")
    parser.add_argument("--temp-table", default="startup_temp.txt", help="temperature sweep, relative to SIGNOFF_DIR")
    parser.add_argument("--kick-table", default="startup_kick.txt",
                        help="kick and loop currents at the operating point and the end, relative to SIGNOFF_DIR")
    parser.add_argument("--ramp-end", type=float, default=100e-6, help="end of the supply ramp in s")
    parser.add_argument("--stop", type=float, default=140e-6, help="end of the settling window in s")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder()
        temp_c = run_number("SIGNOFF_TEMP")
        tran_table = read_table(folder / arguments.table, ["time", "vptat", "vptat_dc"], min_rows=10)
        temp_table = read_table(folder / arguments.temp_table, ["temp-sweep", "vptat"], min_rows=10)
        kick_table = read_table(folder / arguments.kick_table, ["i_kick", "i_loop"], min_rows=2)
        result = figures(tran_table, temp_table, temp_c, arguments.ramp_end, arguments.stop, kick_table)
    except (MeasureError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
