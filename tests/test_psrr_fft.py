import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from keigm.checks import psrr_fft
from keigm.checks.psrr_fft import FftError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
FREQUENCY = 1e6
STEP = 5e-9
START = 4e-6
PERIODS = 8
SAMPLES = 1600

# tests/cases/gmc_supply_macro.sp in the loads of benches/psrr.sp
GM = 100e-6
GCM = 20e-6
ROUT = 1e6
POLE = 30e6
CLOAD = 1e-12
VDD_CAPS = (10e-15, 9e-15)
VSS_CAPS = (6e-15, 4e-15)
TRIM = 3e-15


def grid(step=STEP, samples=SAMPLES, start=START):
    return [start + k * step for k in range(samples + 1)]


def sine(times, amplitude, frequency=FREQUENCY, phase=0.7, offset=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * frequency * time + phase) for time in times]


def amplitude_db(times, values, frequency=FREQUENCY):
    samples, periods = psrr_fft.whole_periods(times, frequency)
    return 20 * math.log10(abs(psrr_fft.tone(values, samples, periods)))


# pure tone

def test_pure_sine_reads_its_amplitude():
    times = grid()
    assert amplitude_db(times, sine(times, 10e-3, offset=1.2)) == pytest.approx(20 * math.log10(10e-3), abs=0.1)


def test_supply_gain_of_scaled_copy():
    times = grid()
    supply = sine(times, 10e-3, offset=1.2)
    plus = sine(times, 3e-6, phase=1.9, offset=0.503)
    minus = sine(times, 2e-6, phase=1.9 + math.pi, offset=0.503)
    assert psrr_fft.supply_gain_db(times, supply, plus, minus, FREQUENCY) == pytest.approx(-66.0206, abs=0.1)


# records refused

def test_record_off_whole_periods_is_refused():
    times = grid(samples=1500)
    with pytest.raises(FftError, match="whole number"):
        psrr_fft.whole_periods(times, FREQUENCY)


def test_record_off_uniform_grid_is_refused():
    times = grid()
    times[800] += 0.1 * STEP
    with pytest.raises(FftError, match="uniform grid"):
        psrr_fft.whole_periods(times, FREQUENCY)


def test_second_tone_stays_out_of_the_bin():
    times = grid()
    values = [small + large for small, large in zip(sine(times, 1e-6), sine(times, 1e-3, frequency=2e6, phase=0.3))]
    assert amplitude_db(times, values) == pytest.approx(20 * math.log10(1e-6), abs=0.1)


# tolerances of whole_periods

@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_period_tolerance_edge(share, passes):
    # the record is longer than eight periods by share times the tolerance, in steps
    step = PERIODS / FREQUENCY / (SAMPLES - share * psrr_fft.PERIOD_TOLERANCE)
    times = grid(step=step)
    if passes:
        assert psrr_fft.whole_periods(times, FREQUENCY) == (SAMPLES, PERIODS)
    else:
        with pytest.raises(FftError, match="whole number"):
            psrr_fft.whole_periods(times, FREQUENCY)


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_step_tolerance_edge(share, passes):
    times = grid()
    times[800] += share * psrr_fft.STEP_TOLERANCE * STEP
    if passes:
        assert psrr_fft.whole_periods(times, FREQUENCY) == (SAMPLES, PERIODS)
    else:
        with pytest.raises(FftError, match="uniform grid"):
            psrr_fft.whole_periods(times, FREQUENCY)


@pytest.mark.parametrize("periods, passes", [(psrr_fft.MIN_PERIODS, True), (psrr_fft.MIN_PERIODS - 1, False)])
def test_fewest_periods(periods, passes):
    times = grid(samples=200 * periods)
    if passes:
        assert psrr_fft.whole_periods(times, FREQUENCY) == (200 * periods, periods)
    else:
        with pytest.raises(FftError, match="whole number"):
            psrr_fft.whole_periods(times, FREQUENCY)


# broken run folders

GOOD_LOG = "diff_gain_db = -8.56782e-02\nvdd_diff_db = 8.403158e+01\nvdd_cm_db = 5.122449e+01\n"


def waveform_text():
    times = grid()
    columns = (sine(times, 10e-3, offset=1.2), sine(times, 1e-6, offset=0.5), sine(times, -1e-6, offset=0.5))
    return "".join(" ".join(f"{time:.8e} {column[k]:.8e}" for column in columns) + "\n"
                   for k, time in enumerate(times))


def run_folder(folder, waveform, log):
    if waveform is not None:
        (folder / psrr_fft.WAVEFORM).write_text(waveform)
    if log is not None:
        (folder / psrr_fft.LOG).write_text(log)
    return folder


