"""Figures of the tempsweep benches: nonlinearity, rise and fall, pair headroom and inversion level."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from tools.measure import ptat
from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder, run_number

BOLTZMANN_OVER_Q = 8.617333262e-5
ROOT = Path(__file__).resolve().parents[2]

# Specific current per square of the lv nMOS (A) at -40, 27 and 150 C, from the
# extraction recorded in Device data, Weak-inversion parameters (W 10 um, L 1 um).
SPECIFIC_CURRENT = {
    "tt": (7.239e-07, 8.006e-07, 8.242e-07),
    "ss": (6.761e-07, 7.520e-07, 7.743e-07),
    "ff": (7.641e-07, 8.420e-07, 8.683e-07),
    "sf": (7.000e-07, 7.753e-07, 7.985e-07),
    "fs": (7.430e-07, 8.203e-07, 8.461e-07),
}
SPECIFIC_TEMPS = (-40.0, 27.0, 150.0)

SATURATED = ("ms1", "ms2", "ms3", "ms4", "mb1", "mb2")
CORE_SATURATED = ("ms1", "ms2", "ms3", "ms4")
VDS_POINTS = (("m40", -40.0), ("27", 27.0), ("150", 150.0))
PAIRS = ("mc1", "ms1", "mc2", "ms2", "mc3", "ms3", "mc4", "ms4", "mb1", "mb2")
SOURCES = {"mc": "circuits/ptat_core.spice", "ms": "circuits/ptat_core.spice",
           "mb": "circuits/ptat_bias.spice"}


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + ptat.KELVIN)


def _length_um(text):
    match = re.fullmatch(r"([\d.]+)u", text)
    if not match:
        raise MeasureError(f"size '{text}' is not in um")
    return float(match.group(1))


def width_over_length(device, root=ROOT):
    """W/L of a pair device, read from its block's netlist."""
    path = root / SOURCES[device[:2]]
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == "x" + device:
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise MeasureError(f"{device}: no w or l in {path}")
            return _length_um(sizes["w"]) / _length_um(sizes["l"])
    raise MeasureError(f"{device}: not found in {path}")


def specific_current(process, temp_c):
    if process not in SPECIFIC_CURRENT:
        raise MeasureError(f"no specific current for process '{process}'")
    return np.interp(temp_c, SPECIFIC_TEMPS, SPECIFIC_CURRENT[process])


def inversion_coefficient(drain_current, vds, temp_c, process, w_over_l):
    """Forward inversion coefficient, ID / (1 - exp(-VDS/Ut)) over the specific current."""
    ut = thermal_voltage(temp_c)
    vds = np.asarray(vds, dtype=float)
    if np.any(vds <= 0):
        raise MeasureError("a pair device has no forward drain-source voltage")
    forward = np.abs(np.asarray(drain_current, dtype=float)) / (1.0 - np.exp(-vds / ut))
    return forward / (specific_current(process, temp_c) * w_over_l)


def bow(temp_c, volts):
    """Worst distance of a voltage from its own least-squares line over temperature."""
    temp_c = np.asarray(temp_c, dtype=float)
    volts = np.asarray(volts, dtype=float)
    slope, intercept = np.polyfit(temp_c, volts, 1)
    return float(np.max(np.abs(volts - (slope * temp_c + intercept))))


def figures(table, temp_c, process, root=ROOT):
    temps = np.asarray(table["temp-sweep"], dtype=float)
    vptat = np.asarray(table["vptat"], dtype=float)
    ptat.check_span(temps)
    ptat.check_alive(float(np.interp(temp_c, temps, vptat)), temp_c)
    slope, _ = ptat.fit_line(temps, vptat)
    result = {
        "nonlinearity_c": ptat.nonlinearity_c(temps, vptat),
        "slope_mv_per_k": slope * 1e3,
    }
    ut = thermal_voltage(temps)
    result["min_vds_ut"] = min(float(np.min(np.asarray(table[f"vds_{name}"]) / ut)) for name in SATURATED)
    result["max_ic"] = max(
        float(np.max(inversion_coefficient(table[f"id_{name}"], table[f"vds_{name}"], temps, process,
                                           width_over_length(name, root))))
        for name in PAIRS)

    # rise and fall about 25 C
    cold, room, hot = (float(np.interp(point, temps, vptat)) for point in (-40.0, 25.0, 150.0))
    result["rise_mv"] = (hot - room) * 1e3
    result["fall_mv"] = (room - cold) * 1e3

    # core saturated devices
    for name in CORE_SATURATED:
        vds = np.asarray(table[f"vds_{name}"], dtype=float)
        for label, point in VDS_POINTS:
            result[f"vds_{name}_{label}_mv"] = float(np.interp(point, temps, vds)) * 1e3
    result["ms_vds_bow_mv"] = max(bow(temps, table[f"vds_{name}"]) for name in CORE_SATURATED) * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="tempsweep.txt")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder whose circuits/ give the pair sizes")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder()
        temp_c = run_number("SIGNOFF_TEMP")
        if "SIGNOFF_PROCESS" not in os.environ:
            raise MeasureError("SIGNOFF_PROCESS is not set")
        columns = ["temp-sweep", "vptat"] + [f"vds_{name}" for name in PAIRS] + [f"id_{name}" for name in PAIRS]
        table = read_table(folder / arguments.table, columns, min_rows=10)
        result = figures(table, temp_c, os.environ["SIGNOFF_PROCESS"], arguments.root)
    except (MeasureError, ValueError, KeyError) as error:
        print(f"tempsweep: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
