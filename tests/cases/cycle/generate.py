"""Writes the synthetic cycle tables in the folders here. Rerun after changing a case."""

import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SUPPLY = 1.2
VPTAT_DC = 0.2790
VOUT_DC = 0.2778
SLOPE = 0.80e-3
TEMP = 27.0
STOP_US = 86.5
GRID_US = 0.5
COLUMNS = ["time", "pd", "sample", "ready", "ot_flag", "vout", "cap", "vptat", "idda"]
SWEEP_COLUMNS = ["temp-sweep", "vptat"]
SWEEP_SPAN = (-40.0, 150.0)
SWEEP_STEP = 5.0

# PD fall, SAMPLE rise at 5 %, SAMPLE fall at 95 %, PD rise, in us
TIMES = ((4.0, 24.0, 25.0, 26.0), (41.0, 61.0, 62.0, 63.0))
CAP_RESET_US = 40.0
INRUSH = 40e-6
SAMPLE_CURRENT = 18e-6
SETTLING_CURRENT = 3e-6
ARMED_CURRENT = 4e-6
TAIL_CURRENT = 2e-6


@dataclass(frozen=True)
class Conversion:
    entry_us: float
    from_above: bool
    cap_error: float
    flag: float
    vout_offset: float = 0.0
    sampled: bool = True


@dataclass(frozen=True)
class Case:
    first: Conversion
    second: Conversion
    active: float
    sleep: float
    vptat_dc: float = VPTAT_DC
    vout_dc: float = VOUT_DC
    stop_us: float = STOP_US
    transient_vptat: float = None
    transient_vout: float = None
    # The DC sweep's least-squares slope (V/K), and that of the thresholds if they differ
    slope: float = SLOPE
    threshold_slope: float = None
    # Peak of a cubic bow in the sweep that leaves its least-squares line alone (V), the sweep's
    # span (C), and VPTAT of the whole sweep where the core is dead in it (V)
    bow: float = 0.0
    sweep_span: tuple = SWEEP_SPAN
    sweep_vptat: float = None


def band(case):
    """Half a C of the case's slope, the wake band."""
    return 0.5 * case.slope


def margin(case):
    """3 C of the thresholds' slope plus the 2 mV hysteresis."""
    return 3 * (case.threshold_slope or case.slope) + 2e-3


def sweep(case):
    """Temperatures and VPTAT of the DC sweep: the case's line through VPTAT_DC at 27 C, plus its bow.

    The bow is the part of a cube that is orthogonal to a line over the whole sweep, so the
    least-squares slope stays the case's while the slope between the ends or over a part does not.
    """
    low, high = case.sweep_span
    temps = np.arange(low, high + SWEEP_STEP / 2, SWEEP_STEP)
    middle = (temps - temps.mean()) / (high - low)
    cube = middle ** 3 - middle * np.sum(middle ** 4) / np.sum(middle ** 2)
    vptat = case.vptat_dc + case.slope * (temps - TEMP) + case.bow * cube / np.max(np.abs(cube))
    if case.sweep_vptat is not None:
        vptat = np.full(temps.size, case.sweep_vptat) + 1e-6 * temps
    return temps, vptat


