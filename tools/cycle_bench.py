"""The cycle bench: the channel's DC sweep for the slope, then the transient under the controller."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tools.measure import cycle
from tools.measure.wrdata import MeasureError, run_folder, run_number

ROOT = Path(__file__).resolve().parents[1]
DC_DECK = ROOT / "benches" / "cycle_dc.spice"
TRAN_DECK = ROOT / "benches" / "cycle_tran.spice"

INCLUDE = re.compile(r"""(?i)^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)["']?\s*$""")
END = re.compile(r"(?i)^\s*\.end\s*$")
# ngspice lowers the case of a path in sim_args, so the co-simulation model is linked into the
# run folder under a name in lower case, as signoff does for a deck.
SIM_ARGS = re.compile(r'(?i)^(\.model\s.*\bsim_args\s*=\s*\[\s*")([^"]+)(")')

# Lines of an ngspice log that void a run, after the rules signoff applies to a deck's log.
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
                    r"^Warning(?: from checkvalid: | : IC on non-existent node |: (?:upper|lower) limit )",
                    re.MULTILINE)


def env_file(name):
    """The file that environment variable name points at, resolved."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise MeasureError(f"{name} {path}: no such file")
    return path.resolve()


def _find(name, including):
    name = name.replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
    for place in (including.parent / name, ROOT / name):
        if place.is_file():
            return place.resolve()
    raise MeasureError(f"{including}: included file {name} not found")


def expand(deck, folder, links=None, parents=()):
    """The lines of a deck with the project's files that it includes read in.

    The title and .end are dropped, $ROOT is the project's root, and the file of a
    co-simulation model's sim_args is linked into folder.
    """
    links = {} if links is None else links
    lines = deck.read_text().replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT)).split("\n")
    if not parents:
        lines = lines[1:]
    for line in lines:
        if END.match(line):
            continue
        include = INCLUDE.match(line)
        if include:
            found = _find(include[1], deck)
            if found in (deck, *parents):
                raise MeasureError(f"{deck} includes {found} inside itself")
            if ROOT in found.parents:
                yield f"* {line.strip()}"
                yield from expand(found, folder, links, (*parents, deck))
            else:
                yield f'.include "{found}"'
            continue
        model = SIM_ARGS.match(line)
        if model and Path(model[2]).is_absolute():
            target = Path(model[2])
            if not target.is_file():
                raise MeasureError(f"{deck}: co-simulation file {target} not found")
            name = links.setdefault(target, f"cosim{len(links)}.vvp")
            link = folder / name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(target)
            line = f"{model[1]}./{name}{model[3]}{line[model.end():]}"
        yield line


def write_deck(deck, folder, header, netlist, params=()):
    """Write the deck to run into folder, with the corner's header and the cells, and return its path."""
    lines = [f"* {deck.stem}, run by tools/cycle_bench.py from {deck.relative_to(ROOT)}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value}" for name, value in params]
    lines += list(expand(deck, folder))
    lines.append(".end")
    path = folder / f"{deck.stem}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def log_errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip()[:200] for line in text.split("\n") if ERRORS.search(line)]


def simulate(path, tables, what):
    """Run ngspice on a deck in its folder. Raise MeasureError unless it ran cleanly and wrote every table."""
    folder = path.parent
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    log = path.with_suffix(".log")
    # Without stdbuf a message on stderr can land in the middle of a printed number.
    command = ["ngspice", "-b", path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with open(log, "wb") as stream:
        try:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasureError(f"the {what} did not start: {error}") from None
    text = log.read_text(errors="replace")
    found = log_errors(text)
    if found:
        raise MeasureError(f"the {what} failed: ngspice: {found[0]}; see {log}")
    if done.returncode != 0:
        raise MeasureError(f"the {what} failed: ngspice exited with {done.returncode}; see {log}")
    missing = [table for table in tables if not (folder / table).is_file()]
    if missing:
        raise MeasureError(f"the {what} wrote no {', '.join(missing)}; see {log}")


def run(folder, header, netlist, temp_c):
    """Run both simulations in folder. Return the slope (V/K) of the sweep."""
    simulate(write_deck(DC_DECK, folder, header, netlist), [cycle.SWEEP_TABLE], "DC sweep")
    slope = cycle.sweep_slope(cycle.read_sweep(folder), temp_c)
    margin = cycle.threshold_margin(slope)
    simulate(write_deck(TRAN_DECK, folder, header, netlist, [("margin", f"{margin:.9e}")]),
             ["cycle_tran.txt", "cycle_ref.txt"], "transient")
    return slope


def main():
    try:
        folder = run_folder().resolve()
        if not folder.is_dir():
            raise MeasureError(f"SIGNOFF_DIR {folder}: no such folder")
        header = env_file("SIGNOFF_HEADER")
        netlist = env_file("SIGNOFF_NETLIST")
        temp_c = run_number("SIGNOFF_TEMP")
        run_number("SIGNOFF_VDD")
        run(folder, header, netlist, temp_c)
    except (MeasureError, ValueError, KeyError) as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    return cycle.main()


if __name__ == "__main__":
    sys.exit(main())
