"""Writes the synthetic line tables in this folder. Rerun after changing a case."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SLOPE = 0.93e-3
KELVIN = 273.15
AT_27 = SLOPE * (27 + KELVIN)


def write(name, header, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (HERE / name).write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


LOOP = 0.5e-6


def loop_rising(supply):
    """The loop current rises 1 % over 1.08 to 1.32 V."""
    return LOOP * (1 + 0.01 * (supply - 1.08) / 0.24)


def supply_sweep(name, vptat_of_supply, high=1.32, loop_of_supply=loop_rising):
    supply = np.round(np.arange(1.08, high + 1e-9, 0.01), 6)
    write(name, ["v-sweep", "vptat", "i_loop"], [supply, vptat_of_supply(supply), loop_of_supply(supply)])


def temp_sweep(name, vptat_of_temp, high=150):
    temps = np.arange(-40, high + 1e-9, 5.0)
    write(name, ["temp-sweep", "vptat"], [temps, vptat_of_temp(temps)])


# 0.47 mV over the supply range, rising, and the same spread falling
supply_sweep("spread_rising.txt", lambda v: AT_27 + 0.47e-3 * (v - 1.08) / 0.24)
supply_sweep("spread_falling.txt", lambda v: AT_27 + 0.47e-3 * (1.32 - v) / 0.24)

# extremes inside the sweep, 0.3 mV above at 1.10 V and 0.17 mV below at 1.30 V
supply_sweep("spread_inside.txt",
             lambda v: AT_27 + np.where(np.isclose(v, 1.10), 0.3e-3, 0) - np.where(np.isclose(v, 1.30), 0.17e-3, 0))

supply_sweep("short_supply.txt", lambda v: AT_27 + 0.1e-3 * (v - 1.08), high=1.2)
supply_sweep("dead_supply.txt", lambda v: 0 * v)
supply_sweep("dies_low.txt", lambda v: np.where(v < 1.1, 0.02, AT_27))

# loop current 1.2 % falling, a 2 % peak at 1.20 V, and one dead at 1.08 V
supply_sweep("loop_falling.txt", lambda v: AT_27 + 0 * v, loop_of_supply=lambda v: LOOP * (1 + 0.012 * (1.32 - v) / 0.24))
supply_sweep("loop_peak.txt", lambda v: AT_27 + 0 * v, loop_of_supply=lambda v: LOOP * (1 + np.where(np.isclose(v, 1.2), 0.02, 0)))
supply_sweep("loop_dead.txt", lambda v: AT_27 + 0 * v, loop_of_supply=lambda v: np.where(np.isclose(v, 1.08), 0, LOOP))

temp_sweep("temp_nominal.txt", lambda t: SLOPE * (t + KELVIN))
temp_sweep("temp_half_slope.txt", lambda t: AT_27 + SLOPE / 2 * (t - 27))
temp_sweep("temp_dead.txt", lambda t: 0 * t)
temp_sweep("temp_to_100.txt", lambda t: SLOPE * (t + KELVIN), high=100)
temp_sweep("temp_falling.txt", lambda t: AT_27 - SLOPE / 4 * (t - 27))

(HERE / "garbled.txt").write_text("v-sweep vptat i_loop\n1.08 0.279 5e-7\n1.09 nan-ish 5e-7\n1.10 0.279 5e-7\n")
(HERE / "no_loop_current.txt").write_text(
    "\n".join(" ".join(line.split()[:2]) for line in (HERE / "spread_rising.txt").read_text().splitlines()) + "\n")
