"""Offset and drift of the buffer, VOUT - VPTAT over -40 to 150 C."""

import argparse
import sys

import numpy as np

from tools.measure import ptat
from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder

TEMP_RANGE = (-40.0, 150.0)
TRIM_TEMP = 25.0


def figures(table):
    temps = np.asarray(table["temp-sweep"], dtype=float)
    offset = np.asarray(table["offset"], dtype=float)
    ptat.check_sweep(temps, table["vptat"], *TEMP_RANGE)

    inside = (temps >= TEMP_RANGE[0]) & (temps <= TEMP_RANGE[1])
    cold, room, hot = (float(np.interp(point, temps, offset)) for point in (TEMP_RANGE[0], TRIM_TEMP, TEMP_RANGE[1]))
    return {
        "offset_25_mv": room * 1e3,
        "drift_mv": float(np.ptp(np.concatenate((offset[inside], [cold, hot])))) * 1e3,
        "offset_drift_mv": (hot - room) * 1e3,
        "offset_drift_m40_mv": (cold - room) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="buffer_offset.txt", help="temperature sweep, relative to SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(run_folder() / arguments.table, ["temp-sweep", "vptat", "offset"], min_rows=10)
        result = figures(table)
    except (MeasureError, ValueError) as error:
        print(f"buffer_offset: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
