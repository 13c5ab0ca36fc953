"""Writes the synthetic noise run folders here. Rerun after changing a case.

The nominal run is at 150 C with VPTAT at 0.93 mV/K times T, 2 pF and 1 kohm. VOUT's
density is 100 nV/sqrt(Hz) from 100 kHz to 1 MHz, rises as 1/f below and falls as
1/f^2 above, and the capacitor's is 20 nV/sqrt(Hz) up to 10 MHz, falling as 1/f^2
above. Every bend lies on a point of the grid, so the integrals are exact.
"""

import math
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SLOPE = 0.93e-3
TEMP = 150.0
CAPACITANCE = 2e-12
RESISTANCE = 1e3

WHITE = 100e-9
FLICKER_CORNER = 1e5
POLE = 1e6
CAP_WHITE = 20e-9
CAP_POLE = 1e7


def grid(low, high, per_decade=20):
    decades = round(math.log10(high / low))
    return low * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


def vout_density(frequency, white=WHITE):
    power = white ** 2 * np.where(frequency < FLICKER_CORNER, FLICKER_CORNER / frequency, 1.0)
    power = np.where(frequency > POLE, white ** 2 * (POLE / frequency) ** 2, power)
    return np.sqrt(power)


def cap_density(frequency, white=CAP_WHITE):
    return white * np.where(frequency > CAP_POLE, CAP_POLE / frequency, 1.0)


def resistor_density(frequency, share=1.0, temp=TEMP):
    # a 1/f part with a 100 Hz corner, which the 1 MHz reading must not see
    return np.sqrt(share * 4 * BOLTZMANN * (temp + KELVIN) * RESISTANCE * (1 + 100 / frequency))


def sweep(slope=SLOPE, low=-40.0, high=150.0):
    temps = np.arange(low, high + 1e-9, 5.0)
    return {"temp-sweep": temps, "vptat": slope * (temps + KELVIN)}


def nominal():
    vout = grid(1e3, 1e10)
    cap = grid(1e3, 1e10)
    resistor = grid(1e3, 1e8, 10)
    return {
        "noise_temp.txt": sweep(),
        "noise_op.txt": {"vdda": [1.2], "temp_c": [TEMP], "vptat_op": [SLOPE * (TEMP + KELVIN)],
                         "c_sample": [CAPACITANCE], "r_test": [RESISTANCE]},
        "noise_vout.txt": {"frequency": vout, "density": vout_density(vout)},
        "noise_cap.txt": {"frequency": cap, "density": cap_density(cap)},
        "noise_resistor.txt": {"frequency": resistor, "density": resistor_density(resistor)},
    }


def write(case, tables, leave_out=()):
    folder = HERE / case
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    for name, columns in tables.items():
        if name in leave_out:
            continue
        names = list(columns)
        rows = zip(*(np.atleast_1d(np.asarray(columns[key], dtype=float)) for key in names))
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
        (folder / name).write_text(text + "\n")


write("nominal", nominal())

# twice the power density at VOUT
doubled = nominal()
doubled["noise_vout.txt"]["density"] = vout_density(doubled["noise_vout.txt"]["frequency"], WHITE * math.sqrt(2))
write("vout_doubled", doubled)

# twice the power density on the capacitor
cap_doubled = nominal()
cap_doubled["noise_cap.txt"]["density"] = cap_density(cap_doubled["noise_cap.txt"]["frequency"], CAP_WHITE * math.sqrt(2))
write("cap_doubled", cap_doubled)

# the sweep at 1.2 times the slope, as high as a running core may go
steep = nominal()
steep["noise_temp.txt"] = sweep(1.2 * SLOPE)
steep["noise_op.txt"]["vptat_op"] = [1.2 * SLOPE * (TEMP + KELVIN)]
write("steep_slope", steep)

# VOUT and the capacitor from 10 Hz to 100 GHz with a large density outside the band,
# which must not count
wide = nominal()
frequency = grid(10, 1e11)
outside = (frequency < 1e3) | (frequency > 1e10)
wide["noise_vout.txt"] = {"frequency": frequency,
                          "density": np.where(outside, 1e-3, vout_density(frequency))}
wide["noise_cap.txt"] = {"frequency": frequency,
                         "density": np.where(outside, 1e-3, cap_density(frequency))}
write("wide_band", wide)

# a kit resistor that gives half of 4kTR, and one that is silent
half_resistor = nominal()
half_resistor["noise_resistor.txt"]["density"] = resistor_density(half_resistor["noise_resistor.txt"]["frequency"], 0.5)
write("resistor_half", half_resistor)
silent = nominal()
silent["noise_resistor.txt"]["density"] = np.full(silent["noise_resistor.txt"]["frequency"].size, 1e-15)
write("resistor_silent", silent)

# at -40 C with 4 pF, the core still running
cold = nominal()
cold["noise_op.txt"].update(temp_c=[-40.0], vptat_op=[SLOPE * (KELVIN - 40)], c_sample=[4e-12])
cold["noise_resistor.txt"]["density"] = resistor_density(cold["noise_resistor.txt"]["frequency"], temp=-40.0)
write("cold_4pf", cold)

# failures
write("no_vout", nominal(), leave_out=("noise_vout.txt",))
write("no_op", nominal(), leave_out=("noise_op.txt",))
write("no_sweep", nominal(), leave_out=("noise_temp.txt",))
write("no_cap", nominal(), leave_out=("noise_cap.txt",))

stops_early = nominal()
stops_early["noise_vout.txt"] = {key: values[:141 - 20] for key, values in stops_early["noise_vout.txt"].items()}
write("vout_to_1ghz", stops_early)

cap_stops_early = nominal()
cap_stops_early["noise_cap.txt"] = {key: values[:141 - 20] for key, values in cap_stops_early["noise_cap.txt"].items()}
write("cap_to_1ghz", cap_stops_early)

sweep_short = nominal()
sweep_short["noise_temp.txt"] = sweep(low=-40.0, high=100.0)
write("sweep_to_100", sweep_short)

dead_op = nominal()
dead_op["noise_op.txt"]["vptat_op"] = [0.0]
write("dead_op", dead_op)

dead_in_sweep = nominal()
dead_in_sweep["noise_temp.txt"]["vptat"][24] = 0.0
write("dead_at_80", dead_in_sweep)

write("garbled", nominal())
lines = (HERE / "garbled" / "noise_vout.txt").read_text().splitlines()
fields = lines[40].split()
fields[1] = "1.0e-0x"
lines[40] = " ".join(fields)
(HERE / "garbled" / "noise_vout.txt").write_text("\n".join(lines) + "\n")

write("garbled_cap", nominal())
lines = (HERE / "garbled_cap" / "noise_cap.txt").read_text().splitlines()
fields = lines[40].split()
fields[1] = "2.0e-0x"
lines[40] = " ".join(fields)
(HERE / "garbled_cap" / "noise_cap.txt").write_text("\n".join(lines) + "\n")
