"""Block runs that feed the model, made at the run's corner through signoff's header and netlist."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import therm_model as tm
from tools import cycle_bench
from tools.measure import cycle, ptat
from tools.measure.wrdata import MeasureError, read_table, run_folder, run_number

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CORE = ROOT / "circuits" / "ptat_core.spice"

KIT_DEVICE = re.compile(r"\b(sg13_(lv|hv)_[np]mos|rppd|rsil|rhigh|cap_cmim)\b", re.IGNORECASE)
MM_OK = re.compile(r"(?i)\bmm_ok\s*=\s*\S+")
FINGER_WIDTH_UM = 3.6


# Netlists

def is_mismatch_run(header):
    """A mismatch sample loads the kit's mismatch sections of its model libraries."""
    return "_mismatch" in Path(header).read_text().lower()


def switch_off_mismatch(text):
    """Every kit-device instance of a netlist with mm_ok=0 appended, and their count."""
    lines = []
    count = 0
    for line in text.splitlines():
        body, sep, comment = line.partition(";")
        fields = body.split()
        if fields and fields[0][0] in "xX" and KIT_DEVICE.search(body):
            if MM_OK.search(body):
                body = MM_OK.sub("mm_ok=0", body)
            else:
                body = body.rstrip() + " mm_ok=0"
            line = body + (" " + sep + comment if sep else "")
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def nominal_netlist(netlist, folder):
    """A copy of the run's netlist with mismatch off on every kit device."""
    text, count = switch_off_mismatch(Path(netlist).read_text())
    if count == 0:
        raise MeasureError(f"{netlist}: no kit device to switch mismatch off on")
    path = folder / "nominal_cells.spice"
    path.write_text(text)
    return path


def subfolder(parent, name):
    """A folder for one block run, with the run folder's ngspice start-up file, which loads the
    kit's compiled models."""
    folder = parent / name
    folder.mkdir(parents=True, exist_ok=True)
    start = parent / ".spiceinit"
    if start.is_file():
        (folder / ".spiceinit").write_text(start.read_text())
    return folder


def run_deck(name, folder, header, netlist, tables, params=()):
    deck = cycle_bench.write_deck(BENCHES / f"{name}.spice", folder, header, netlist, params)
    cycle_bench.simulate(deck, tables, name)
    return [read_table(folder / table, min_rows=1) for table in tables]


# Core geometry

def core_widths(path=CORE):
    """Total width (um) of each pair and cascode device, by instance name."""
    widths = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and re.fullmatch(r"(?i)xm(c|s|sc)\d", fields[0]):
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            match = re.fullmatch(r"([\d.]+)u", sizes.get("w", ""))
            if not match:
                raise MeasureError(f"{path}: {fields[0]} has no width in um")
            widths[fields[0].lower()[1:]] = float(match.group(1))
    for k in range(1, 5):
        for kind in ("mc", "ms", "msc"):
            if f"{kind}{k}" not in widths:
                raise MeasureError(f"{path}: no device X{kind.upper()}{k}")
    return widths


def node_leakage(per_um, widths):
    """Leakage (A) of each V node and Y node over temperature, bottom cell first.

    A device with one terminal on a node gives it half of its two junctions.
    """
    per_um = np.asarray(per_um, dtype=float)
    leak_v, leak_y = [], []
    for k in range(1, 5):
        above = widths.get(f"mc{k + 1}", 0.0)
        leak_v.append(per_um / 2 * (widths[f"mc{k}"] + widths[f"ms{k}"] + above))
        leak_y.append(per_um / 2 * (widths[f"ms{k}"] + widths[f"msc{k}"]))
    return leak_v, leak_y


# Runs

def core_shape(folder, header, netlist):
    """Temperatures and the core's shape S(T) from the mirror-current and leakage runs."""
    (mirror,) = run_deck("model_mirror", folder, header, netlist, ["model_mirror.txt"])
    (leakage,) = run_deck("model_leakage", folder, header, netlist, ["model_leakage.txt"])
    temps = np.asarray(mirror["temp-sweep"], dtype=float)
    if not np.allclose(temps, leakage["temp-sweep"]):
        raise MeasureError("the mirror-current and leakage runs have different temperatures")
    per_um = np.asarray(leakage["leakage"], dtype=float) / FINGER_WIDTH_UM
    leak_v, leak_y = node_leakage(per_um, core_widths())
    ratios = tm.current_ratios(mirror["unit"], leak_v, leak_y)
    return temps, tm.shape(temps, ratios)


def channel_points(folder, header, netlist):
    (points,) = run_deck("model_points", folder, header, netlist, ["model_points.txt"])
    temps = points["temp-sweep"]
    if len(temps) != 2 or not np.allclose(temps, tm.POINT_TEMPS):
        raise MeasureError(f"model_points ran at {temps}, not at {tm.POINT_TEMPS}")
    volts = points["vout"]
    for temp, value in zip(temps, volts):
        ptat.check_alive(value, temp, "VOUT", "the channel")
    return volts


