"""Nonlinearity and slope of VPTAT over -40 to 150 C with the drawn core in the schematic channel."""

import argparse
import sys

import numpy as np

from tools.measure import ptat
from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder

TEMP_RANGE = (-40.0, 150.0)


def figures(table):
    temps = np.asarray(table["temp-sweep"], dtype=float)
    vptat = np.asarray(table["vptat"], dtype=float)
    ptat.check_sweep(temps, vptat, *TEMP_RANGE)

    inside = (temps >= TEMP_RANGE[0]) & (temps <= TEMP_RANGE[1])
    slope, _ = ptat.fit_line(temps[inside], vptat[inside])
    return {
        "nonlinearity_c": ptat.nonlinearity_c(temps[inside], vptat[inside]),
        "slope_mv_per_k": slope * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="core_alone_tempsweep.txt", help="temperature sweep, relative to SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(run_folder() / arguments.table, ["temp-sweep", "vptat"], min_rows=10)
        result = figures(table)
    except (MeasureError, ValueError) as error:
        print(f"core_alone_tempsweep: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
