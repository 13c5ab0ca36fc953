"""Count latched flag decisions that differ from the expected levels."""

import argparse
import sys
from pathlib import Path

from tools.measure.wrdata import MeasureError, read_table, run_folder, run_number

HIGH_SHARE = 0.7
LOW_SHARE = 0.3


def parse_levels(text):
    """Return the expected levels from a comma-separated list of 0 and 1."""
    fields = [field.strip() for field in text.split(",")]
    if not fields or any(field not in ("0", "1") for field in fields):
        raise MeasureError(f"expected levels '{text}' are not a comma-separated list of 0 and 1")
    return [int(field) for field in fields]


def decide(level, supply):
    """Return 1 or 0 for a clear level, None for one between the thresholds."""
    if level > HIGH_SHARE * supply:
        return 1
    if level < LOW_SHARE * supply:
        return 0
    return None


def count_wrong(levels, expected, supplies):
    """Count decisions that are undecided or differ from the expected level."""
    if len(levels) != len(expected):
        raise MeasureError(f"{len(levels)} decisions, {len(expected)} expected")
    wrong = 0
    for level, want, supply in zip(levels, expected, supplies):
        if not supply > 0:
            raise MeasureError(f"supply {supply} V is not positive")
        if decide(level, supply) != want:
            wrong += 1
    return wrong


def measure(path, expected, column="flag", supply_column=None):
    columns = [column] + ([supply_column] if supply_column else [])
    table = read_table(path, columns=columns, min_rows=1)
    levels = table[column]
    if supply_column:
        supplies = table[supply_column]
    else:
        supplies = [run_number("SIGNOFF_VDD")] * len(levels)
    return count_wrong(levels, expected, supplies)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--expect", required=True, help="expected levels in order, e.g. 1,1,0")
    parser.add_argument("--name", default="wrong_flags", help="name of the printed figure")
    parser.add_argument("--table", default="flags.txt", help="wrdata table, relative to SIGNOFF_DIR")
    parser.add_argument("--column", default="flag", help="column of latched levels in volts")
    parser.add_argument("--supply-column", help="column of the supply in volts, else SIGNOFF_VDD")
    args = parser.parse_args(argv)

    try:
        expected = parse_levels(args.expect)
        path = Path(args.table)
        if not path.is_absolute():
            path = run_folder() / path
        wrong = measure(path, expected, args.column, args.supply_column)
    except MeasureError as error:
        print(f"flags: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
