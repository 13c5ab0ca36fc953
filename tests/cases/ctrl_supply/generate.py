"""Writes the synthetic ctrl_gates tables in this folder. Rerun after changing a case."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
HEADER = ["time", "pd", "iddd"]
VDD = 1.2
LEAKAGE = 10e-9
SPIKE = 40e-9
PD_DELAY = 0.1e-6
PD_EDGE = 20e-9

# Charge of each rising and falling clock edge, in sleep and while awake, and of the edge
# that sees START
SLEEP_RISE = 0.1e-12
SLEEP_FALL = 0.05e-12
AWAKE_RISE = 1.0e-12
AWAKE_FALL = 0.5e-12
START_RISE = 0.3e-12


def write(name, columns, header=HEADER):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (HERE / name).write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def spike(time, start, charge):
    """A triangle of SPIKE width from start, 10 ns up and 30 ns down, holding charge."""
    peak = 2 * charge / SPIKE
    rising = np.clip((time - start) / 10e-9, 0, 1)
    falling = np.clip((start + SPIKE - time) / 30e-9, 0, 1)
    return peak * np.minimum(rising, falling)


def controller(name, period=1e-6, wake=55, back=80, stop=83, sign=1, pd_start=VDD):
    """Clock edges rise at (k + 0.5) period and fall at (k + 1) period.

    The edge at (wake - 0.5) periods sees START, PD falls PD_DELAY after the edge at
    (wake + 0.5) periods and rises PD_DELAY after the edge at (back + 0.5) periods.
    None for wake leaves PD high, None for back leaves it low.
    """
    rising = (np.arange(int(stop)) + 0.5) * period
    falling = (np.arange(int(stop)) + 1.0) * period
    marks = [np.arange(0, stop * period, period / 4)]
    for edge in np.concatenate((rising, falling)):
        marks.append(edge + np.array([0, 10e-9, SPIKE]))
    fall = rise = None
    if wake is not None:
        fall = (wake + 0.5) * period + PD_DELAY
        marks.append(np.array([fall - PD_EDGE / 2, fall + PD_EDGE / 2]))
        if back is not None:
            rise = (back + 0.5) * period + PD_DELAY
            marks.append(np.array([rise - PD_EDGE / 2, rise + PD_EDGE / 2]))
    time = np.unique(np.round(np.concatenate(marks + [[stop * period]]), 15))
    time = time[time <= stop * period]

    first = (wake + 0.5) * period if wake is not None else np.inf
    last = (back + 0.5) * period if back is not None else np.inf

    def awake(edge):
        return first - 1e-12 < edge < last + 1e-12

    current = np.full(time.size, LEAKAGE)
    for edge in rising:
        if wake is not None and abs(edge - (wake - 0.5) * period) < 1e-12:
            charge = START_RISE
        else:
            charge = AWAKE_RISE if awake(edge) else SLEEP_RISE
        current += spike(time, edge, charge)
    for edge in falling:
        current += spike(time, edge, AWAKE_FALL if awake(edge) else SLEEP_FALL)

    pd = np.full(time.size, pd_start)
    if fall is not None:
        pd = pd - VDD * np.clip((time - fall + PD_EDGE / 2) / PD_EDGE, 0, 1)
    if rise is not None:
        pd = pd + VDD * np.clip((time - rise + PD_EDGE / 2) / PD_EDGE, 0, 1)
    write(name, [time, pd, sign * current])


# 1 MHz, 51 whole periods of sleep, 25 us awake
controller("nominal.txt")

# 500 kHz, the same edges
controller("slow_clock.txt", period=2e-6)

# the current as the supply source sees it
controller("sign_swapped.txt", sign=-1)

# PD stays high, low from the start, or low to the end
controller("never_wakes.txt", wake=None)
controller("starts_awake.txt", pd_start=0.0, wake=None)
controller("stays_awake.txt", back=None)

# START seen at 9.5 us leaves 6 whole periods of sleep
controller("short_sleep.txt", wake=10, back=35, stop=38)

# no current column
write("no_current.txt", [np.arange(20) * 1e-7, np.full(20, VDD)], header=["time", "pd"])

(HERE / "garbled.txt").write_text(
    "time pd iddd\n0.0 1.2 1e-8\n1e-7 1.2 1e-8\n2e-7 1.2 nan0x\n" +
    "".join(f"{k}e-7 1.2 1e-8\n" for k in range(3, 20)))
