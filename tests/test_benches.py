import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from keigm import spice

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
MACRO = CASES / "gmc_macro.sp"
LOADED = CASES / "gmc_macro_loaded.sp"
FLAT = CASES / "gmc_macro_flat.sp"
RESONANT = CASES / "gmc_macro_resonant.sp"
ERRORS = CASES / "bench_errors"


def run_bench(name, folder, cell, error=None, **params):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    shutil.copyfile(ROOT / "benches" / f"{name}.sp", path)
    if error:
        subprocess.run(["patch", "--quiet", str(path), str(ERRORS / error)], check=True)

    deck = path.read_text().split("\n")
    deck[1:1] = [f".include {cell}"] + [f".param {key}={value}" for key, value in params.items()]
    path.write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    values = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    return done, values


def figures(name, folder, cell=LOADED, error=None):
    done, values = run_bench(name, folder, cell, error)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"^\s*error\b", done.stdout + done.stderr, re.M | re.I), done.stdout + done.stderr
    return values


# The macro's loop gains are gm R = 100 (40 dB) and gcm R = 20, so T = g R / ((1 + s R C)(1 + s / p)).
def loop_figures(g, resistance, capacitance, pole_hz):
    ugf = g / (2 * math.pi * capacitance)
    for _ in range(50):
        magnitude = g * resistance / math.hypot(1, 2 * math.pi * ugf * resistance * capacitance) / math.hypot(1, ugf / pole_hz)
        ugf *= magnitude ** 0.5
    phase = math.degrees(math.atan(2 * math.pi * ugf * resistance * capacitance) + math.atan(ugf / pole_hz))
    return 20 * math.log10(g * resistance), ugf / 1e6, 180 - phase


def check_loop(values, loop):
    gain, ugf, margin = loop_figures(*loop)
    assert values["dc_gain_db"] == pytest.approx(gain, abs=0.1)
    assert values["ugf_mhz"] == pytest.approx(ugf, rel=0.02)
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)


def check_op(values, cm_error_mv):
    assert values["total_ua"] == pytest.approx(30.0, rel=1e-3)
    assert values["cm_error_mv"] == pytest.approx(cm_error_mv, rel=0.02)


# Each output of the loaded macro also feeds 1 MOhm and 0.5 pF at an input and 2 MOhm at a sense pin,
# so R = 400 kOhm and C = 1.5 pF in both loops: gm R = 40 (32.04 dB), 10.06 MHz, 73.0 degrees,
# and gcm R = 8 (18.06 dB), 2.11 MHz, 97.2 degrees.
LOADED_DIFF = (100e-6, 400e3, 1.5e-12, 30e6)
LOADED_CMFB = (20e-6, 400e3, 1.5e-12, 1e15)

# -3 mV through 1 MOhm, against 1 MOhm, 2 MOhm and the 20 uS CMFB to VCM: -3 (1 uS)/(22.5 uS) mV, read as 0.133
LOADED_CM_ERROR_MV = 3 / 22.5


@pytest.mark.parametrize("bench, cell, loop", [
    ("diff_loop", MACRO, (100e-6, 1e6, 1e-12, 30e6)),
    ("cmfb_loop", MACRO, (20e-6, 1e6, 1e-12, 1e15)),
    ("diff_loop", LOADED, LOADED_DIFF),
    ("cmfb_loop", LOADED, LOADED_CMFB),
], ids=["diff_loop-macro", "cmfb_loop-macro", "diff_loop-loaded", "cmfb_loop-loaded"])
def test_loop_bench_matches_hand_figures(bench, cell, loop, tmp_path):
    check_loop(figures(bench, tmp_path, cell), loop)


@pytest.mark.parametrize("cell, cm_error_mv", [
    # 3 mV of offset against a CM loop gain of 20 leaves 3/21 mV
    (MACRO, 3 / 21),
    (LOADED, LOADED_CM_ERROR_MV),
], ids=["macro", "loaded"])
def test_op_matches_hand_figures(cell, cm_error_mv, tmp_path):
    check_op(figures("op", tmp_path, cell), cm_error_mv)


