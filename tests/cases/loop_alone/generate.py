"""Writes the synthetic loop_alone tables in this folder. Rerun after changing a case."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
OPERATING = 0.5e-6
VDDA = 1.2
HEADER = ["v-sweep", "i_1x", "i_8x", "vdda", "drive", "drain_1x"]


def write(name, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (HERE / name).write_text(" ".join(HEADER) + "\n" + "\n".join(rows) + "\n")


def sweep(name, ratio_of_share, low=1e-4, descending=True, drain_low=None):
    """8x currents from low x OPERATING to 4 x OPERATING, 40 points a decade.

    The operating point falls halfway between two points, where the 1x drain drops from
    1.1 V to 0.1 V. Above it the 1x current equals the 8x one, as in the bench.
    """
    exponents = np.arange(np.log10(low), np.log10(4) + 1e-9, 1 / 40)
    # shift the grid so OPERATING lies halfway between two points
    exponents = exponents + (0.5 / 40 - exponents[np.argmin(np.abs(exponents))])
    share = 10.0**exponents
    i_8x = OPERATING * share
    below = share < 1
    ratio = np.where(below, ratio_of_share(share), 1.0)
    i_1x = i_8x / ratio
    drain = np.where(below, 1.1, 0.1) if drain_low is None else drain_low(share)
    drive = 0.3 + 0.5 * np.sqrt(share)
    gate = np.log(share)
    columns = [gate, i_1x, i_8x, np.full(share.size, VDDA), drive, drain]
    if descending:
        columns = [column[::-1] for column in columns]
    write(name, columns)


# the ratio falls from 1.45 at zero current to 1.15 at half the operating current
sweep("declining.txt", lambda share: 1 + 0.3 * (1 - share))
sweep("declining_rising_sweep.txt", lambda share: 1 + 0.3 * (1 - share), descending=False)

# a dip to 1.05 near a twentieth of the operating current, and one near a five-hundredth
sweep("dip_high.txt", lambda share: 1 + 0.3 * (1 - share) - 0.25 * np.exp(-((np.log10(share) + 1.3) / 0.05)**2))
sweep("dip_low.txt", lambda share: 1 + 0.3 * (1 - share) - 0.35 * np.exp(-((np.log10(share) + 2.7) / 0.05)**2))

# below the window the ratio may sink, as leakage takes over
sweep("leaky_tail.txt", lambda share: np.where(share < 5e-4, 0.5, 1 + 0.3 * (1 - share)))

# the sweep stops at a hundredth of the operating current
sweep("short.txt", lambda share: 1 + 0.3 * (1 - share), low=1e-2)

# the 1x drain never leaves VDDA, and one where it is low at every current
sweep("no_operating_point.txt", lambda share: 1 + 0.3 * (1 - share), drain_low=lambda share: 1.1 + 0 * share)
sweep("dead.txt", lambda share: 1 + 0.3 * (1 - share), drain_low=lambda share: 0.1 + 0 * share)

(HERE / "garbled.txt").write_text(" ".join(HEADER) + "\n0.1 1e-7 1.2e-7 1.2 0.5 1.1\n0.2 1e-7 1.3e-7 1.2 0.5-0.1 1.1\n")
(HERE / "no_drain.txt").write_text(
    "\n".join(" ".join(line.split()[:-1]) for line in (HERE / "declining.txt").read_text().splitlines()) + "\n")
