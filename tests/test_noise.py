import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.measure import noise
from tools.measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"

# Known answers of the generated runs: VOUT 153.636 uV from 1 kHz to 10 GHz
# (1e-14 V^2/Hz times 1e5 ln 100 + 9e5 + 1e6 (1 - 1e-4) Hz), kT/C of 2 pF at 150 C
# 54.047 uV, the capacitor 89.418 uV (4e-16 V^2/Hz times 19.989 MHz), slope 0.93 mV/K.
# noise_c is the capacitor's figure alone, so a doubled VOUT must leave it alone.
VOUT_UV = 153.636
KTC_UV = 54.047
CAP_UV = 89.418
NOMINAL = {
    "noise_c": CAP_UV / 930,
    "noise_vout_c": math.hypot(VOUT_UV, KTC_UV) / 930,
    "noise_uv": VOUT_UV,
    "ktc_uv": KTC_UV,
    "slope_mv_per_k": 0.93,
    "cap_noise_uv": CAP_UV,
    "resistor_noise_ratio": 1.0001,
}


def run_post(case):
    env = {**os.environ, "SIGNOFF_DIR": str(CASES / case)}
    return subprocess.run([sys.executable, "-m", "tools.measure.noise"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def approx(values, rel=1e-4):
    return {name: pytest.approx(value, rel=rel) for name, value in values.items()}


def test_white_density_integrates_to_its_band():
    frequency = np.array([1e3, 1e6, 1e10])
    assert noise.integrate(frequency, np.full(3, 10e-9)) == pytest.approx(10e-9 * math.sqrt(1e10 - 1e3), rel=1e-9)


def test_flicker_density_integrates_to_its_log():
    frequency = 10 ** np.arange(3.0, 10.5, 0.5)
    density = np.sqrt(1e-10 / frequency)
    assert noise.integrate(frequency, density) == pytest.approx(math.sqrt(1e-10 * math.log(1e7)), rel=1e-9)


def test_band_edges_between_points():
    frequency = np.array([1e2, 1e11])
    assert noise.integrate(frequency, np.full(2, 1e-9), 1e3, 1e9) == pytest.approx(1e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


@pytest.mark.parametrize("frequency", [[1e4, 1e10], [1e3, 1e9], [1e10, 1e3]])
def test_spectrum_short_of_the_band_fails(frequency):
    with pytest.raises(MeasureError):
        noise.integrate(np.array(frequency), np.full(2, 1e-9))


def test_ktc_of_2pf_at_150c():
    assert noise.ktc(150, 2e-12) == pytest.approx(54.047e-6, rel=1e-4)
    assert noise.ktc(-40, 4e-12) == pytest.approx(28.368e-6, rel=1e-4)


@pytest.mark.parametrize("case, changes", [
    ("nominal", {}),
    ("wide_band", {}),
    ("vout_doubled", {"noise_uv": VOUT_UV * math.sqrt(2), "noise_vout_c": math.hypot(VOUT_UV * math.sqrt(2), KTC_UV) / 930}),
    ("cap_doubled", {"cap_noise_uv": CAP_UV * math.sqrt(2), "noise_c": CAP_UV * math.sqrt(2) / 930}),
    ("steep_slope", {"slope_mv_per_k": 1.116, "noise_c": CAP_UV / 1116, "noise_vout_c": math.hypot(VOUT_UV, KTC_UV) / 1116}),
    ("resistor_half", {"resistor_noise_ratio": 0.50005}),
    ("cold_4pf", {"ktc_uv": 28.368, "noise_vout_c": math.hypot(VOUT_UV, 28.368) / 930}),
])
def test_figures(case, changes):
    assert noise.figures(CASES / case) == approx({**NOMINAL, **changes})


def test_silent_resistor_reads_near_zero():
    assert noise.figures(CASES / "resistor_silent")["resistor_noise_ratio"] < 1e-10


def test_noise_volts_for_the_model():
    circuit, ktc = noise.noise_volts(CASES / "nominal")
    assert circuit == pytest.approx(VOUT_UV * 1e-6, rel=1e-4)
    assert ktc == pytest.approx(KTC_UV * 1e-6, rel=1e-4)


@pytest.mark.parametrize("case", ["no_vout", "no_op", "dead_op", "garbled"])
def test_noise_volts_fails_on_a_bad_run(case):
    with pytest.raises(MeasureError):
        noise.noise_volts(CASES / case)


@pytest.mark.parametrize("case, microvolts", [("nominal", CAP_UV), ("cap_doubled", CAP_UV * math.sqrt(2)),
                                              ("vout_doubled", CAP_UV), ("wide_band", CAP_UV)])
def test_sampled_volts_for_the_model(case, microvolts):
    assert noise.sampled_volts(CASES / case) == pytest.approx(microvolts * 1e-6, rel=1e-4)


@pytest.mark.parametrize("case", ["no_cap", "no_op", "dead_op", "garbled_cap", "cap_to_1ghz", "missing_folder"])
def test_sampled_volts_fails_on_a_bad_run(case):
    with pytest.raises(MeasureError):
        noise.sampled_volts(CASES / case)


# command line
def test_post_prints_every_figure():
    result = run_post("nominal")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (text.split(" = ") for text in result.stdout.splitlines())}
    assert figures == approx(NOMINAL)


@pytest.mark.parametrize("case", ["no_vout", "no_cap", "no_op", "no_sweep", "vout_to_1ghz", "cap_to_1ghz",
                                  "sweep_to_100", "dead_op", "dead_at_80", "garbled", "garbled_cap",
                                  "missing_folder"])
def test_bad_run_gives_no_figure(case):
    result = run_post(case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("noise: ")


def test_missing_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "tools.measure.noise"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
