"""Writes the synthetic buffer_offset tables in this folder. Rerun after changing a case.

VPTAT is 0.93 mV/K times T. The offset runs straight between the corners listed in
OFFSET_POINTS, so every figure falls on a point of the sweep.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
KELVIN = 273.15
SLOPE = 0.93e-3

# offset (V) at -40, 0, 25, 100 and 150 C: lowest at 0 C, highest at 100 C
OFFSET_POINTS = ((-40, 0.2e-3), (0, 0.1e-3), (25, 0.3e-3), (100, 0.5e-3), (150, 0.45e-3))


def table(temps, sign=1.0):
    points, values = zip(*OFFSET_POINTS)
    return {"temp-sweep": temps, "vptat": SLOPE * (temps + KELVIN),
            "offset": sign * np.interp(temps, points, values)}


def write(name, columns, leave_out=()):
    names = [key for key in columns if key not in leave_out]
    rows = [" ".join(f"{columns[key][index]:.12e}" for key in names) for index in range(len(columns["temp-sweep"]))]
    (HERE / name).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


TEMPS = np.arange(-40, 150 + 1e-9, 5.0)

write("highest_last.txt", table(TEMPS))

# the same offset negated, so the highest point comes first and the offset at 25 C is negative
write("highest_first.txt", table(TEMPS, sign=-1.0))

write("no_offset.txt", table(TEMPS), leave_out=("offset",))
write("stops_at_100.txt", table(np.arange(-40, 100 + 1e-9, 5.0)))
write("starts_at_m30.txt", table(np.arange(-30, 150 + 1e-9, 5.0)))

# the core dead at 80 C only, as a failed operating point leaves it
dead = table(TEMPS)
dead["vptat"][24] = 0.0
write("dead_at_80.txt", dead)

# a field that is not a number
lines = (HERE / "highest_last.txt").read_text().splitlines()
fields = lines[20].split()
fields[2] = "3.0e-0x"
(HERE / "garbled.txt").write_text("\n".join(lines[:20] + [" ".join(fields)] + lines[21:]) + "\n")
