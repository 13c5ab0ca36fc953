"""Writes the synthetic tempsweep tables in this folder. Rerun after changing a case.

Every device sits at IC 0.1 with 0.4 V (saturated) or 0.07 V (conducting) of VDS,
except for the worst points named below. VPTAT is 0.93 mV/K times T plus a bow of
0.8 C, so the nonlinearity is known too.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
SLOPE = 0.93e-3
BOW_C = 0.8
WORST_SQUARE = 95**2 - 25 * 19 * 20 / 3

# specific current per square of the lv nMOS, tt, at -40, 27 and 150 C
SPECIFIC = (7.239e-07, 8.006e-07, 8.242e-07)
WIDTH_OVER_LENGTH = {"mc1": 10, "ms1": 80, "mc2": 10, "ms2": 10, "mc3": 10, "ms3": 10,
                     "mc4": 10, "ms4": 10, "mb1": 4, "mb2": 32}
SATURATED = ("ms1", "ms2", "ms3", "ms4", "mb1", "mb2")


def drain_current(ic, vds, temps, device):
    ut = BOLTZMANN_OVER_Q * (temps + KELVIN)
    specific = np.interp(temps, (-40, 27, 150), SPECIFIC)
    return ic * specific * WIDTH_OVER_LENGTH[device] * (1 - np.exp(-vds / ut))


def table(temps, worst):
    """worst: {(column, row): (vds, ic)} replaces VDS and IC of one device at one row."""
    columns = {"temp-sweep": temps,
               "vptat": SLOPE * (temps + KELVIN) + BOW_C * SLOPE / WORST_SQUARE * (temps - 55) ** 2}
    for device in WIDTH_OVER_LENGTH:
        vds = np.full(temps.size, 0.4 if device in SATURATED else 0.07)
        ic = np.full(temps.size, 0.1)
        for (name, row), (new_vds, new_ic) in worst.items():
            if name == device:
                vds[row], ic[row] = new_vds, new_ic
        columns[f"vds_{device}"] = vds
        columns[f"id_{device}"] = drain_current(ic, vds, temps, device)
    return columns


def write(name, columns, leave_out=()):
    names = [key for key in columns if key not in leave_out]
    rows = [" ".join(f"{columns[key][index]:.12e}" for key in names) for index in range(len(columns["temp-sweep"]))]
    (HERE / name).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


TEMPS = np.arange(-40, 150 + 1e-9, 5.0)

# lowest VDS/Ut on MS1 at -40 C (0.05 V), the next on MB2 at 150 C (0.12 V);
# highest IC on MC1 at -40 C (0.6), the next on MB2 at 150 C (0.4)
write("worst_first.txt", table(TEMPS, {("ms1", 0): (0.05, 0.1), ("mc1", 0): (0.07, 0.6),
                                       ("mb2", -1): (0.12, 0.4)}))

# the same with the order swapped: MS1 0.08 V at -40 C, MB2 0.1 V and IC 0.6 at 150 C
write("worst_last.txt", table(TEMPS, {("ms1", 0): (0.08, 0.1), ("mc1", 0): (0.07, 0.4),
                                      ("mb2", -1): (0.1, 0.6)}))

write("no_id_mb2.txt", table(TEMPS, {}), leave_out=("id_mb2",))
write("stops_at_100.txt", table(np.arange(-40, 100 + 1e-9, 5.0), {}))

# a field that is not a number, and a last row cut off halfway
lines = (HERE / "worst_first.txt").read_text().splitlines()
fields = lines[20].split()
fields[5] = "1.2e-0x"
(HERE / "garbled.txt").write_text("\n".join(lines[:20] + [" ".join(fields)] + lines[21:]) + "\n")
(HERE / "cut_short.txt").write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:11])]) + "\n")