# With a probe current in the wrong mode the deck falls back to the voltage-injection loop gain (g + Yfar) / Ynear,
# Yfar being the load behind the probe: 36.56 dB, 13.4 MHz and 94 degrees for the differential loop of the
# loaded macro, 20.21 dB, 2.17 MHz and 96 degrees for its CM loop.
HAND_CHECKS = {
    "diff_loop": lambda values: check_loop(values, LOADED_DIFF),
    "cmfb_loop": lambda values: check_loop(values, LOADED_CMFB),
    "op": lambda values: check_op(values, LOADED_CM_ERROR_MV),
}


@pytest.mark.parametrize("bench, error", [
    ("diff_loop", "diff_probe_current_in_common_mode.patch"),
    ("cmfb_loop", "cmfb_probe_current_in_differential_mode.patch"),
    ("op", "cm_error_without_abs.patch"),
])
def test_deliberate_error_fails_hand_figures(bench, error, tmp_path):
    HAND_CHECKS[bench](figures(bench, tmp_path / "clean"))
    patched = figures(bench, tmp_path / "patched", error=error)
    with pytest.raises(AssertionError):
        HAND_CHECKS[bench](patched)


# The resonant macro's CMFB loop is gcm R / ((1 + s R C)(1 + s / (w0 Q) + (s / w0)^2)) with gcm R = 20,
# R C = 1 us, f0 = 10 MHz and Q = 4. Worked on a grid ten times finer than the deck's: it crosses 0 dB
# at 3.648 MHz (93.5 degrees), rises through it at 8.175 MHz and falls through it at 10.654 MHz with
# the phase at -206.0 degrees, so the loop is unstable: -26.0 degrees of margin, and 2.06 dB over 0 dB
# where the phase is past -180 degrees.
def resonant_loop():
    import numpy as np
    frequency = np.logspace(0, 9, 18001)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 10e6
    loop = 20 / (1 + s * 1e-6) / (1 + s / (w0 * 4) + (s / w0) ** 2)
    gain = 20 * np.log10(abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero(np.diff(np.sign(gain)))[0]
    margins = [180 + phase[index] for index in crossings if gain[index] > gain[index + 1]]
    return frequency[crossings] / 1e6, min(margins), -gain[phase < -180].max()


def test_cmfb_loop_reads_the_least_margin_over_its_crossings(tmp_path):
    crossings, margin, gain_margin = resonant_loop()
    values = figures("cmfb_loop", tmp_path, RESONANT)
    assert values["ugf_mhz"] == pytest.approx(crossings[0], rel=0.01)
    assert values["last_mhz"] == pytest.approx(crossings[-1], rel=0.01)
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert values["gm_db"] == pytest.approx(gain_margin, abs=0.5)
    # the deck read at the first crossing alone takes the unstable loop for a sound one
    patched = figures("cmfb_loop", tmp_path / "first", RESONANT, error="cmfb_first_crossing_only.patch")
    assert patched["pm_deg"] == pytest.approx(86.5, abs=1.0)
    with pytest.raises(AssertionError):
        assert patched["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_cmfb_loop_of_one_pole_has_no_gain_margin_to_read(tmp_path):
    # the phase of the loaded macro's loop never passes -90 degrees, so the deck's stand-in of 400 dB
    values = figures("cmfb_loop", tmp_path, LOADED)
    assert values["gm_db"] == 400
    assert values["last_mhz"] == pytest.approx(values["ugf_mhz"])


# Without a crossing the ugf meas fails, and so do phase_ugf and the two lets that use them. ngspice
# writes Error lines to standard error, prints dc_gain_db alone and exits with 0; signoff voids the run.
@pytest.mark.parametrize("bench", ["diff_loop", "cmfb_loop"])
@pytest.mark.parametrize("flat_gain", [0.1, 10])
def test_loop_without_crossing_gives_no_figure(bench, flat_gain, tmp_path):
    done, values = run_bench(bench, tmp_path, FLAT, flat_gain=flat_gain)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(flat_gain), abs=0.1)
    assert "ugf_mhz" not in values and "pm_deg" not in values
    with pytest.raises(spice.SpiceError):
        spice.check(tmp_path / f"{bench}.sp", done.stderr + done.stdout, done.returncode)
