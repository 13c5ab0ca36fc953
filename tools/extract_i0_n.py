#!/usr/bin/env python3
"""I0 and n of the sg13_lv nMOS from an ln(ID)-VG sweep."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.measure.wrdata import MeasureError, read_table  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
PROCESS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
ROOT = Path(__file__).resolve().parent.parent

# A window point must keep this share of the steepest local slope.
SLOPE_SHARE = 0.95
MIN_WINDOW = 5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def extract(vg, current, temp_c, w_over_l, vs=0.0):
    """Return (i0, n, first, last) of ID = I0 (W/L) exp(VG/(n Ut)) exp(-VS/Ut).

    n comes from the steepest steady stretch of ln(ID) against VG, and I0 is the
    mean of the per-point values over that stretch (first to last).
    """
    vg = np.asarray(vg, dtype=float)
    current = np.asarray(current, dtype=float)
    if vg.ndim != 1 or vg.shape != current.shape or vg.size < MIN_WINDOW + 2:
        raise MeasureError("sweep too short or ragged")
    if np.any(np.diff(vg) <= 0):
        raise MeasureError("gate voltage must rise monotonically")
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise MeasureError("drain current must be positive and finite at every point")

    log_current = np.log(current)
    slope = np.gradient(log_current, vg)
    peak = int(np.argmax(slope))
    first = peak
    while first > 0 and slope[first - 1] >= SLOPE_SHARE * slope[peak]:
        first -= 1
    last = peak
    while last < slope.size - 1 and slope[last + 1] >= SLOPE_SHARE * slope[peak]:
        last += 1
    if last - first + 1 < MIN_WINDOW:
        raise MeasureError("no weak-inversion window: the log-slope never holds steady")

    ut = thermal_voltage(temp_c)
    fitted_slope = np.polyfit(vg[first:last + 1], log_current[first:last + 1], 1)[0]
    if fitted_slope <= 0:
        raise MeasureError("ln(ID) does not rise with VG")
    n = 1.0 / (fitted_slope * ut)
    if not 0.8 < n < 5.0:
        raise MeasureError(f"slope factor {n:.3g} is no MOS weak-inversion slope")
    window = slice(first, last + 1)
    i0_points = current[window] / w_over_l * np.exp(-vg[window] / (n * ut)) * math.exp(vs / ut)
    return float(np.mean(i0_points)), float(n), first, last


def specific_current(vg, current, temp_c, n, w_over_l):
    """Drain current per square where gm n Ut / ID has fallen to 0.618 (IC = 1)."""
    vg = np.asarray(vg, dtype=float)
    current = np.asarray(current, dtype=float)
    efficiency = np.gradient(np.log(current), vg) * n * thermal_voltage(temp_c)
    target = 2.0 / (1.0 + math.sqrt(5.0))
    peak = int(np.argmax(efficiency))
    for index in range(peak, efficiency.size - 1):
        if efficiency[index] >= target > efficiency[index + 1]:
            share = (efficiency[index] - target) / (efficiency[index] - efficiency[index + 1])
            log_id = math.log(current[index]) + share * (math.log(current[index + 1]) - math.log(current[index]))
            return math.exp(log_id) / w_over_l
    raise MeasureError("sweep ends before inversion coefficient 1")


# Simulation

def _run(deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise MeasureError(f"{spiceinit}: missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed in {folder} (see run.log)")


def _header(device, corner, temp_c, options="method=gear reltol=1e-5 abstol=1e-16"):
    return (f"* {device} sweep, {corner}, {temp_c} C\n"
            f".lib cornerMOSlv.lib {PROCESS[corner]}\n"
            f".temp {temp_c}\n"
            f".option {options}\n")


def sweep(corner, temp_c, folder, device="sg13_lv_nmos", width="10u", length="1u", vds=0.4):
    """Run an ln(ID)-VG sweep with VS = VB = 0 and return (vg, id)."""
    deck = _header(device, corner, temp_c) + f"""