def test_good_folder_passes(tmp_path, capsys):
    folder = run_folder(tmp_path, waveform_text(), GOOD_LOG)
    assert psrr_fft.main([str(folder)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    # 2 uV of differential ripple under 10 mV on VDDA is 73.98 dB
    assert float(printed["vdd_diff_fft_db"]) == pytest.approx(-0.0856782 + 20 * math.log10(5e3), abs=1e-3)


def garbled(text, line, replacement):
    lines = text.splitlines(keepends=True)
    lines[line] = replacement
    return "".join(lines)


BROKEN = {
    "missing waveform": (None, GOOD_LOG, "missing"),
    "garbled line": (garbled(waveform_text(), 400, "4.2e-06 1.2 4.2e-06 0.5 4.2e-06 0.5q\n"), GOOD_LOG, "not numbers"),
    "odd columns": (garbled(waveform_text(), 400, "4.2e-06 1.2 4.2e-06 0.5 4.2e-06\n"), GOOD_LOG, "columns"),
    "empty waveform": ("", GOOD_LOG, "empty"),
    "missing log": (waveform_text(), None, "missing"),
    "log without vdd_diff_db": (waveform_text(), "diff_gain_db = -8.56782e-02\n", "prints no vdd_diff_db"),
    "log without diff_gain_db": (waveform_text(), "vdd_diff_db = 8.403158e+01\n", "prints no diff_gain_db"),
    "garbled number": (waveform_text(), GOOD_LOG.replace("8.403158e+01", "8.40x158e+01"), "not a number"),
    "number not finite": (waveform_text(), GOOD_LOG.replace("8.403158e+01", "nan"), "not a number"),
    "number infinite": (waveform_text(), GOOD_LOG.replace("-8.56782e-02", "-inf"), "not a number"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_folder_fails(case, tmp_path, capsys):
    waveform, log, message = BROKEN[case]
    folder = run_folder(tmp_path, waveform, log)
    with pytest.raises(FftError, match=message):
        psrr_fft.measure(folder, FREQUENCY)
    assert psrr_fft.main([str(folder)]) != 0
    assert message in capsys.readouterr().err


# behavioural cell with known supply coupling

def load_admittance(omega):
    plus = CLOAD + VDD_CAPS[0] + VSS_CAPS[0]
    minus = CLOAD + VDD_CAPS[1] + VSS_CAPS[1] + TRIM
    assert plus == pytest.approx(minus, rel=1e-12)
    return 1 / ROUT + 1j * omega * plus


# In unity feedback the output sees Y + gm H for a differential and Y + gcm for a common-mode
# injection; the closed-loop differential gain is gm H / (Y + gm H), so each differential figure
# reduces to the open-loop gm H / (j w dC).
def hand_figures(frequency=FREQUENCY):
    omega = 2 * math.pi * frequency
    admittance = load_admittance(omega)
    transconductance = GM / (1 + 1j * frequency / POLE)
    closed_loop = transconductance / (admittance + transconductance)
    figures = {"diff_gain_db": 20 * math.log10(abs(closed_loop))}
    for supply, (plus, minus) in (("vdd", VDD_CAPS), ("vss", VSS_CAPS)):
        figures[f"{supply}_diff_db"] = 20 * math.log10(abs(transconductance / (omega * (plus - minus))))
        common_mode = 1j * omega * (plus + minus) / 2 / (admittance + GCM)
        figures[f"{supply}_cm_db"] = 20 * math.log10(abs(closed_loop / common_mode))
    return figures


def test_hand_figures_tell_swaps_apart():
    figures = [value for name, value in hand_figures().items() if name != "diff_gain_db"]
    assert min(abs(a - b) for k, a in enumerate(figures) for b in figures[k + 1:]) > 3.0


@pytest.fixture(scope="module")
def supply_bench_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr")
    deck = (ROOT / "benches/psrr.sp").read_text().split("\n")
    deck.insert(1, f".include {CASES / 'gmc_supply_macro.sp'}")
    (folder / "psrr.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "psrr.sp"], capture_output=True, text=True, cwd=folder)
    (folder / psrr_fft.LOG).write_text(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"^\s*error\b", done.stdout, re.M | re.I), done.stdout
    return folder


@pytest.fixture(scope="module")
def supply_bench(supply_bench_folder):
    log = (supply_bench_folder / psrr_fft.LOG).read_text()
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    post = subprocess.run([sys.executable, "-m", "keigm.checks.psrr_fft", str(supply_bench_folder)], capture_output=True,
                          text=True, cwd=ROOT)
    assert post.returncode == 0, post.stdout + post.stderr
    values.update({name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M)})
    return values


@pytest.mark.parametrize("name", ["diff_gain_db", "vdd_diff_db", "vdd_cm_db", "vss_diff_db", "vss_cm_db"])
def test_ac_figure_matches_hand(name, supply_bench):
    assert supply_bench[name] == pytest.approx(hand_figures()[name], abs=0.1)


def test_fft_figure_matches_hand(supply_bench):
    assert supply_bench["vdd_diff_fft_db"] == pytest.approx(hand_figures()["vdd_diff_db"], abs=0.1)
    assert supply_bench["method_delta_db"] < 0.1


# The bench settles for 4 us and records two whole periods at 1/100 of a period, the record that
# studies/bench_floors.py holds to eight periods at 1/200 of a period.
def test_bench_records_two_periods_after_four_microseconds(supply_bench_folder):
    times, columns = psrr_fft.read_waveform(supply_bench_folder / psrr_fft.WAVEFORM)
    assert times[0] == pytest.approx(START, abs=1e-12)
    assert psrr_fft.whole_periods(times, FREQUENCY) == (200, 2)
    assert len(columns) == 3


def test_supply_coupling_leaves_dc_point(tmp_path):
    deck = (ROOT / "benches/op.sp").read_text().split("\n")
    deck.insert(1, f".include {CASES / 'gmc_supply_macro.sp'}")
    (tmp_path / "op.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "op.sp"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    assert values["total_ua"] == pytest.approx(30.0, rel=1e-3)
    assert values["cm_error_mv"] == pytest.approx(3 / 21, rel=0.02)
