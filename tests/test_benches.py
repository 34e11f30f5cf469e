import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
MACRO = ROOT / "tests/cases/gmc_macro.sp"



def run_bench(name, tmp_path):
    deck = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    deck.insert(1, f".include {MACRO}")
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"^\s*error\b", done.stdout, re.M | re.I), done.stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}


# The macro's loop gains are gm R = 100 (40 dB) and gcm R = 20, so T = g R / ((1 + s R C)(1 + s / p)).
def loop_figures(g, resistance, capacitance, pole_hz):
    ugf = g / (2 * math.pi * capacitance)
    for _ in range(50):
        magnitude = g * resistance / math.hypot(1, 2 * math.pi * ugf * resistance * capacitance) / math.hypot(1, ugf / pole_hz)
        ugf *= magnitude ** 0.5
    phase = math.degrees(math.atan(2 * math.pi * ugf * resistance * capacitance) + math.atan(ugf / pole_hz))
    return 20 * math.log10(g * resistance), ugf / 1e6, 180 - phase


@pytest.mark.parametrize("bench, loop", [
    ("diff_loop", (100e-6, 1e6, 1e-12, 30e6)),
    ("cmfb_loop", (20e-6, 1e6, 1e-12, 1e15)),
])
def test_loop_bench_matches_hand_figures(bench, loop, tmp_path):
    values = run_bench(bench, tmp_path)
    gain, ugf, margin = loop_figures(*loop)
    assert values["dc_gain_db"] == pytest.approx(gain, abs=0.1)
    assert values["ugf_mhz"] == pytest.approx(ugf, rel=0.02)
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_op_matches_hand_figures(tmp_path):
    values = run_bench("op", tmp_path)
    assert values["total_ua"] == pytest.approx(30.0, rel=1e-3)
    # 3 mV of offset against a CM loop gain of 20 leaves 3/21 mV
    assert values["cm_error_mv"] == pytest.approx(3 / 21, rel=0.02)