def waveforms(case):
    """Return {column: (times in us, levels)} breakpoints of every piecewise-linear signal."""
    points = {name: [] for name in COLUMNS[1:] if name != "vptat"}

    def add(name, *pairs):
        points[name].extend(pairs)

    # operating point with PD forced low, then asleep
    add("pd", (0, 0), (0.1, 0), (0.11, SUPPLY))
    add("sample", (0, 0))
    add("ready", (0, 0))
    add("ot_flag", (0, 0))
    add("vout", (0, case.vout_dc), (0.1, case.vout_dc), (0.6, 0))
    add("cap", (0, 0))
    add("idda", (0, case.active), (0.1, case.active), (0.11, case.sleep))

    flag = 0.0
    held = 0.0
    for index, (conversion, (wake, sample_on, sample_off, sleep)) in enumerate(
            zip((case.first, case.second), TIMES)):
        final = case.vout_dc + conversion.vout_offset
        overshoot = final + (10 if conversion.from_above else -10) * band(case)

        # power-down release, with IDDA flat only from 3 to 0.5 us before SAMPLE
        add("pd", (wake - 0.01, SUPPLY), (wake + 0.01, 0), (sleep - 0.01, 0), (sleep + 0.01, SUPPLY))
        add("idda", (wake, case.sleep), (wake + 0.01, INRUSH), (wake + 1.5, case.active + SETTLING_CURRENT),
            (sample_on - 3.2, case.active + SETTLING_CURRENT), (sample_on - 3.0, case.active),
            (sample_on - 0.5, case.active), (sample_on - 0.3, case.active + ARMED_CURRENT))

        # VOUT is 10 bands out 0.9 us before it enters the band, and final 0.1 us after
        add("vout", (wake, 0), (wake + conversion.entry_us - 0.9, overshoot),
            (wake + conversion.entry_us + 0.1, final))

        # sample, with the edge kick on VOUT 50 ns ahead of the 5 % level
        if conversion.sampled:
            level = case.vptat_dc + conversion.cap_error
            add("sample", (sample_on - 0.001, 0), (sample_on + 0.019, SUPPLY),
                (sample_off - 0.001, SUPPLY), (sample_off + 0.019, 0))
            add("vout", (sample_on - 0.05, final), (sample_on, final - 2e-3),
                (sample_on + 0.05, final - 40e-3), (sample_on + 0.6, final))
            add("cap", (sample_on, held), (sample_on + 0.05, final - 30e-3), (sample_on + 0.6, level),
                (sample_off + 0.009, level), (sample_off + 0.019, level - 3e-3))
            add("idda", (sample_on, case.active + ARMED_CURRENT), (sample_on + 0.01, SAMPLE_CURRENT),
                (sample_on + 0.5, SAMPLE_CURRENT), (sample_on + 0.51, case.active))
            held = level - 3e-3

        # flag latched 0.2 us after PD rise, then the supply tail
        add("ot_flag", (sleep + 0.2, flag), (sleep + 0.21, conversion.flag))
        flag = conversion.flag
        add("ready", (sleep + 0.2, 0), (sleep + 0.21, SUPPLY))
        if index + 1 < len(TIMES):
            add("ready", (TIMES[index + 1][0] - 0.5, SUPPLY), (TIMES[index + 1][0] - 0.49, 0))
        add("vout", (sleep, final), (sleep + 0.5, 0))
        # The last tail ends just ahead of the sleep window, which then sees only the floor.
        tail = 12 if index + 1 < len(TIMES) else 19.3
        add("idda", (sleep, case.active), (sleep + 0.01, TAIL_CURRENT), (sleep + tail, case.sleep))

        # ADC reset between the conversions
        if index == 0:
            add("cap", (CAP_RESET_US, held), (CAP_RESET_US + 0.02, 0))
            held = 0.0

    for name in points:
        points[name].append((STOP_US, points[name][-1][1]))
    return {name: tuple(np.array(pair) for pair in zip(*pairs)) for name, pairs in points.items()}


def levels(case):
    """Return every column on the coarse grid plus all breakpoints, time in seconds."""
    breaks = waveforms(case)
    grid = [np.arange(0, case.stop_us, GRID_US), [case.stop_us]]
    grid += [times for times, _ in breaks.values()]
    time_us = np.unique(np.round(np.concatenate(grid), 6))
    time_us = time_us[time_us <= case.stop_us]
    columns = {"time": time_us * 1e-6}
    for name, (times, values) in breaks.items():
        assert np.all(np.diff(times) > 0), name
        columns[name] = np.interp(time_us, times, values)
    columns["vptat"] = columns["vout"] + (case.vptat_dc - case.vout_dc)
    if case.transient_vptat is not None:
        columns["vptat"] = np.full(time_us.size, case.transient_vptat)
    if case.transient_vout is not None:
        columns["vout"] = np.full(time_us.size, case.transient_vout)
    return columns


