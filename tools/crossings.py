#!/usr/bin/env python3
"""Bench runs at the range crossings, collected into doc/crossings.rst."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WATCHED = ("circuits", "benches", "tools", "signoff", "crossings", "rtl")

BENCH_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+) (?P<where>\w+=\S+(?: \w+=\S+)*): (?P<rest>.*)$")
# A bench with sample rows also prints the spread of every figure over its samples.
MISMATCH_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+) (?P<where>\w+=\S+(?: \w+=\S+)*) mismatch: (?P<rest>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
IGNORED = ("Not a sign-off.", "note:")


class CrossingError(Exception):
    """Raised when the configuration or the run stamp can't be read."""


# Configuration

def crossings(config):
    """The corners that the crossing configuration itself defines, in file order."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    corners = data.get("corner", [])
    if not corners:
        raise CrossingError(f"{path}: no [[corner]]")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise CrossingError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
    return corners


def corner_by_name(config, name):
    for corner in crossings(config):
        if corner["name"] == name:
            return corner
    raise CrossingError(f"{config}: no corner '{name}'")


def passives(corner):
    values = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    return values.pop() if len(values) == 1 else "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))


# Log parsing

def _figures(rest):
    figures = {}
    for item in rest.split(", "):
        match = FIGURE.match(item)
        if not match:
            return None
        try:
            value = float(match["value"])
        except ValueError:
            return None
        if not math.isfinite(value):
            return None
        figures[match["name"]] = value
    return figures


def _row_verdict(match, corner):
    status = match["status"]
    detail = match["detail"].split("; see ")[0]
    if status.startswith("met") or status.startswith("missed"):
        # "12.4773 C (at most 1.5) at CORNER ..." keeps its value and limit
        detail = detail.split(f" at {corner} ")[0]
        detail = re.sub(r" \((at (?:most|least) [^)]*)\)$", r", \1", detail)
        return {"row": match["row"], "verdict": status.split()[0], "detail": detail}
    detail = detail.split(f"at {corner} ", 1)[-1]
    detail = re.sub(r"^[^,]*, ", "", detail)
    detail = re.sub(r" \(only: [^)]*\)$", "", detail)
    return {"row": match["row"], "verdict": status, "detail": detail}


def parse_run(bench, corner, log_text, status):
    """One run's figures, row verdicts and failure from its log and exit status.

    A run that printed no figures, printed any line we don't know, or ended without
    an exit status is a failure, and the failure names the last line of its log.
    """
    lines = [line.rstrip() for line in log_text.splitlines() if line.strip()]
    last = lines[-1] if lines else "empty log"
    run = {"figures": {}, "rows": [], "failure": None}
    points = 0
    for line in lines:
        bench_match = BENCH_LINE.match(line)
        row_match = ROW_LINE.match(line)
        mismatch_match = MISMATCH_LINE.match(line)
        if mismatch_match and mismatch_match["bench"] == bench and mismatch_match["corner"] == corner:
            # the sample rows judge the spread, and their verdicts follow as row lines
            continue
        if bench_match and bench_match["bench"] == bench and bench_match["corner"] == corner:
            points += 1
            figures = _figures(bench_match["rest"])
            if figures is None:
                run["failure"] = bench_match["rest"].split("; see ")[0]
            else:
                run["figures"].update(figures)
        elif row_match:
            run["rows"].append(_row_verdict(row_match, corner))
        elif not line.startswith(IGNORED):
            run["failure"] = run["failure"] or f"unparsed line: {line}"

    if run["failure"]:
        return run
    if status is None:
        run["failure"] = f"no exit status, last line: {last}"
    elif points == 0:
        run["failure"] = f"no figure printed, last line: {last}"
    elif points > 1:
        run["failure"] = f"{points} points printed, one expected, last line: {last}"
    elif status != 0 and not any(row["verdict"] != "met" for row in run["rows"]):
        run["failure"] = f"exit status {status} with every row met, last line: {last}"
    return run


def read_run(folder, bench, corner):
    log = Path(folder) / bench / f"{corner}.log"
    status_file = Path(folder) / bench / f"{corner}.status"
    if not log.is_file():
        return {"figures": {}, "rows": [], "failure": f"no log {log.name}, the run was not made"}
    status = None
    if status_file.is_file():
        text = status_file.read_text().strip()
        status = int(text) if re.fullmatch(r"-?\d+", text) else None
    return parse_run(bench, corner, log.read_text(errors="replace"), status)


# Report

def _escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", str(text))


def _list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        cells = [_escape(cell) for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def _verdict(run):
    if run["failure"]:
        return f"failure: {run['failure']}"
    if not run["rows"]:
        return "no row"
    return "; ".join(f"{row['row']} {row['verdict']} ({row['detail']})" if row["detail"] else
                     f"{row['row']} {row['verdict']}" for row in run["rows"])


def report(config, folder, benches, stamp):
    corners = crossings(config)
    runs = {bench: [read_run(folder, bench, corner["name"]) for corner in corners] for bench in benches}
    lines = [
        "..",
        "   Generated by `python3 tools/crossings.py collect` from the runs of `make crossings`; do not edit.",
        "",
        "Range crossings",
        "===============",
        "",
        "Every bench below was run once at each crossing of the supply, temperature and process",
        "ranges of the scion-therm specification, outside CI, by ``make crossings``. The crossings",
        f"are the corners of ``{config}``, and each run pins its supply and temperature with",
        "``--at``. ``signoff sim --corner`` judges every row of a bench at the crossing, so rows",
        "that the specification holds at the typical corner only are judged here too. A run that",
        "stopped, printed no figure or printed a line that is not understood is a failure.",
        "The tempsweep bench sweeps the temperature and the line bench the supply on their own,",
        "so their figures change little between crossings that differ only there.",
        "",
        f"These tables come from {stamp}.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    lines += _list_table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                         [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                           passives(corner)] for corner in corners])

    summary = []
    for bench in benches:
        failed = [corner["name"] for corner, run in zip(corners, runs[bench]) if run["failure"]]
        short = [corner["name"] for corner, run in zip(corners, runs[bench])
                 if not run["failure"] and any(row["verdict"] != "met" for row in run["rows"])]
        summary.append([bench, str(len(corners)), ", ".join(failed) or "none", ", ".join(short) or "none"])
    lines += ["Summary", "-------", ""]
    lines += _list_table(["Bench", "Runs", "Failed runs", "Row missed or not measured"], summary)

    for bench in benches:
        lines += [bench, "-" * len(bench), ""]
        rows = []
        for corner, run in zip(corners, runs[bench]):
            figures = ", ".join(f"{name} = {value:.5g}" for name, value in run["figures"].items()) or "none"
            rows.append([corner["name"], figures, _verdict(run)])
        lines += _list_table(["Crossing", "Figures", "Verdict"], rows)
    return "\n".join(lines).rstrip() + "\n"


def write_stamp(folder):
    """Commit, changed files and time of the run, read back by the report."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CrossingError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.split()

    commit = git("rev-parse", "--short", "HEAD")[0]
    changed = git("diff", "--name-only", "HEAD", "--", *WATCHED)
    changed += git("ls-files", "--others", "--exclude-standard", "--", *WATCHED)
    time = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = f"the run of {time} on commit {commit}"
    if changed:
        text += " with uncommitted changes in " + ", ".join(f"``{name}``" for name in changed)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "stamp.txt").write_text(text + "\n")


def read_stamp(folder):
    path = Path(folder) / "stamp.txt"
    if not path.is_file():
        raise CrossingError(f"{path}: missing, so the run can't be named")
    return path.read_text().strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    names = commands.add_parser("names", help="print the crossing names of a configuration")
    names.add_argument("config")
    at = commands.add_parser("at", help="print the --at options that pin one crossing")
    at.add_argument("config")
    at.add_argument("corner")
    stamp = commands.add_parser("stamp", help="record the commit and time of a run")
    stamp.add_argument("folder")
    collect = commands.add_parser("collect", help="write the report of every run")
    collect.add_argument("config")
    collect.add_argument("folder")
    collect.add_argument("benches", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "names":
            print(" ".join(corner["name"] for corner in crossings(arguments.config)))
        elif arguments.command == "at":
            corner = corner_by_name(arguments.config, arguments.corner)
            print(f"--at temp={corner['temp']:g} --at vdd={corner['vdd']:g}")
        elif arguments.command == "stamp":
            write_stamp(arguments.folder)
        else:
            sys.stdout.write(report(arguments.config, arguments.folder, arguments.benches,
                                    read_stamp(arguments.folder)))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
