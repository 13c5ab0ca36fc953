"""Line sensitivity of VPTAT, in C of the slope fitted over -40 to 150 C, and of the bias loop current, in %."""

import argparse
import sys

import numpy as np

from tools.measure import ptat
from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder, run_number

SUPPLY_RANGE = (1.08, 1.32)
TEMP_RANGE = (-40.0, 150.0)
SPAN_TOLERANCE = 1e-6


def line_c(vptat, slope):
    """Spread of VPTAT over the supply sweep, divided by the slope in V/K."""
    vptat = np.asarray(vptat, dtype=float)
    if vptat.size < 2:
        raise MeasureError("a supply sweep needs two or more points")
    if not slope > 0:
        raise MeasureError(f"slope {slope:g} V/K is not positive")
    return float(np.ptp(vptat) / slope)


def loop_line_pct(current):
    """Spread of the loop current over the supply sweep, in % of its smallest value."""
    current = np.asarray(current, dtype=float)
    if current.size < 2:
        raise MeasureError("a supply sweep needs two or more points")
    if np.any(current <= 0):
        raise MeasureError("the loop current is zero or negative somewhere in the sweep")
    return float(100 * np.ptp(current) / current.min())


def _check_span(values, low, high, what):
    values = np.asarray(values, dtype=float)
    if values.min() > low + SPAN_TOLERANCE or values.max() < high - SPAN_TOLERANCE:
        raise MeasureError(f"{what} sweep covers {values.min():g} to {values.max():g}, not {low:g} to {high:g}")


def sweep_slope(temp_table):
    """Fitted slope (V/K) of a -40 to 150 C sweep whose every point is a running core."""
    temps = np.asarray(temp_table["temp-sweep"], dtype=float)
    _check_span(temps, *TEMP_RANGE, "temperature")

    # A failed operating point that ngspice replaced by a transient one shows up here as
    # a point far off the line, which would bend the fit without any other sign.
    for temp_c, vptat in zip(temps, temp_table["vptat"]):
        ptat.check_alive(vptat, temp_c)
    slope, _ = ptat.fit_line(temps, temp_table["vptat"])
    return slope


def figures(line_table, temp_table, temp_c):
    supply = line_table["v-sweep"]
    _check_span(supply, *SUPPLY_RANGE, "supply")
    slope = sweep_slope(temp_table)

    # A core that stops at the low end of the supply must not pass as a small spread.
    for volts, vptat in zip(supply, line_table["vptat"]):
        try:
            ptat.check_alive(vptat, temp_c)
        except MeasureError as error:
            raise MeasureError(f"at {volts:g} V supply: {error}") from None
    return {"line_c": line_c(line_table["vptat"], slope), "slope_mv_per_k": slope * 1e3,
            "loop_line_pct": loop_line_pct(line_table["i_loop"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="line.txt", help="supply sweep, relative to SIGNOFF_DIR")
    parser.add_argument("--temp-table", default="line_temp.txt", help="temperature sweep, relative to SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder()
        temp_c = run_number("SIGNOFF_TEMP")
        line_table = read_table(folder / arguments.table, ["v-sweep", "vptat", "i_loop"], min_rows=3)
        temp_table = read_table(folder / arguments.temp_table, ["temp-sweep", "vptat"], min_rows=10)
        result = figures(line_table, temp_table, temp_c)
    except (MeasureError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
