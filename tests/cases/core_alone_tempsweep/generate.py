"""Writes the synthetic core_alone_tempsweep tables in this folder. Rerun after changing a case.

VPTAT is 0.93 mV/K times T plus a quadratic bow that has no part along 1 or T on the
sweep's points, so the least-squares line is exactly 0.93 mV/K times T and the
nonlinearity is the bow's largest magnitude over the slope.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
KELVIN = 273.15
SLOPE = 0.93e-3
BOW_C = 0.5


def bowed(temps, bow_c):
    basis = np.vstack([np.ones_like(temps), temps]).T
    square = temps**2
    bow = square - basis @ np.linalg.lstsq(basis, square, rcond=None)[0]
    bow *= bow_c * SLOPE / np.max(np.abs(bow))
    return {"temp-sweep": temps, "vptat": SLOPE * (temps + KELVIN) + bow}


def write(name, columns):
    names = list(columns)
    rows = [" ".join(f"{columns[key][index]:.12e}" for key in names) for index in range(len(columns["temp-sweep"]))]
    (HERE / name).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


TEMPS = np.arange(-40, 150 + 1e-9, 5.0)

write("straight.txt", bowed(TEMPS, 0.0))
write("bow_half_c.txt", bowed(TEMPS, BOW_C))
write("stops_at_100.txt", bowed(np.arange(-40, 100 + 1e-9, 5.0), BOW_C))

# the core dead at 80 C only, as a failed operating point leaves it
dead = bowed(TEMPS, BOW_C)
dead["vptat"][24] = 0.0
write("dead_at_80.txt", dead)

# a flat line, a core that never ran
flat = bowed(TEMPS, 0.0)
flat["vptat"][:] = 0.3
write("flat.txt", flat)
