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


def supply_sweep(name, vptat_of_supply, high=1.32):
    supply = np.round(np.arange(1.08, high + 1e-9, 0.01), 6)
    write(name, ["v-sweep", "vptat"], [supply, vptat_of_supply(supply)])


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

temp_sweep("temp_nominal.txt", lambda t: SLOPE * (t + KELVIN))
temp_sweep("temp_half_slope.txt", lambda t: AT_27 + SLOPE / 2 * (t - 27))
temp_sweep("temp_dead.txt", lambda t: 0 * t)
temp_sweep("temp_to_100.txt", lambda t: SLOPE * (t + KELVIN), high=100)
temp_sweep("temp_falling.txt", lambda t: AT_27 - SLOPE / 4 * (t - 27))

(HERE / "garbled.txt").write_text("v-sweep vptat\n1.08 0.279\n1.09 nan-ish\n1.10 0.279\n")
