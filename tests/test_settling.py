import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from keigm import kit, netlist, settling, spice
from keigm.settling import SettlingError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
RING = CASES / "gmc_macro_ring.sp"
ADOPTED = ROOT / "design/gmc_cell/sizes.toml"
TRIAL_160 = CASES / "sizes_trial160.toml"
SEED = CASES / "sizes_seed_attempts.toml"
BEFORE_MEND = CASES / "sizes_before_cmfb_mend.toml"
STEP_AT = 100.5e-9  # the middle of the bench's 1 ns ramp
RING_F = 10e6


def run_ring(folder, **params):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cm_step.sp"
    deck = settling.BENCH.read_text().split("\n")
    deck[1:1] = [f".include {RING}"] + [f".param {name}={value}" for name, value in params.items()]
    path.write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    spice.check(path, done.stderr + "\n" + done.stdout, done.returncode)
    return spice.Run(path, done.stdout, done.stderr).figures(settling.FIGURES)


# A pole pair at -1/tau +- j w answers a 1 mV step with 1 mV exp(-t/tau) (cos wt + sin(wt)/(w tau)) of error.
def hand_settle_us(tau, frequency=RING_F, stop=8e-6, band=1e-5):
    w = 2 * math.pi * frequency
    t = np.arange(0, stop - STEP_AT, 0.02e-9)
    error = 1e-3 * np.exp(-t / tau) * (np.cos(w * t) + np.sin(w * t) / (w * tau))
    return (t[np.abs(error) > band].max() + STEP_AT - 101e-9) * 1e6


def at_tt(value):
    return {"tt": {"cm_step.settle_us": value}}


# BEHAVIOURAL CELL

# The two times lie a half period apart around the 4 us limit, and the last peak outside the band clears
# it by 4.5 % and 2.5 %, so the bench's time steps cannot move either across.
@pytest.mark.parametrize("tau, hand, hit", [(0.855e-6, 3.904, True), (0.895e-6, 4.103, False)],
                         ids=["under", "just_past"])
def test_ringing_cell_settles_at_hand_time(tau, hand, hit, tmp_path):
    assert hand_settle_us(tau) == pytest.approx(hand, abs=1e-3)
    values = run_ring(tmp_path, ring_f="10meg", ring_tau=tau)
    assert values["settle_us"] == pytest.approx(hand, abs=0.01)
    verdict = settling.judge(at_tt(values["settle_us"]), ["tt"])
    assert verdict.hit is hit
    assert verdict.distance == pytest.approx(values["settle_us"] / settling.LIMIT_US - 1)


def test_growing_mode_never_settles(tmp_path):
    values = run_ring(tmp_path, ring_f="10meg", ring_tau="-2u")
    # out of the band to the last point of the run, 8 us less the step at 101 ns
    assert values["settle_us"] == pytest.approx(7.899, abs=0.003)
    assert values["tail_pp_uv"] > 1e4
    assert not settling.judge(at_tt(values["settle_us"]), ["tt"]).hit


def test_fast_cell_settles_early(tmp_path):
    values = run_ring(tmp_path, ring_f="10meg", ring_tau="50n")
    assert values["settle_us"] == pytest.approx(hand_settle_us(50e-9), abs=0.01)
    assert values["settle_us"] < 0.3


# JUDGEMENT

def test_judge_takes_the_longest_corner():
    figures = {"tt": {"cm_step.settle_us": 1.0}, "ss": {"cm_step.settle_us": 3.5}, "ff_hot": {"cm_step.settle_us": 3.5}}
    verdict = settling.judge(figures, ["tt", "ss", "ff_hot"])
    assert (verdict.value, verdict.corner, verdict.hit) == (3.5, "ss", True)
    assert settling.judge(figures, ["tt", "ss"], limit_us=3.0).hit is False


@pytest.mark.parametrize("figures", [
    {},
    {"ss": {"cm_step.settle_us": 1.0}},
    {"tt": {}},
    {"tt": {"cm_step.settle_us": math.nan}},
    {"tt": {"cm_step.settle_us": math.inf}},
    {"tt": {"cm_step.settle_us": -0.1}},
    {"tt": {"cm_step.settle_us": "3.0"}},
    {"tt": {"cm_step.settle_us": None}},
    {"tt": None},
], ids=["empty", "other_corner", "no_figure", "nan", "inf", "negative", "text", "none", "no_table"])
def test_judge_refuses_missing_or_garbled_figures(figures):
    with pytest.raises(SettlingError):
        settling.judge(figures, ["tt"])


@pytest.mark.parametrize("corners, limit", [([], 4.0), (["tt"], 0), (["tt"], math.nan), (["tt"], "4")])
def test_judge_refuses_no_corner_or_bad_limit(corners, limit):
    with pytest.raises(SettlingError):
        settling.judge(at_tt(1.0), corners, limit_us=limit)