def table(header, rows):
    lines = [" ".join(header)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write(name, case, drop=(), drop_sweep=()):
    folder = HERE / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    columns = levels(case)
    names = [column for column in COLUMNS if column not in drop]
    (folder / "cycle_tran.txt").write_text(table(names, zip(*(columns[column] for column in names))))

    # ngspice takes the first vector as the scale, so vptat_dc is written twice
    reference = {"vptat_dc": case.vptat_dc, "vout_dc": case.vout_dc, "vth_low": case.vptat_dc - margin(case)}
    names = ["vptat_dc"] + [column for column in reference if column not in drop]
    (folder / "cycle_ref.txt").write_text(table(names, [[reference[column] for column in names]]))

    temps, vptat = sweep(case)
    columns = {"temp-sweep": temps, "vptat": vptat}
    names = [column for column in SWEEP_COLUMNS if column not in drop_sweep]
    (folder / "cycle_dc.txt").write_text(table(names, zip(*(columns[column] for column in names))))
    return folder


# both figures worst in the first conversion, VOUT from below there and from above in the second
NOMINAL = Case(first=Conversion(entry_us=6.5, from_above=False, cap_error=-0.6e-3, flag=SUPPLY),
               second=Conversion(entry_us=4.25, from_above=True, cap_error=0.28e-3, flag=0.0),
               active=12.5e-6, sleep=85e-9)
write("nominal", NOMINAL)

# both figures worst in the second conversion, with the signs and approaches reversed
SECOND_WORSE = Case(first=Conversion(entry_us=3.75, from_above=True, cap_error=0.4e-3, flag=SUPPLY),
                    second=Conversion(entry_us=8.6, from_above=False, cap_error=-1.0e-3, flag=0.0),
                    active=9.0e-6, sleep=0.42e-6)
write("second_worse", SECOND_WORSE)

# flag decisions
write("flag_first_wrong", replace(NOMINAL, first=replace(NOMINAL.first, flag=0.0)))
write("flag_second_wrong", replace(NOMINAL, second=replace(NOMINAL.second, flag=SUPPLY)))
write("flags_swapped", replace(NOMINAL, first=replace(NOMINAL.first, flag=0.0),
                               second=replace(NOMINAL.second, flag=SUPPLY)))
write("flag_mid_supply", replace(NOMINAL, first=replace(NOMINAL.first, flag=SUPPLY / 2)))

# 0.3 us of sleep to spare, then 0.2 us short
write("sleep_fits", replace(NOMINAL, stop_us=83.8))
write("early_end", replace(NOMINAL, stop_us=83.3))

# the core never started, and VOUT and CAP settle on its dead level
write("dead_core", replace(NOMINAL, vptat_dc=2.0e-3, vout_dc=2.1e-3,
                           first=replace(NOMINAL.first, cap_error=0.0),
                           second=replace(NOMINAL.second, cap_error=0.0)))

# the operating point found the running core, but the transient core stayed dead
write("dead_in_transient", replace(NOMINAL, transient_vptat=2.0e-3))

# the loop stayed dead in the transient, so the buffer is off while the core floats near its level
write("dead_buffer_in_transient", replace(NOMINAL, transient_vout=1.0e-3))

# VOUT stays 2.5 bands low in the second conversion
write("never_settles", replace(NOMINAL, second=replace(NOMINAL.second, vout_offset=-1.0e-3)))

# the first conversion has no SAMPLE pulse
write("first_unsampled", replace(NOMINAL, first=replace(NOMINAL.first, sampled=False)))

# broken tables
write("no_cap_column", NOMINAL, drop=("cap",))
write("no_vout_dc", NOMINAL, drop=("vout_dc",))
(write("no_reference", NOMINAL) / "cycle_ref.txt").unlink()
(write("no_transient", NOMINAL) / "cycle_tran.txt").unlink()
garbled = write("garbled", NOMINAL) / "cycle_tran.txt"
lines = garbled.read_text().splitlines()
lines[40] = lines[40].replace("e-0", "e-0.", 1)
garbled.write_text("\n".join(lines) + "\n")

# A sweep of 0.95 mV/K with a 2 mV bow, so 0.80 mV/K, the slope between the ends or that of a
# part of the sweep gives other figures; VOUT enters the band of 0.475 mV as in nominal.
STEEP = replace(NOMINAL, slope=0.95e-3, bow=2e-3)
write("steep_slope", STEEP)
# 0.70 mV/K, with second_worse's conversions
write("shallow_slope", replace(SECOND_WORSE, slope=0.70e-3, bow=-1.5e-3))

# the transient's thresholds came from 0.80 mV/K, but the run's sweep gives 0.95 mV/K
write("stale_thresholds", replace(STEEP, threshold_slope=SLOPE))

# broken sweeps
(write("no_sweep", STEEP) / "cycle_dc.txt").unlink()
garbled = write("garbled_sweep", STEEP) / "cycle_dc.txt"
lines = garbled.read_text().splitlines()
lines[10] = lines[10].replace("e-0", "e-0x", 1)
garbled.write_text("\n".join(lines) + "\n")
write("sweep_no_vptat", STEEP, drop_sweep=("vptat",))
write("sweep_to_100", replace(STEEP, sweep_span=(-40.0, 100.0)))
write("sweep_from_m20", replace(STEEP, sweep_span=(-20.0, 150.0)))
# the core is dead all through the sweep, though the transient's operating point found it running
write("dead_sweep", replace(STEEP, sweep_vptat=2.0e-3))
