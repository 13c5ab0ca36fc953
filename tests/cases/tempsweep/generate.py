"""Writes the synthetic tempsweep tables in this folder. Rerun after changing a case.

Every device sits at IC 0.1 with 0.4 V (saturated) or 0.07 V (conducting) of VDS,
except for the worst points named below. VPTAT is 0.93 mV/K times T plus a bow of
0.8 C, so the nonlinearity is known too. The ms_bows cases give VPTAT a known rise
and fall instead, and each MS device a VDS with its own tilt and bow.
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


def bowed_table(temps, bows):
    """VPTAT with 0.8, 0.85 and 0.9 mV/K below -10 C, up to 60 C and above, through
    0.25 V at 25 C; MS VDS of 0.4 V with a tilt of 0.1 mV/K per cell number and the
    given bows (V) at the ends of the sweep."""
    columns = table(temps, {})
    columns["vptat"] = (0.25 + 0.85e-3 * (temps - 25) - 0.05e-3 * np.minimum(temps + 10, 0)
                        + 0.05e-3 * np.maximum(temps - 60, 0))
    for cell, device_bow in enumerate(bows, start=1):
        device = f"ms{cell}"
        vds = 0.4 + 0.1e-3 * cell * (temps - 55) + device_bow * (temps - 55) ** 2 / WORST_SQUARE
        columns[f"vds_{device}"] = vds
        columns[f"id_{device}"] = drain_current(np.full(temps.size, 0.1), vds, temps, device)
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
write("starts_at_m30.txt", table(np.arange(-30, 150 + 1e-9, 5.0), {}))

# largest VDS bow on MS1 (1.5 mV), then on MS4 (-1.5 mV, a sag that only counts by size)
write("ms_bows_first.txt", bowed_table(TEMPS, (1.5e-3, -0.6e-3, 0.4e-3, 1.0e-3)))
write("ms_bows_last.txt", bowed_table(TEMPS, (1.0e-3, 0.4e-3, -0.6e-3, -1.5e-3)))
write("no_vds_ms3.txt", bowed_table(TEMPS, (1.5e-3, -0.6e-3, 0.4e-3, 1.0e-3)), leave_out=("vds_ms3",))

# a field that is not a number, and a last row cut off halfway
lines = (HERE / "worst_first.txt").read_text().splitlines()
fields = lines[20].split()
fields[5] = "1.2e-0x"
(HERE / "garbled.txt").write_text("\n".join(lines[:20] + [" ".join(fields)] + lines[21:]) + "\n")
(HERE / "cut_short.txt").write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:11])]) + "\n")
