"""Core start-up time after a supply ramp, to within 0.5 C of the DC value of VPTAT."""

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


def figures(tran_table, temp_table, temp_c, ramp_end, stop):
    slope = line.sweep_slope(temp_table)

    # The DC value comes from an operating point and is copied into every row.
    final_column = np.asarray(tran_table["vptat_dc"], dtype=float)
    if np.ptp(final_column) > 0:
        raise MeasureError("the DC value of VPTAT is not the same in every row")
    final = float(final_column[0])
    ptat.check_alive(final, temp_c)

    seconds = start_time(tran_table["time"], tran_table["vptat"], final, slope, ramp_end, stop)
    return {"start_us": seconds * 1e6, "slope_mv_per_k": slope * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="startup.txt", help="transient, relative to SIGNOFF_DIR")
    parser.add_argument("--temp-table", default="startup_temp.txt", help="temperature sweep, relative to SIGNOFF_DIR")
    parser.add_argument("--ramp-end", type=float, default=100e-6, help="end of the supply ramp in s")
    parser.add_argument("--stop", type=float, default=140e-6, help="end of the settling window in s")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder()
        temp_c = run_number("SIGNOFF_TEMP")
        tran_table = read_table(folder / arguments.table, ["time", "vptat", "vptat_dc"], min_rows=10)
        temp_table = read_table(folder / arguments.temp_table, ["temp-sweep", "vptat"], min_rows=10)
        result = figures(tran_table, temp_table, temp_c, arguments.ramp_end, arguments.stop)
    except (MeasureError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
