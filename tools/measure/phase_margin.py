"""Phase margin of a loop gain that ngspice wrote as real and imaginary parts."""

import math
import sys
from pathlib import Path

import numpy as np

from tools.measure.wrdata import MeasureError, read_table, run_folder

TABLE = "loop_gain.txt"
COLUMNS = ("frequency", "loop_re", "loop_im")


def phase_margin(frequency, real, imag):
    """Return (pm_deg, ugf_hz, dc_gain_db) at the worst 0 dB crossing."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if frequency.size < 2 or loop.size != frequency.size:
        raise MeasureError("loop gain needs at least two points of equal length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(loop == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")

    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain starts under 0 dB ({gain_db[0]:.2f} dB)")

    # A loop that starts near -180 deg is positive feedback, so a margin against -180 means nothing.
    if abs(phase_deg[0]) > 135:
        raise MeasureError(f"loop gain starts at {phase_deg[0]:.1f} deg, not negative feedback")

    log_frequency = np.log10(frequency)
    crossings = []
    for index in np.flatnonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:])):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        at_log_f = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        at_phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
        crossings.append((180 + at_phase, 10**at_log_f))
    if not crossings:
        raise MeasureError(f"loop gain never crosses 0 dB (ends at {gain_db[-1]:.2f} dB)")

    pm_deg, ugf_hz = min(crossings)
    return pm_deg, ugf_hz, gain_db[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else TABLE
    path = Path(name)
    try:
        if not path.is_absolute():
            path = run_folder() / path
        table = read_table(path, COLUMNS)
        pm_deg, ugf_hz, dc_gain_db = phase_margin(*(table[column] for column in COLUMNS))
    except MeasureError as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in (pm_deg, ugf_hz, dc_gain_db)):
        print("phase_margin: result is not finite", file=sys.stderr)
        return 1

    print(f"pm_deg = {pm_deg:.3f}")
    print(f"ugf_mhz = {ugf_hz / 1e6:.6g}")
    print(f"dc_gain_db = {dc_gain_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
