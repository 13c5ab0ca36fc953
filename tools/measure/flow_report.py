"""Worst slack and routing violations of an OpenROAD-flow-scripts run."""

import argparse
import math
import re
import sys
from pathlib import Path

from tools.measure.wrdata import MeasureError

SLACK_REPORT = "6_corner_slack.rpt"
ROUTE_LOG = "5_2_route.log"
CHECKS = ("setup", "hold")

SLACK_LINE = re.compile(r"(\S+) (setup|hold) (-?\d+\.\d+)")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

# OpenSTA gives 1e30 for a check with no path, so anything this large is no slack.
LARGEST_SLACK_NS = 1e6


def read_slacks(path, corners):
    """Return {check: {corner: text}} from the flow's corner slack report."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {check: {} for check in CHECKS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'")
        corner, check, text = match.groups()
        if corner not in corners:
            raise MeasureError(f"{path}:{number}: corner {corner} is not one of {', '.join(corners)}")
        if corner in found[check]:
            raise MeasureError(f"{path}:{number}: {check} slack at {corner} is given twice")
        value = float(text)
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise MeasureError(f"{path}:{number}: {check} slack {text} at {corner} has no path behind it")
        found[check][corner] = text
    for check in CHECKS:
        for corner in corners:
            if corner not in found[check]:
                raise MeasureError(f"{path}: no {check} slack at {corner}")
    return found


def worst(slacks):
    """Return the report's text of the smallest slack among {corner: text}."""
    return min(slacks.values(), key=float)


def read_violations(path):
    """Return the violation count of the detailed router's last pass."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    done = [index for index, line in enumerate(lines) if line.strip() == ROUTE_DONE]
    if not done:
        raise MeasureError(f"{path}: detailed routing never completed")
    count = None
    for line in lines[: done[-1]]:
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS_LINE.search(line)
        if not match:
            raise MeasureError(f"{path}: unreadable line '{line.strip()}'")
        count = int(match.group(1))
    if count is None:
        raise MeasureError(f"{path}: no violation count before the end of detailed routing")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's reports folder of the design")
    parser.add_argument("--logs", required=True, help="the flow's logs folder of the design")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"], help="corners that must be reported")
    args = parser.parse_args(argv)

    try:
        slacks = read_slacks(Path(args.reports) / SLACK_REPORT, args.corners)
        violations = read_violations(Path(args.logs) / ROUTE_LOG)
    except (MeasureError, OSError, UnicodeDecodeError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {worst(slacks['setup'])}")
    print(f"hold_slack_ns = {worst(slacks['hold'])}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
