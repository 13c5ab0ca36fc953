"""Writes the synthetic start-up tables in this folder. Rerun after changing a case."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SLOPE = 0.93e-3
KELVIN = 273.15
FINAL = SLOPE * (27 + KELVIN)
BAND = 0.5 * SLOPE
RAMP_END = 100e-6


def write(name, header, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (HERE / name).write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def transient(name, offset_of_us, stop_us=140, final=FINAL):
    """Write VPTAT as FINAL plus offset_of_us(t in us) after the ramp, 0.3 x supply during it."""
    time_us = np.round(np.arange(0, stop_us + 1e-9, 0.1), 9)
    supply = 1.2 * np.clip(time_us / 100, 0, 1)
    vptat = np.where(time_us < 100, 0.3 * supply, final + offset_of_us(time_us))
    write(name, ["time", "vptat", "vptat_dc", "vdda"],
          [time_us * 1e-6, vptat, np.full(time_us.size, final), supply])


def ramp_to_zero(time_us, begin, end, height):
    """height at begin, falling linearly to 0 at end, 0 afterwards."""
    return height * np.clip((end - time_us) / (end - begin), 0, 1)


def bump(time_us, begin, peak, end, height):
    rising = np.clip((time_us - begin) / (peak - begin), 0, 1)
    falling = np.clip((end - time_us) / (end - peak), 0, 1)
    return height * np.minimum(rising, falling)


# from 10 bands below, linear to the DC value at 110 us: enters at 109 us
transient("from_below.txt", lambda t: ramp_to_zero(t, 100, 110, -10 * BAND))

# from 10 bands above, linear to the DC value at 115 us: enters at 113.5 us
transient("from_above.txt", lambda t: ramp_to_zero(t, 100, 115, 10 * BAND))

# inside the band from the ramp's end on
transient("settled.txt", lambda t: 0.4 * BAND + 0 * t)

# 2 bands below to the end
transient("never.txt", lambda t: -2 * BAND + 0 * t)

# enters at 109 us, leaves from 130 us on
transient("leaves.txt", lambda t: ramp_to_zero(t, 100, 110, -10 * BAND) + 4 * BAND * np.clip((t - 130) / 2, 0, 1))

# enters at 109 us, a 1 mV bump from 115 to 120 us, last entry at 118.8375 us
transient("reenters.txt", lambda t: ramp_to_zero(t, 100, 110, -10 * BAND) + bump(t, 115, 117.5, 120, 1e-3))

# the core never ran, and the DC value is dead too
transient("dead.txt", lambda t: -FINAL + 0 * t, final=0.0)

# the transient stopped at 120 us
transient("early_end.txt", lambda t: ramp_to_zero(t, 100, 110, -10 * BAND), stop_us=120)

temps = np.arange(-40, 150 + 1e-9, 5.0)
write("temp_nominal.txt", ["temp-sweep", "vptat"], [temps, SLOPE * (temps + KELVIN)])
write("temp_half_slope.txt", ["temp-sweep", "vptat"], [temps, FINAL + SLOPE / 2 * (temps - 27)])

(HERE / "garbled.txt").write_text("time vptat vptat_dc vdda\n0 0 0.279 0\n1e-6 0.27.9 0.279 1.2\n")
(HERE / "no_dc_value.txt").write_text(
    "\n".join(line.rsplit(" ", 2)[0] if index else "time vptat"
              for index, line in enumerate((HERE / "from_below.txt").read_text().splitlines())) + "\n")

# kick and loop currents at the operating point (point 0) and at the end of the run (point 1)
write("kick_small.txt", ["point", "i_kick", "i_loop"], [[0, 1], [-2e-13, -5e-13], [5e-7, 5e-7]])
write("kick_worst_first.txt", ["point", "i_kick", "i_loop"], [[0, 1], [-2e-9, -1e-10], [5e-7, 5e-7]])
write("kick_worst_last.txt", ["point", "i_kick", "i_loop"], [[0, 1], [-1e-10, 2e-9], [5e-7, 5e-7]])
write("kick_dead_loop.txt", ["point", "i_kick", "i_loop"], [[0, 1], [-1e-6, -1e-6], [0, 0]])
(HERE / "kick_garbled.txt").write_text("point i_kick i_loop\n0 -1e-12 5e-7\n1 -1e-12\n")
