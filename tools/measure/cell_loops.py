"""Phase margin and settling time constant of the core cells' local loops."""

import math
import sys

from tools.measure.phase_margin import COLUMNS, phase_margin
from tools.measure.wrdata import MeasureError, read_table, run_folder

CELLS = (1, 2, 3, 4)


def cell_figures(tables):
    """Per-cell (pm_deg, ugf_hz) and the worst of them, from {cell: table}."""
    figures = {}
    for cell in CELLS:
        if cell not in tables:
            raise MeasureError(f"no loop gain of cell {cell}")
        table = tables[cell]
        pm_deg, ugf_hz, _ = phase_margin(*(table[column] for column in COLUMNS))
        if not (math.isfinite(pm_deg) and math.isfinite(ugf_hz)):
            raise MeasureError(f"cell {cell}: result is not finite")
        figures[cell] = (pm_deg, ugf_hz)
    worst_pm = min(pm for pm, _ in figures.values())
    # The slowest cell sets the settling: its closed loop has a time constant of
    # about 1 / (2 pi f_ugf).
    slowest_ugf = min(ugf for _, ugf in figures.values())
    return figures, worst_pm, 1.0 / (2 * math.pi * slowest_ugf)


def main():
    try:
        folder = run_folder()
        tables = {cell: read_table(folder / f"loop_cell{cell}.txt", COLUMNS) for cell in CELLS}
        figures, worst_pm, tau_s = cell_figures(tables)
    except MeasureError as error:
        print(f"cell_loops: {error}", file=sys.stderr)
        return 1
    for cell, (pm_deg, ugf_hz) in figures.items():
        print(f"pm_cell{cell}_deg = {pm_deg:.3f}")
        print(f"ugf_cell{cell}_mhz = {ugf_hz / 1e6:.6g}")
    print(f"pm_deg = {worst_pm:.3f}")
    print(f"tau_us = {tau_s * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