Xdut d g 0 0 {device} w={width} l={length} ng=1
Vd d 0 dc {vds}
Vg g 0 dc 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vg -0.3 0.9 0.005
let id = -i(Vd)
wrdata sweep.txt id
.endc
.end
"""
    _run(deck, folder)
    table = read_table(folder / "sweep.txt", ["v-sweep", "id"], min_rows=50)
    return np.array(table["v-sweep"]), np.array(table["id"])


def leakage(corner, temp_c, folder, width_um=10.0, length="1u", volts=0.4):
    """Off current (VGS 0, VDS volts) and junction current (D = S = volts) of the nMOS and pMOS, per um."""
    # Every node is forced here, and the tight abstol of the sweep stalls this operating point.
    deck = _header("leakage", corner, temp_c, "method=gear reltol=1e-5") + f"""
Xnoff dn 0 0 0 sg13_lv_nmos w={width_um}u l={length} ng=1
Vdn dn 0 dc {volts}
Xnj dj 0 dj 0 sg13_lv_nmos w={width_um}u l={length} ng=1
Vdj dj 0 dc {volts}
Xpoff dp vdd vdd vdd sg13_lv_pmos w={width_um}u l={length} ng=1
Vdd vdd 0 dc {2 * volts}
Vdp dp 0 dc {volts}
Xpj pj vdd pj vdd sg13_lv_pmos w={width_um}u l={length} ng=1
Vpj pj 0 dc {volts}
.control
set num_threads=1
op
echo "nmos_off = $&i(Vdn)"
echo "nmos_junction = $&i(Vdj)"
echo "pmos_off = $&i(Vdp)"
echo "pmos_junction = $&i(Vpj)"
.endc
.end
"""
    _run(deck, folder)
    values = _printed(folder, ("nmos_off", "nmos_junction", "pmos_off", "pmos_junction"))
    return {name: value / width_um for name, value in values.items()}


def supply_leakage(corner, temp_c, folder, width_um=10.0, length="1u", volts=1.32):
    """Off current across the whole supply of one nMOS, one pMOS and two nMOS in series."""
    deck = _header("supply leakage", corner, temp_c, "method=gear reltol=1e-5") + f"""