def output_noise_c(folder, header, netlist, slope):
    """Output noise of one reading in C rms, from the noise bench's own .noise run."""
    from tools.measure import noise

    deck = cycle_bench.write_deck(BENCHES / "noise.spice", folder, header, netlist)
    cycle_bench.simulate(deck, [noise.OP_TABLE, noise.CAP_TABLE], "noise")
    return noise.sampled_volts(folder) / slope


def awake_current(folder, header, netlist, temp_c, supply):
    """Awake charge (C), awake time (s) and sleep current (A) of the analog supply, from the
    cycle bench's own runs."""
    cycle_bench.run(folder, header, netlist, temp_c)
    tran = read_table(folder / "cycle_tran.txt", ["time", "pd", "sample", "idda"], min_rows=100)
    time = np.asarray(tran["time"])
    idda = np.asarray(tran["idda"])
    edges = cycle.conversions(time, np.asarray(tran["pd"]), np.asarray(tran["sample"]), supply,
                              (3e-6, 40e-6))
    wake, _, _, sleep = edges[0]
    window = (time >= wake) & (time <= sleep)
    charge = float(cycle.trapezoid(idda[window], time[window]))
    sleep_at = edges[-1][3] + cycle.SLEEP_DELAY
    if sleep_at + cycle.AVERAGE_WINDOW / 2 > time[-1]:
        raise MeasureError(f"the cycle transient ends before {sleep_at:g} s")
    quiet = cycle.time_mean(time, idda, sleep_at - cycle.AVERAGE_WINDOW / 2, sleep_at + cycle.AVERAGE_WINDOW / 2)
    return charge, sleep - wake, quiet


def controller_current(folder, header, netlist):
    """Awake and sleep current (A) of the controller's supply, from its gate netlist on transistors."""
    from tools.measure import ctrl_supply

    table = "ctrl_gates.txt"
    deck = cycle_bench.write_deck(BENCHES / "ctrl_gates.spice", folder, header, netlist)
    cycle_bench.simulate(deck, [table], "controller run")
    figures = ctrl_supply.currents(read_table(folder / table, ctrl_supply.COLUMNS, min_rows=10))
    return figures["ctrl_active_ua"] * 1e-6, figures["ctrl_sleep_ua"] * 1e-6


def run_model():
    folder = run_folder().resolve()
    header = cycle_bench.env_file("SIGNOFF_HEADER")
    netlist = cycle_bench.env_file("SIGNOFF_NETLIST")
    temp_c = run_number("SIGNOFF_TEMP")
    supply = run_number("SIGNOFF_VDD")
    # signoff sets a seed for a mismatch sample and leaves it empty for the nominal run
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    seed = int(run_number("SIGNOFF_SEED")) if sample else 0
    if sample != is_mismatch_run(header):
        raise MeasureError("the seed and the header's model libraries disagree on whether this is a mismatch sample")

    # nominal parameters, mismatch off on every device
    nominal = subfolder(folder, "nominal")
    nominal_cells = nominal_netlist(netlist, nominal)
    temps, shape = core_shape(nominal, header, nominal_cells)
    nominal_model = tm.Vptat(temps, shape, channel_points(nominal, header, nominal_cells))
    slope = nominal_model.slope()
    noise_c = output_noise_c(subfolder(nominal, "noise"), header, nominal_cells, slope)

    # this run's netlist, a mismatch sample or the nominal one
    this_run = tm.Vptat(temps, shape, channel_points(subfolder(folder, "points"), header, netlist))
    result = tm.trim_errors(this_run, slope, noise_c, tm.noise_draws(seed))
    result["noise_c"] = noise_c
    result["slope_mv_per_k"] = slope * 1e3
    if sample:
        return result

    # transistor curve, compared and never fitted
    (sweep,) = run_deck("model_sweep", subfolder(folder, "sweep"), header, netlist, ["model_sweep.txt"])
    result["agreement_c"] = tm.agreement_c(this_run, sweep["temp-sweep"], sweep["vout"])

    # average current at 1 kHz
    # The channel's cycle and the controller on transistors are the two longest runs, and
    # share nothing, so they run side by side.
    with ThreadPoolExecutor(max_workers=2) as pool:
        channel = pool.submit(awake_current, subfolder(folder, "cycle"), header, netlist, temp_c, supply)
        controller = pool.submit(controller_current, subfolder(folder, "controller"), header, netlist)
        charge, awake, sleep = channel.result()
        ctrl_active, ctrl_sleep = controller.result()
    charge += ctrl_active * awake
    result["average_ua"] = tm.average_current(charge, awake, sleep + ctrl_sleep) * 1e6
    return result
