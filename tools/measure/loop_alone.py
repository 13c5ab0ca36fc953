"""The bias loop alone: 8x over 1x current below the operating point, and the triode gate's headroom."""

import argparse
import sys

import numpy as np

from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder

COLUMNS = ("i_1x", "i_8x", "vdda", "drive", "drain_1x")

# The ratio is judged from a thousandth to a half of the operating current. Next to the
# operating point it tends to one by definition, and under a thousandth leakage decides.
LOW_SHARE = 1e-3
HIGH_SHARE = 0.5


def operating_index(current, drain, vdda):
    """Index of the lowest 8x current at which the 1x drain has left VDDA.

    Below the operating point MB1 asks for less than its copy, so the 1x drain sits near
    VDDA. Above it MB1 is starved and the drain falls, so the first point under half of
    VDDA marks the operating point.
    """
    low = np.flatnonzero(drain < 0.5 * vdda)
    if low.size == 0:
        raise MeasureError("the 1x drain never leaves VDDA, the sweep does not reach the operating point")
    first = low[0]
    if first == 0:
        raise MeasureError("the 1x drain is low at the smallest current, the loop is not running")
    if np.any(drain[:first] < 0.5 * vdda[:first]):
        raise MeasureError("the 1x drain falls more than once")
    return first


def figures(table):
    i_1x = np.asarray(table["i_1x"], dtype=float)
    i_8x = np.asarray(table["i_8x"], dtype=float)
    vdda = np.asarray(table["vdda"], dtype=float)
    drive = np.asarray(table["drive"], dtype=float)
    drain = np.asarray(table["drain_1x"], dtype=float)
    if np.any(i_1x <= 0) or np.any(i_8x <= 0):
        raise MeasureError("a pair current is zero or negative")

    # The sweep may run either way, so order it by the 8x current.
    order = np.argsort(i_8x)
    i_1x, i_8x, vdda, drive, drain = (column[order] for column in (i_1x, i_8x, vdda, drive, drain))
    if np.any(np.diff(i_8x) <= 0):
        raise MeasureError("the 8x current repeats a value")

    first = operating_index(i_8x, drain, vdda)
    # interpolate the operating point between the last point below it and the first above
    share = (drain[first - 1] - 0.5 * vdda[first - 1]) / (
        (drain[first - 1] - 0.5 * vdda[first - 1]) - (drain[first] - 0.5 * vdda[first]))
    operating_current = i_8x[first - 1] + share * (i_8x[first] - i_8x[first - 1])
    headroom = vdda[first - 1] - drive[first - 1] + share * (
        (vdda[first] - drive[first]) - (vdda[first - 1] - drive[first - 1]))

    if i_8x[0] > LOW_SHARE * operating_current:
        raise MeasureError(f"the sweep stops at {i_8x[0]:.3g} A, above a thousandth of {operating_current:.3g} A")
    window = (i_8x >= LOW_SHARE * operating_current) & (i_8x <= HIGH_SHARE * operating_current)
    if np.count_nonzero(window) < 10:
        raise MeasureError("fewer than ten points below half of the operating current")
    ratio = i_8x[window] / i_1x[window]
    return {"min_ratio": float(ratio.min()),
            "loop_ua": float(operating_current * 1e6),
            "copy_margin_v": float(headroom)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="loop_alone.txt", help="gate sweep, relative to SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(run_folder() / arguments.table, COLUMNS, min_rows=20)
        result = figures(table)
    except (MeasureError, ValueError) as error:
        print(f"loop_alone: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