Xnoff dn 0 0 0 sg13_lv_nmos w={width_um}u l={length} ng=1
Vdn dn 0 dc {volts}
Xpoff 0 vdd vdd vdd sg13_lv_pmos w={width_um}u l={length} ng=1
Vdd vdd 0 dc {volts}
Xtop ds 0 mid 0 sg13_lv_nmos w={width_um}u l={length} ng=1
Xbottom mid 0 0 0 sg13_lv_nmos w={width_um}u l={length} ng=1
Vds ds 0 dc {volts}
.control
set num_threads=1
op
echo "nmos_off = $&i(Vdn)"
echo "pmos_off = $&i(Vdd)"
echo "nmos_stack_off = $&i(Vds)"
echo "stack_mid = $&v(mid)"
.endc
.end
"""
    _run(deck, folder)
    return _printed(folder, ("nmos_off", "pmos_off", "nmos_stack_off", "stack_mid"))


def _printed(folder, names):
    """Magnitudes of the 'name = value' lines that a run printed, every name present."""
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in names:
            values[name.strip()] = abs(float(value))
    if set(values) != set(names):
        raise MeasureError(f"run in {folder} printed {sorted(values)}, not {sorted(names)}")
    return values


# Report

def report(build):
    lines = [
        "..",
        "   Generated by `python3 tools/extract_i0_n.py report > doc/device_data.rst`; do not edit.",
        "",
        "Device data",
        "===========",
        "",
        "These figures come from ngspice sweeps of single schematic devices with the PDK's",
        "sg13_lv models, run by ``tools/extract_i0_n.py``. I0 and n follow the weak-inversion",
        "extraction of the PTAT references thesis (section 2.3) on an sg13_lv_nmos of W 10 um,",
        "L 1 um, with VS = VB = 0 and VDS = 0.4 V. The specific current per square is the",
        "drain current per W/L where gm n Ut / ID has fallen to 0.618 (inversion coefficient 1).",
        "",
        "Weak-inversion parameters",
        "-------------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Process",
        "     - Temperature (C)",
        "     - I0 (A)",
        "     - n",
        "     - Specific current per square (A)",
        "     - Weak-inversion window of VG (V)",
    ]
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for temp_c in (-40, 27, 150):
            vg, current = sweep(corner, temp_c, build / f"nmos_{corner}_{temp_c}")
            i0, n, first, last = extract(vg, current, temp_c, 10.0)
            ispec = specific_current(vg, current, temp_c, n, 10.0)
            lines += [f"   * - {corner}", f"     - {temp_c}", f"     - {i0:.3e}", f"     - {n:.3f}",
                      f"     - {ispec:.3e}", f"     - {vg[first]:.3f} to {vg[last]:.3f}"]

    lines += [
        "",
        "Leakage per um of width",
        "-----------------------",
        "",
        "Off current is taken with VGS = 0 and 0.4 V across the channel (pMOS source at",
        "0.8 V). Junction current is taken with drain and source both 0.4 V from the bulk",
        "and the gate on the bulk, so no channel current flows. Devices are W 10 um, L 1 um.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Process",
        "     - Temperature (C)",
        "     - nMOS off (A/um)",
        "     - nMOS junction (A/um)",
        "     - pMOS off (A/um)",
        "     - pMOS junction (A/um)",
    ]
    for corner in ("tt", "ss", "ff"):
        for temp_c in (27, 150):
            values = leakage(corner, temp_c, build / f"leakage_{corner}_{temp_c}")
            lines += [f"   * - {corner}", f"     - {temp_c}"] + [
                f"     - {values[key]:.2e}" for key in ("nmos_off", "nmos_junction", "pmos_off", "pmos_junction")]

    lines += [
        "",
        "Power-down leakage at the hot corner",
        "------------------------------------",
        "",
        "Each device is W 10 um, L 1 um with its gate on its source and the whole 1.32 V",
        "supply across it, at ff and 150 C, where the power-down row is judged. The stack is",
        "two such nMOS in series with both gates at 0 V.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Off current (A)",
    ]
    values = supply_leakage("ff", 150, build / "supply_leakage_ff_150")
    lines += ["   * - one nMOS", f"     - {values['nmos_off']:.2e}",
              "   * - one pMOS", f"     - {values['pmos_off']:.2e}",
              "   * - two nMOS in series", f"     - {values['nmos_stack_off']:.2e}",
              "",
              f"The middle node of the stack settles at {values['stack_mid']:.3f} V."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("sweep", help="simulate and extract one corner and temperature")
    one.add_argument("--corner", choices=sorted(PROCESS), default="tt")
    one.add_argument("--temp", type=float, default=27.0)
    one.add_argument("--build", default="build/devices")
    table = commands.add_parser("extract", help="extract from a wrdata table with columns v-sweep and id")
    table.add_argument("table")
    table.add_argument("--temp", type=float, required=True)
    table.add_argument("--w-over-l", type=float, required=True)
    whole = commands.add_parser("report", help="write the device data page to stdout")
    whole.add_argument("--build", default="build/devices")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "report":
            sys.stdout.write(report(ROOT / arguments.build))
            return 0
        if arguments.command == "sweep":
            vg, current = sweep(arguments.corner, arguments.temp,
                                ROOT / arguments.build / f"nmos_{arguments.corner}_{arguments.temp:g}")
            w_over_l = 10.0
        else:
            data = read_table(arguments.table, ["v-sweep", "id"], min_rows=MIN_WINDOW + 2)
            vg, current, w_over_l = data["v-sweep"], data["id"], arguments.w_over_l
        i0, n, first, last = extract(vg, current, arguments.temp, w_over_l)
        print(f"i0 = {i0:.6e}")
        print(f"n = {n:.6f}")
        print(f"window_v = {vg[first]:.4f} {vg[last]:.4f}")
        try:
            print(f"ispec_per_square = {specific_current(vg, current, arguments.temp, n, w_over_l):.6e}")
        except MeasureError as error:
            print(f"note: {error}", file=sys.stderr)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
