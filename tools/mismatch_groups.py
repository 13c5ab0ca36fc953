#!/usr/bin/env python3
"""Mismatch spread of a bench with the mismatch of one device group switched off at a time.

Each group runs on a copy of the project whose matching instances carry mm_ok=0, with the
same fixed seeds. ngspice draws no random number for a device with mm_ok=0, so every
device after the group in the netlist gets other draws than in the full run. The rows
are therefore separate sets of samples, and only large differences between them count.
"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# group name: (cell file, instance-name pattern)
GROUPS = {
    "core pairs MC, MS": ("ptat_core", r"XM[CS]\d$"),
    "core cascodes MSC": ("ptat_core", r"XMSC\d$"),
    "core followers": ("ptat_core", r"XM(F|FB|PB)\d$"),
    "core sinks": ("ptat_core", r"XMK(B?\d|D|BD)$"),
    "core PMOS copies": ("ptat_core", r"XP(U\d+[AB]|F\d+)$"),
    "core lift": ("ptat_core", r"XML$"),
    "bias loop": ("ptat_bias", r"X\w+$"),
}
LINE = re.compile(r"^\S+ \S+ mismatch: (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)\.\.([-+0-9.eE]+)\(sigma ([-+0-9.eE]+)\)")


class GroupError(Exception):
    pass


def switch_off(text, pattern):
    """Append mm_ok=0 to every kit-device instance whose name matches, and count them."""
    regex = re.compile(pattern, re.IGNORECASE)
    lines = []
    count = 0
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and regex.match(fields[0]) and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
            body, sep, comment = line.partition(";")
            line = body.rstrip() + " mm_ok=0" + (" " + sep + comment if sep else "")
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def sigmas(output):
    """{figure: sigma} from the mismatch line that signoff sim prints."""
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match:
            found = {name: float(sigma) for name, _, _, sigma in FIGURE.findall(match.group(1))}
            if not found:
                raise GroupError(f"no figure in the mismatch line: {line.strip()}")
            return found
    raise GroupError("signoff sim printed no mismatch line")


def run(root, bench, corner, samples, out):
    # The groups are switched off in the schematics, so the drawn core's extraction is left out.
    command = ["signoff", "sim", "signoff/therm.toml", bench, "--corner", corner, "--schematic",
               "--samples", str(samples), "--out", str(out)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    return sigmas(result.stdout + result.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", default="tempsweep")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--figures", default="rise_mv,fall_mv,slope_mv_per_k")
    args = parser.parse_args(argv)
    figures = args.figures.split(",")

    rows = []
    with tempfile.TemporaryDirectory(prefix="mmgroups") as scratch:
        scratch = Path(scratch)
        try:
            rows.append(("none off", run(ROOT, args.bench, args.corner, args.samples, scratch / "all")))
            for index, (group, (cell, pattern)) in enumerate(GROUPS.items()):
                copy = scratch / f"copy{index}"
                shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build"))
                shutil.copytree(ROOT / "build", copy / "build", symlinks=True)
                path = copy / "circuits" / f"{cell}.spice"
                text, count = switch_off(path.read_text(), pattern)
                if count == 0:
                    raise GroupError(f"group '{group}' matches no device in {cell}")
                path.write_text(text)
                rows.append((f"{group} off", run(copy, args.bench, args.corner, args.samples, scratch / f"out{index}")))
        except GroupError as error:
            print(f"mismatch_groups: {error}", file=sys.stderr)
            return 1

    print(f"{args.bench} at {args.corner}, {args.samples} samples, sigma of each figure")
    print("| group | " + " | ".join(figures) + " |")
    for name, found in rows:
        missing = [figure for figure in figures if figure not in found]
        if missing:
            print(f"mismatch_groups: {name}: no {', '.join(missing)}", file=sys.stderr)
            return 1
        print(f"| {name} | " + " | ".join(f"{found[figure]:.3g}" for figure in figures) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
