#!/usr/bin/env python3
"""Plot the channel's main curves from the tables of a signoff run."""

import argparse
import re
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
NOTE = "drawn core extracted, other blocks schematic, {run}; plotted by tools/plot_curves.py"
SPREAD_SIGMA_MAX_MV = 0.67  # the rise_spread and fall_spread rows of signoff/therm.toml
TRIM_ERROR_MAX_C = 3.0  # the trim_error rows of signoff/therm.limits.toml
MODEL_NOTE = "model fed by block runs on the drawn core's extraction, {run}; plotted by tools/plot_curves.py"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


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


def wake_figure(spec, run, out):
    """VOUT after the cycle's first wake and VPTAT after the first wake from power-on, typ at 150 C."""
    folder = spec / "cycle" / "typ_temp_150"
    tran = read_table(folder / "cycle_tran.txt", ["time", "pd", "sample", "vout"], min_rows=100)
    sweep = read_table(folder / "cycle_dc.txt", ["temp-sweep", "vptat"], min_rows=10)
    reference = read_table(folder / "cycle_ref.txt", ["vout_dc"], min_rows=1)
    first = read_table(spec / "first_wake" / "typ_temp_150" / "first_wake.txt", ["time", "vptat", "vptat_dc"],
                       min_rows=100)
    slope, _ = ptat.fit_line(sweep["temp-sweep"], sweep["vptat"])
    band_mv = 0.5 * slope * 1e3

    time = np.asarray(tran["time"])
    supply = max(tran["pd"])
    wake = ptat.crossing(time, np.asarray(tran["pd"]), 0.5 * supply, rising=False, after=1e-6)
    sample_on = ptat.crossing(time, np.asarray(tran["sample"]), 0.5 * supply, rising=True, after=wake)
    # VOUT up to SAMPLE, after which the ADC's capacitor kicks it
    until_sample = time < sample_on - 0.2e-6
    first_time = np.asarray(first["time"])
    release = 4e-6  # PD release of benches/first_wake.spice
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot((time[until_sample] - wake) * 1e6,
              (np.asarray(tran["vout"])[until_sample] - reference["vout_dc"][0]) * 1e3,
              label="VOUT until SAMPLE, wake in the cycle bench")
    axis.plot((first_time - release) * 1e6, (np.asarray(first["vptat"]) - np.asarray(first["vptat_dc"])) * 1e3,
              label="VPTAT, first wake after power-on")
    axis.axhspan(-band_mv, band_mv, color="0.85", label="0.5 C")
    axis.axvline(20, color="0.4", linestyle="--", linewidth=0.8, label="20 us")
    axis.set_xlim(-1, 40)
    axis.set_ylim(-6 * band_mv, 6 * band_mv)
    axis.set_xlabel("time after PD falls (us)")
    axis.set_ylabel("from the DC value (mV)")
    axis.grid(True)
    axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("Wake at typ and 150 C", fontsize=9)
    figure.text(0.01, 0.005, NOTE.format(run=run), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    figure.savefig(out, dpi=90)


def spread_figure(spec, run, out):
    """Rise V(150 C) - V(25 C) and fall V(25 C) - V(-40 C) of each mismatch sample at typ."""
    samples = sorted((spec / "tempsweep").glob("typ_sample_*/tempsweep.txt"))
    if len(samples) < 2:
        raise MeasureError(f"{spec / 'tempsweep'} holds {len(samples)} typ mismatch samples, at least 2 are needed")
    rise, fall = [], []
    for path in samples:
        table = read_table(path, ["temp-sweep", "vptat"], min_rows=10)
        temps = np.asarray(table["temp-sweep"])
        ptat.check_span(temps, -40.0, 150.0)
        cold, room, hot = np.interp((-40.0, 25.0, 150.0), temps, np.asarray(table["vptat"]))
        rise.append((hot - room) * 1e3)
        fall.append((room - cold) * 1e3)
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for axis, name, values in ((axes[0], "rise, V(150 C) - V(25 C)", rise), (axes[1], "fall, V(25 C) - V(-40 C)", fall)):
        values = np.asarray(values)
        mean, sigma = values.mean(), values.std(ddof=1)
        axis.hist(values - mean, bins=10)
        axis.set_title(f"{name}\nsigma {sigma:.3f} mV (row: {SPREAD_SIGMA_MAX_MV} mV)", fontsize=8)
        axis.set_xlabel("from the mean of the samples (mV)", fontsize=8)
        axis.grid(True)
    axes[0].set_ylabel("samples")
    figure.suptitle(f"Rise and fall over {len(samples)} mismatch samples at typ", fontsize=9)
    figure.text(0.01, 0.005, NOTE.format(run=run), fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(out, dpi=90)


def printed_figures(path):
    """{name: value} of the 'name = number' lines of a command bench's log."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: '{line.strip()}' is not a figure") from None
    return found


def trim_figure(spec, run, out):
    """Mean and 3-sigma band of the model's trimmed error over the mismatch samples of each corner."""
    from model.therm_model import ERROR_TEMPS, TRIM_TEMP

    temps = [TRIM_TEMP] + [temp for _, temp in ERROR_TEMPS]
    order = np.argsort(temps)
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        logs = sorted((spec / "model").glob(f"{corner}_sample_*/command.log"))
        if len(logs) < 2:
            raise MeasureError(f"{spec / 'model'} holds {len(logs)} {corner} samples, at least 2 are needed")
        errors = []
        for path in logs:
            found = printed_figures(path)
            try:
                errors.append([0.0] + [found[f"trim_error_{name}_c"] for name, _ in ERROR_TEMPS])
            except KeyError as missing:
                raise MeasureError(f"{path}: no figure {missing}") from None
        errors = np.asarray(errors)
        mean, sigma = errors.mean(axis=0), errors.std(axis=0, ddof=1)
        x = np.asarray(temps)[order]
        line, = axis.plot(x, mean[order], marker="o", label=f"{corner}, mean of {len(logs)}")
        axis.fill_between(x, (mean - 3 * sigma)[order], (mean + 3 * sigma)[order], color=line.get_color(),
                          alpha=0.2)
    axis.axhline(TRIM_ERROR_MAX_C, color="0.4", linestyle="--", linewidth=0.8, label="limit")
    axis.axhline(-TRIM_ERROR_MAX_C, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error after the 25 C trim (C)")
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.suptitle("Trimmed error with its 3-sigma band", fontsize=9)
    figure.text(0.01, 0.005, MODEL_NOTE.format(run=run), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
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
        spread_figure(spec, arguments.run, out / "rise_fall_spread.png")
        wake_figure(spec, arguments.run, out / "wake_150.png")
        trim_figure(spec, arguments.run, out / "trim_error.png")
    except MeasureError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
