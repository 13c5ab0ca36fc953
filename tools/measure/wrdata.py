"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math
import os
from pathlib import Path


class MeasureError(Exception):
    """Raised when a result table is missing, garbled or too short to measure."""


def read_table(path, columns=None, min_rows=2):
    """Return {name: list of floats} from one wrdata file.

    The first line must hold the vector names. Every later line must hold one
    finite number per name. Named columns that are absent raise MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty result table")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    table = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: '{field}' is not finite")
            table[name].append(value)

    rows = len(lines) - 1
    if rows < min_rows:
        raise MeasureError(f"{path}: {rows} rows, at least {min_rows} needed")
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path}: no column '{name}' (has {', '.join(names)})")
    return table


def run_folder():
    """The run folder that signoff gives a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def run_number(name):
    """A finite number from the run's environment, e.g. SIGNOFF_TEMP."""
    if name not in os.environ:
        raise MeasureError(f"{name} is not set")
    try:
        value = float(os.environ[name])
    except ValueError:
        raise MeasureError(f"{name} '{os.environ[name]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} {value} is not finite")
    return value


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