# RUNS THAT CANNOT GIVE A FIGURE

@pytest.fixture(scope="module")
def adopted_sizes():
    return netlist.read_sizes(ADOPTED)


@pytest.fixture(scope="module")
def tt():
    return kit.corners()["tt"]


def test_missing_bench_fails(adopted_sizes, tt, tmp_path):
    with pytest.raises(SettlingError, match="missing"):
        settling.run(adopted_sizes, tt, tmp_path, bench=tmp_path / "none.sp")


def test_bench_without_load_fails(adopted_sizes, tt, tmp_path):
    bench = tmp_path / "cm_step.sp"
    bench.write_text(settling.BENCH.read_text().replace(" cload=1p", ""))
    with pytest.raises(SettlingError, match="cload"):
        settling.run(adopted_sizes, tt, tmp_path / "run", bench=bench)


@pytest.mark.parametrize("garbled", [
    {"device": {"m1": {"w": "wide", "l": 0.89, "nf": 4}}},
    {"device": {"m1": {"l": 0.89, "nf": 4}}},
    {"device": {"m1": {"w": 41.12, "l": 0.89, "nf": 0}}},
], ids=["text_width", "no_width", "no_finger"])
def test_garbled_sizes_fail(garbled, adopted_sizes, tt, tmp_path):
    sizes = {**adopted_sizes, "device": {**adopted_sizes["device"], **garbled["device"]}}
    with pytest.raises(SettlingError):
        settling.run(sizes, tt, tmp_path)


@pytest.mark.parametrize("path", [CASES / "sizes_garbled.toml", CASES / "no_such_sizes.toml"], ids=["garbled", "missing"])
def test_garbled_or_missing_sizes_file_fails(path, tt, tmp_path):
    with pytest.raises(SettlingError):
        settling.run(path, tt, tmp_path)


def test_run_without_printed_figure_fails(adopted_sizes, tt, tmp_path):
    bench = tmp_path / "cm_step.sp"
    bench.write_text(re.sub(r"^print settle_us tail_pp_uv$", "print tail_pp_uv", settling.BENCH.read_text(), flags=re.M))
    with pytest.raises(SettlingError, match="settle_us"):
        settling.run(adopted_sizes, tt, tmp_path / "run", bench=bench)


def test_run_past_its_time_fails(adopted_sizes, tt, tmp_path):
    with pytest.raises(SettlingError, match="ran past"):
        settling.run(adopted_sizes, tt, tmp_path, timeout=0.2)


def test_crashed_run_fails(adopted_sizes, tt, tmp_path):
    bench = tmp_path / "cm_step.sp"
    bench.write_text(settling.BENCH.read_text().replace("xdut outn", "xdut nowhere outn"))
    with pytest.raises(SettlingError):
        settling.run(adopted_sizes, tt, tmp_path / "run", bench=bench)


# THE CELL AT TT WITHOUT MISMATCH

@pytest.mark.parametrize("sizes, low, high, hit", [
    (ADOPTED, 0.45, 0.7, True),  # 0.56 us since the CMFB loop mend
    (BEFORE_MEND, 3.2, 3.5, True),  # 3.37 us: the ringing near 11 MHz decays with about 1 us
    (SEED, 0.5, 0.8, True),      # 0.63 us
    (TRIAL_160, 7.89, 7.9, False),  # never: a limit cycle of about 0.15 V near 9 MHz
], ids=["adopted", "before_mend", "seed", "trial160"])
def test_cell_at_tt(sizes, low, high, hit, tt, tmp_path):
    verdict, figures = settling.check(netlist.read_sizes(sizes), {"tt": tt}, tmp_path)
    assert low <= verdict.value <= high
    assert verdict.hit is hit
    assert (figures["tt"]["cm_step.tail_pp_uv"] > 1e4) is (not hit)


def test_session_matches_batch(adopted_sizes, tt, tmp_path):
    params, subcircuit = netlist.render_parametric(adopted_sizes)
    title, rest = settling.BENCH.read_text().split("\n", 1)
    text = "\n".join([title, *tt.library_lines(), f".temp {tt.temp:g}", netlist.param_lines(params), subcircuit,
                      settling.bench_circuit(rest, tt.vdd, 1.0)])
    circuit, control = spice.split_bench(text)
    with spice.Session({"cm_step": circuit}, tmp_path / "session") as session:
        found = session.run("cm_step", params, control).figures(settling.FIGURES)
    batch = settling.run(adopted_sizes, tt, tmp_path / "batch")
    for name in settling.FIGURES:
        assert found[name] == pytest.approx(batch[name], rel=1e-6, abs=1e-6), name
