import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
ERRORS = CASES / "bench_errors"
RAMP = 10e-6


def run_startup(case, tmp_path, error=None, **params):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "startup.sp"
    shutil.copyfile(ROOT / "benches/startup.sp", path)
    if error:
        subprocess.run(["patch", "--quiet", str(path), str(ERRORS / error)], check=True)

    deck = path.read_text().split("\n")
    deck[1:1] = [f".include {CASES / case}"] + [f".param {name}={value}" for name, value in params.items()]
    path.write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    return done, values


def figures(case, tmp_path, error=None, **params):
    done, values = run_startup(case, tmp_path, error, **params)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"^\s*error\b", done.stdout, re.M | re.I), done.stdout
    return values


# An RC driven by a ramp of length T lags it by (tau/T)(1 - exp(-T/tau)) of full scale at the ramp end,
# and the lag then decays with tau.
def lag(tau, after):
    return tau / RAMP * (1 - math.exp(-RAMP / tau)) * math.exp(-after / tau)


def entry_us(tau, fraction):
    return tau * math.log(lag(tau, 0) / fraction) * 1e6


def test_current_settles_at_hand_time(tmp_path):
    values = figures("startup_rc.sp", tmp_path, current_tau="2u", cm_tau="10n", cm_offset=0)
    assert values["op_ua"] == pytest.approx(30.0, rel=1e-3)
    assert values["settled"] == 1
    # 2.76 us; the bench reports the last sample outside, at most one 20 ns step early
    assert values["settle_us"] == pytest.approx(entry_us(2e-6, 0.05), abs=0.03)


def test_later_common_mode_sets_settle_time(tmp_path):
    values = figures("startup_rc.sp", tmp_path, current_tau="1u", cm_tau="3u", cm_offset=0)
    assert values["settled"] == 1
    # 15 mV of 0.5 V is 3 %: 6.80 us, against 0.69 us for the current
    assert values["settle_us"] == pytest.approx(entry_us(3e-6, 0.03), abs=0.03)


@pytest.mark.parametrize("tau, off, settled", [(8.5e-6, 0.0559, 0), (7.9e-6, 0.0451, 1)])
def test_current_limit_at_five_percent(tau, off, settled, tmp_path):
    assert lag(tau, 20e-6) == pytest.approx(off, abs=1e-4)
    values = figures("startup_rc.sp", tmp_path, current_tau=tau, cm_tau="10n", cm_offset=0)
    assert values["settled"] == settled
    # the late cell also reads more than 20 us, so the time row fails with it
    assert (values["settle_us"] <= 20) == bool(settled)


@pytest.mark.parametrize("offset, settled", [("16m", 0), ("14m", 1)])
def test_common_mode_limit_at_15_mv(offset, settled, tmp_path):
    values = figures("startup_rc.sp", tmp_path, current_tau="1u", cm_tau="10n", cm_offset=offset)
    assert values["settled"] == settled


def test_latch_that_stays_off_is_not_settled(tmp_path):
    values = figures("startup_latch.sp", tmp_path)
    assert values["op_ua"] == pytest.approx(30.0, rel=1e-3)
    assert values["settled"] == 0
    assert values["settle_us"] > 20


def test_cell_dead_at_operating_point_is_not_settled(tmp_path):
    values = figures("startup_off.sp", tmp_path)
    assert values["op_ua"] == 0
    assert values["settled"] == 0
    assert values["settle_us"] > 20


@pytest.mark.parametrize("case", ["startup_runaway.sp", "startup_singular.sp"])
def test_failed_simulation_prints_no_verdict(case, tmp_path):
    done, values = run_startup(case, tmp_path)
    assert done.returncode != 0 or re.search(r"^\s*error\b", done.stdout, re.M | re.I)
    assert "settled" not in values


# Below 1 uA of operating-point current a cell counts as dead. The live cell is within 5 % 0.69 us after the ramp.
def dead_limit_runs(tmp_path, error=None):
    return {cell_ua: figures("startup_small.sp", tmp_path / str(cell_ua), error, cell_ua=cell_ua) for cell_ua in (0.99, 1.01)}


def check_dead_limit(runs):
    assert runs[0.99]["settled"] == 0
    assert runs[0.99]["settle_us"] > 20
    assert runs[1.01]["settled"] == 1
    assert runs[1.01]["settle_us"] == pytest.approx(entry_us(1e-6, 0.05), abs=0.03)


def test_dead_cell_limit_at_1_ua(tmp_path):
    runs = dead_limit_runs(tmp_path)
    assert [runs[cell_ua]["op_ua"] for cell_ua in runs] == pytest.approx([0.99, 1.01], rel=1e-3)
    check_dead_limit(runs)


def test_dead_threshold_at_25_ua_fails_limit(tmp_path):
    check_dead_limit(dead_limit_runs(tmp_path / "clean"))
    runs = dead_limit_runs(tmp_path / "patched", "dead_threshold_at_25ua.patch")
    with pytest.raises(AssertionError):
        check_dead_limit(runs)


# The current doubles at 32 us, 2 us after the check and inside the 5 us that the run goes on.
def test_cell_leaving_band_after_check_fails_time_row(tmp_path):
    values = figures("startup_drift.sp", tmp_path, leave_time="32u")
    assert values["settle_us"] > 20


def test_cell_leaving_band_after_check_is_not_settled(tmp_path):
    values = figures("startup_drift.sp", tmp_path, leave_time="32u")
    assert values["settled"] == 0
