import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from keigm import spice

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C
OFFSET_LIMIT_MV = 8.0  # the offset_worst row


def run_bench(name, folder, cell, **params):
    """The deck from benches/ with the behavioural cell and the test's parameters after its title line,
    run by spice.run with signoff's .spiceinit (one thread); its printed figures."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    deck[1:1] = [f".include {CASES / cell}"] + [f".param {key}={value}" for key, value in params.items()]
    return spice.run("\n".join(deck), folder, f"{name}.sp").figures()


# OFFSET

# The gm sees vid + Vos and the loop forces vid = -vod, so vod = A (vid + Vos) settles at
# vid = -Vos A/(1 + A): -1.998002 mV for Vos = 2 mV and A = 1000, -1.980198 mV for A = 100.
def offset_hand_mv(offset_mv, gain):
    return -offset_mv * gain / (1 + gain)


@pytest.mark.parametrize("offset_mv, gain", [(2, 1000), (-2, 1000), (2, 100)])
def test_offset_matches_hand(offset_mv, gain, tmp_path):
    values = run_bench("offset", tmp_path, "gmc_macro_offset.sp", offset_mv=offset_mv, gain=gain)
    hand = offset_hand_mv(offset_mv, gain)
    assert values["offset_mv"] == pytest.approx(hand, rel=1e-6)
    assert values["offset_abs_mv"] == pytest.approx(abs(hand), rel=1e-6)


# 8.1 mV reads 8.0919 mV and 7.9 mV reads 7.8921 mV at A = 1000, either sign
@pytest.mark.parametrize("offset_mv, over", [(8.1, True), (-8.1, True), (7.9, False), (-7.9, False)])
def test_offset_limit_edge(offset_mv, over, tmp_path):
    values = run_bench("offset", tmp_path, "gmc_macro_offset.sp", offset_mv=offset_mv, gain=1000)
    assert values["offset_abs_mv"] == pytest.approx(abs(offset_hand_mv(offset_mv, 1000)), rel=1e-6)
    assert (values["offset_abs_mv"] > OFFSET_LIMIT_MV) == over


# CMRR

# The cell's gm sees vid + k vic, k = cm_ratio (1 + jf/fz), and its output CM stays at VCM, so the
# CM source moves vic by its own amplitude alone. Both sources then pass the same A/(1 + A), and the
# rejection is 1/|k|: 60.000 dB flat for k = 1e-3, and with the zero at 100 kHz 59.99957 dB at 1 kHz
# and 39.95678 dB at 1 MHz.
CMRR_CASES = {
    "flat": {"cm_ratio": 1e-3, "cm_zero_hz": 1e15},
    "zero at 100 kHz": {"cm_ratio": 1e-3, "cm_zero_hz": 100e3},
}


def cmrr_hand_db(cm_ratio, cm_zero_hz, frequency):
    return -20 * math.log10(cm_ratio * abs(1 + 1j * frequency / cm_zero_hz))


@pytest.fixture(scope="module")
def cmrr_runs(tmp_path_factory):
    return {case: run_bench("cmrr", tmp_path_factory.mktemp("cmrr"), "gmc_macro_cmrr.sp", **params)
            for case, params in CMRR_CASES.items()}


@pytest.mark.parametrize("case", CMRR_CASES)
def test_cmrr_matches_hand(case, cmrr_runs):
    values, params = cmrr_runs[case], CMRR_CASES[case]
    assert values["cmrr_1k_db"] == pytest.approx(cmrr_hand_db(**params, frequency=1e3), abs=0.01)
    assert values["cmrr_1meg_db"] == pytest.approx(cmrr_hand_db(**params, frequency=1e6), abs=0.01)


# The fall from 1 kHz to 1 MHz does not depend on the source amplitudes: 0 dB flat, 20.04279 dB with
# the zero, so swapped frequencies read -20 dB.
@pytest.mark.parametrize("case", CMRR_CASES)
def test_cmrr_fall_with_frequency_matches_hand(case, cmrr_runs):
    values, params = cmrr_runs[case], CMRR_CASES[case]
    hand = cmrr_hand_db(**params, frequency=1e3) - cmrr_hand_db(**params, frequency=1e6)
    assert values["cmrr_1k_db"] - values["cmrr_1meg_db"] == pytest.approx(hand, abs=0.01)


# NOISE

# The source sits in series with the cell's input, so the input-referred density is that of the
# cell's own input: 4kT R_in, plus 4kT R_shaped through its RC pole, plus 4kT R_out after the gain,
# which refers to the input over A. 10 kOhm reads 12.8748 nV/rtHz. The 1 mOhm resistors stand for
# none (4 pV/rtHz). ngspice's Boltzmann constant differs from the exact one in the seventh digit.
NOISE_CASES = {
    "input resistor": {"gain": 1000, "noise_in_r": 10e3, "noise_out_r": 1e-3, "noise_shaped_r": 1e-3,
                       "noise_shaped_hz": 1e15},
    # 1 MOhm after a gain of 100: 128.7 nV/rtHz at the output, 1.2875 nV/rtHz at the input
    "output resistor": {"gain": 100, "noise_in_r": 1e-3, "noise_out_r": 1e6, "noise_shaped_r": 1e-3,
                        "noise_shaped_hz": 1e15},
    # 10 kOhm through a pole at 100 kHz: 12.8109 nV/rtHz at 10 kHz, 1.2811 nV/rtHz at 1 MHz
    "shaped resistor": {"gain": 1000, "noise_in_r": 1e-3, "noise_out_r": 1e-3, "noise_shaped_r": 10e3,
                        "noise_shaped_hz": 100e3},
}


def noise_hand_nv(gain, noise_in_r, noise_out_r, noise_shaped_r, noise_shaped_hz, frequency):
    resistance = noise_in_r + noise_shaped_r / (1 + (frequency / noise_shaped_hz) ** 2) + noise_out_r / gain ** 2
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance) * 1e9


def test_noise_hand_figures_tell_swaps_apart():
    params = NOISE_CASES["shaped resistor"]
    assert noise_hand_nv(**params, frequency=1e4) > 5 * noise_hand_nv(**params, frequency=1e6)


@pytest.mark.parametrize("case", NOISE_CASES)
def test_noise_matches_hand(case, tmp_path):
    params = NOISE_CASES[case]
    values = run_bench("noise", tmp_path, "gmc_macro_noise.sp", **params)
    assert values["first_hz"] == pytest.approx(1e4, rel=1e-9)
    assert values["last_hz"] == pytest.approx(1e6, rel=1e-9)
    assert values["input_10k_nv"] == pytest.approx(noise_hand_nv(**params, frequency=1e4), rel=1e-5)
    assert values["input_nv"] == pytest.approx(noise_hand_nv(**params, frequency=1e6), rel=1e-5)


# SWING

# The tanh cell's incremental gain is A0 (1 - (vod/Vsat)^2), so with Vsat = 0.5 V the gain holds
# 40 dB over 2 Vsat sqrt(1 - 100/A0), 0.94868 Vppd at A0 = 1000, and stays within 1 dB of its peak
# A0 over 2 Vsat sqrt(1 - 10^(-1/20)), 0.32977 Vppd at any A0. A0 = 99 never reaches 40 dB.
# The script takes the gain as the secant over two steps of the ramp (5 mV of d each) and
# interpolates the edges linearly in dB. On the exact tanh sampled at the deck's points this reads
# 0.9 mV low at the 40 dB edges of A0 = 1000 (where the gain falls 1.6 dB a step), 0.2 mV low at
# A0 = 101 and 0.05 mV low on the 1 dB window, and the solver adds about 0.1 mV, so the swings are
# held to 2 mV and the peak to 0.01 dB.
VSAT = 0.5


def swing_hand(gain):
    return {
        "peak_gain_db": 20 * math.log10(gain),
        "swing_vppd": 2 * VSAT * math.sqrt(max(0.0, 1 - 100 / gain)),
        "swing_1db_vppd": 2 * VSAT * math.sqrt(1 - 10 ** (-1 / 20)),
    }


@pytest.mark.parametrize("gain", [1000, 101, 99])
def test_swing_matches_hand(gain, tmp_path):
    run_bench("swing", tmp_path, "gmc_macro_swing.sp", gain=gain, vsat=VSAT)
    post = subprocess.run([sys.executable, "-m", "keigm.checks.swing"], capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0, post.stdout + post.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M)}
    hand = swing_hand(gain)
    assert values["peak_gain_db"] == pytest.approx(hand["peak_gain_db"], abs=0.01)
    assert values["swing_vppd"] == pytest.approx(hand["swing_vppd"], abs=2e-3)
    assert values["swing_1db_vppd"] == pytest.approx(hand["swing_1db_vppd"], abs=2e-3)
    if gain < 100:
        assert values["swing_vppd"] == 0.0


# LIMITS AND BROKEN INPUT

# k = 10^(-dB/20) puts a flat rejection 0.1 dB either side of the cmrr rows' 60 dB.
@pytest.mark.parametrize("cmrr_db, over", [(60.1, True), (59.9, False)])
def test_cmrr_limit_edge(cmrr_db, over, tmp_path):
    values = run_bench("cmrr", tmp_path, "gmc_macro_cmrr.sp", cm_ratio=10 ** (-cmrr_db / 20), cm_zero_hz=1e15)
    for name in ("cmrr_1k_db", "cmrr_1meg_db"):
        assert values[name] == pytest.approx(cmrr_db, abs=0.01)
        assert (values[name] >= 60) == over


# 4kT R = (30 nV)^2 at R = 54.32 kOhm; 1 % of R either side puts the density 0.5 % off the 30 nV/rtHz
# of the stretch row.
@pytest.mark.parametrize("scale, over", [(1.01, True), (0.99, False)])
def test_noise_limit_edge(scale, over, tmp_path):
    resistance = scale * (30e-9) ** 2 / (4 * BOLTZMANN * KELVIN)
    values = run_bench("noise", tmp_path, "gmc_macro_noise.sp", gain=1000, noise_in_r=resistance,
                       noise_out_r=1e-3, noise_shaped_r=1e-3, noise_shaped_hz=1e15)
    assert (values["input_nv"] > 30) == over


# A cell file that is missing or garbled must void the run, never print a figure.
@pytest.mark.parametrize("bench", ["offset", "cmrr", "noise", "swing"])
@pytest.mark.parametrize("cell", ["no_such_cell.sp", "garbled"])
def test_broken_cell_fails(bench, cell, tmp_path):
    if cell == "garbled":
        (tmp_path / "garbled.sp").write_text(".subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA\n"
                                             "rbad VINP\n.ends gmc_cell\n")
        cell = tmp_path / "garbled.sp"
    with pytest.raises(spice.SpiceError):
        run_bench(bench, tmp_path, cell)
