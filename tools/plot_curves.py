#!/usr/bin/env python3
"""Plot the channel's main curves from the tables of a signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.measure import ptat  # noqa: E402
from tools.measure.wrdata import MeasureError, read_table  # noqa: E402

CORNERS = ("typ", "slow", "fast")
NOTE = "schematic, {run}; plotted by tools/plot_curves.py"


def vptat_figure(spec, run, out):
    figure, (curve, residual) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        table = read_table(spec / "tempsweep" / corner / "tempsweep.txt", ["temp-sweep", "vptat"], min_rows=10)
        temps = np.asarray(table["temp-sweep"])
        vptat = np.asarray(table["vptat"])
        slope, intercept = ptat.fit_line(temps, vptat)
        curve.plot(temps, vptat * 1e3, label=f"{corner}, {slope * 1e3:.3f} mV/K")
        residual.plot(temps, (vptat - slope * temps - intercept) / slope, label=corner)
    curve.set_ylabel("VPTAT (mV)")
    curve.legend()
    curve.grid(True)
    residual.set_ylabel("deviation from fit (C)")
    residual.set_xlabel("temperature (C)")
    residual.grid(True)
    residual.legend()
    figure.suptitle("VPTAT over temperature")
    figure.text(0.01, 0.005, NOTE.format(run=run), fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    figure.savefig(out, dpi=90)


def cycle_figure(spec, run, out):
    table = read_table(spec / "cycle" / "typ" / "cycle_tran.txt",
                       ["time", "pd", "sample", "ot_flag", "vout", "cap", "vptat", "idda"], min_rows=100)
    time_us = np.asarray(table["time"]) * 1e6
    figure, (logic, analog, supply) = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    for offset, name in enumerate(("pd", "sample", "ot_flag")):
        logic.plot(time_us, np.asarray(table[name]) + 1.5 * offset, label=name.upper())
    logic.set_yticks([])
    logic.legend(loc="upper right", fontsize=7)
    for name in ("vptat", "vout", "cap"):
        analog.plot(time_us, np.asarray(table[name]) * 1e3, label=name.upper())
    analog.set_ylim(250, 380)
    analog.set_ylabel("mV")
    analog.legend(loc="lower right", fontsize=7)
    analog.grid(True)
    supply.plot(time_us, np.asarray(table["idda"]) * 1e6)
    # the edges draw 100 uA or more for a few ns, which would hide the settled current
    supply.set_ylim(-5, 30)
    supply.set_ylabel("IDDA (uA)")
    supply.set_xlabel("time (us)")
    supply.grid(True)
    figure.suptitle("Two conversions at typ, 27 C")
    figure.text(0.01, 0.005, NOTE.format(run=run), fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/therm/spec", help="spec folder of a signoff run")
    parser.add_argument("--run", default="signoff run signoff/therm.toml", help="the run, for the figure's note")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.spec)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        vptat_figure(spec, arguments.run, out / "vptat.png")
        cycle_figure(spec, arguments.run, out / "cycle_typ.png")
    except MeasureError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
