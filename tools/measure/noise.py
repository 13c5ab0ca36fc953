"""Sampled noise of the channel from .noise on the sample capacitor, in C of the slope fitted over -40 to 150 C, and the rppd resistor's noise against 4kTR."""

import argparse
import math
import sys

import numpy as np

from tools.measure import ptat
from tools.measure.wrdata import MeasureError, print_figures, read_table, run_folder

BOLTZMANN = 1.380649e-23
BAND = (1e3, 10e9)
RESISTOR_FREQUENCY = 1e6
TEMP_RANGE = (-40.0, 150.0)
EDGE_TOLERANCE = 1e-6

TEMP_TABLE = "noise_temp.txt"
OP_TABLE = "noise_op.txt"
VOUT_TABLE = "noise_vout.txt"
CAP_TABLE = "noise_cap.txt"
RESISTOR_TABLE = "noise_resistor.txt"


def _spectrum(table, what):
    frequency = np.asarray(table["frequency"], dtype=float)
    density = np.asarray(table["density"], dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: the frequency does not rise from point to point")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError(f"{what}: a frequency or noise density is zero or negative")
    return frequency, density


def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """RMS noise (V) of a density in V/sqrt(Hz) from low to high.

    The power density is taken as a power law between points, as ngspice integrates it,
    so a white or 1/f stretch comes out exactly.
    """
    frequency, density = _spectrum({"frequency": frequency, "density": density}, "spectrum")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")

    # clip to the band, with the density interpolated on the power law at each edge
    power = density ** 2
    log_f, log_p = np.log(frequency), np.log(power)
    edges = np.log([max(low, frequency[0]), min(high, frequency[-1])])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    log_f = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    log_p = np.interp(log_f, np.log(frequency), np.log(power))

    total = 0.0
    for index in range(1, log_f.size):
        start, ratio = math.exp(log_f[index - 1]), math.exp(log_f[index] - log_f[index - 1])
        exponent = (log_p[index] - log_p[index - 1]) / (log_f[index] - log_f[index - 1])
        if abs(exponent + 1) < 1e-9:
            total += math.exp(log_p[index - 1]) * start * math.log(ratio)
        else:
            total += math.exp(log_p[index - 1]) * start * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(total)


def ktc(temp_c, capacitance):
    """kT/C noise (V rms) of a capacitor at temp_c."""
    if not capacitance > 0:
        raise MeasureError(f"sample capacitance {capacitance:g} F is not positive")
    return math.sqrt(BOLTZMANN * (temp_c + ptat.KELVIN) / capacitance)


def operating_point(table):
    """Temperature, sample capacitance and test resistance of the run, with the core checked alive."""
    point = {name: table[name][0] for name in ("temp_c", "vptat_op", "c_sample", "r_test")}
    ptat.check_alive(point["vptat_op"], point["temp_c"])
    if not point["r_test"] > 0:
        raise MeasureError(f"test resistance {point['r_test']:g} ohm is not positive")
    return point


def resistor_ratio(table, temp_c, resistance, frequency=RESISTOR_FREQUENCY):
    """Noise power density of the test resistor at frequency over 4kTR."""
    frequencies, density = _spectrum(table, "resistor spectrum")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"resistor spectrum covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                           f"not {frequency:g} Hz")
    power = math.exp(np.interp(math.log(frequency), np.log(frequencies), 2 * np.log(density)))
    return power / (4 * BOLTZMANN * (temp_c + ptat.KELVIN) * resistance)


def _read(folder, name, columns, min_rows=1):
    return read_table(folder / name, columns, min_rows=min_rows)


def noise_volts(folder):
    """Integrated circuit noise at VOUT and kT/C of the sample capacitor, both in V rms,
    from a run folder of benches/noise.spice."""
    point = operating_point(_read(folder, OP_TABLE, ["temp_c", "vptat_op", "c_sample", "r_test"]))
    vout = _read(folder, VOUT_TABLE, ["frequency", "density"], min_rows=10)
    return integrate(vout["frequency"], vout["density"]), ktc(point["temp_c"], point["c_sample"])


def sampled_volts(folder):
    """Integrated noise on the sample capacitor (V rms), the noise of one sampled reading,
    from a run folder of benches/noise.spice.

    The load's resistor and switch already give the capacitor its kT/C through the
    passive RC, so nothing is added to this figure.
    """
    operating_point(_read(folder, OP_TABLE, ["temp_c", "vptat_op", "c_sample", "r_test"]))
    cap = _read(folder, CAP_TABLE, ["frequency", "density"], min_rows=10)
    return integrate(cap["frequency"], cap["density"])


def figures(folder):
    sweep = _read(folder, TEMP_TABLE, ["temp-sweep", "vptat"], min_rows=10)
    ptat.check_sweep(sweep["temp-sweep"], sweep["vptat"], *TEMP_RANGE)
    slope, _ = ptat.fit_line(sweep["temp-sweep"], sweep["vptat"])

    point = operating_point(_read(folder, OP_TABLE, ["temp_c", "vptat_op", "c_sample", "r_test"]))
    sampled = sampled_volts(folder)
    circuit, sampled_ktc = noise_volts(folder)
    resistor = _read(folder, RESISTOR_TABLE, ["frequency", "density"], min_rows=2)
    return {
        "noise_c": sampled / slope,
        "noise_vout_c": math.hypot(circuit, sampled_ktc) / slope,
        "noise_uv": circuit * 1e6,
        "ktc_uv": sampled_ktc * 1e6,
        "slope_mv_per_k": slope * 1e3,
        "cap_noise_uv": sampled * 1e6,
        "resistor_noise_ratio": resistor_ratio(resistor, point["temp_c"], point["r_test"]),
    }


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        result = figures(run_folder())
    except (MeasureError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
