import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from keigm.checks import swing
from keigm.checks.swing import SwingError

ROOT = Path(__file__).parent.parent
STEP = 1e-6  # of vid between points
START = 100e-6
TIME_STEP = 0.5e-6


def ramp_points(slope, low=-350, high=350):
    """(d, vod, vid) at vid = k STEP for k from low to high, vod piecewise linear with slope(k) from
    point k to k + 1 and 0 at vid = 0; d = vod + vid as in the deck."""
    vod = {0: 0.0}
    for k in range(0, high):
        vod[k + 1] = vod[k] + slope(k) * STEP
    for k in range(0, low, -1):
        vod[k - 1] = vod[k] - slope(k - 1) * STEP
    return [(vod[k] + k * STEP, vod[k], k * STEP) for k in range(low, high + 1)]


def ramp_text(points, cm_error=lambda d: 0.0):
    """wrdata lines of v(d), vod, vid and cm_error in time order, d falling."""
    rows = sorted(points, key=lambda point: -point[0])
    lines = []
    for number, (d, vod, vid) in enumerate(rows):
        time = START + number * TIME_STEP
        lines.append(" ".join(f"{time:.17e} {value:.17e}" for value in (d, vod, vid, cm_error(d))))
    return "\n".join(lines) + "\n"


def folder_with(tmp_path, text):
    if text is not None:
        (tmp_path / swing.RAMP).write_text(text)
    return tmp_path


def crossing(inside_vod, inside_db, outside_vod, outside_db, threshold):
    return inside_vod + (outside_vod - inside_vod) * (inside_db - threshold) / (inside_db - outside_db)


def db(gain):
    return 20 * math.log10(gain)


# A0 = 1000 for |vid| under 300 uV, so vod spans +-0.3 V, and 10 beyond. The central difference at a
# break reads the mean of the two slopes, 505 (54.07 dB). The 40 dB edges lie between the breaks and
# the points 10 uV outside (20 dB), the 1 dB edges between the last inner points (0.299 V, 60 dB) and
# the breaks: 0.600083 and 0.598337 Vppd.
def knee(k):
    return 1000.0 if -300 <= k < 300 else 10.0


def test_known_curve_reads_exactly(tmp_path, capsys):
    folder = folder_with(tmp_path, ramp_text(ramp_points(knee)))
    assert swing.main([str(folder)]) == 0
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}
    result = swing.measure(folder)
    assert printed == pytest.approx(result, rel=1e-5)

    assert result["peak_gain_db"] == pytest.approx(60.0, abs=1e-9)
    assert result["swing_vppd"] == pytest.approx(2 * crossing(0.3, db(505), 0.30001, 20.0, 40.0), rel=1e-9)
    assert result["swing_1db_vppd"] == pytest.approx(2 * crossing(0.299, 60.0, 0.3, db(505), 59.0), rel=1e-9)


# A0 = 2000 on a stretch of the curve off d = 0 puts the peak there at 66.02 dB, and the breaks
# read 1500 (63.52 dB). The 1 dB window lies inside the stretch, one 2 mV step short of each break
# less the interpolation: 0.0976008 Vppd between 0.1 and 0.2 V, 0.1176008 Vppd between -0.23 and -0.11 V.
# The 40 dB edges stay at the knees, which the stretch moves out by 1 mV per step of it. A script
# that started from d = 0 would read 60 dB and a window of about 0.6 Vppd.
@pytest.mark.parametrize("first, last", [(100, 150), (-170, -110)], ids=["peak above 0", "peak below 0"])
def test_peak_off_zero(first, last, tmp_path):
    def slope(k):
        return 2000.0 if first <= k < last else knee(k)

    points = {vid: vod for _, vod, vid in ramp_points(slope)}
    result = swing.measure(folder_with(tmp_path, ramp_text(ramp_points(slope))))
    assert result["peak_gain_db"] == pytest.approx(db(2000), abs=1e-9)

    def vod(k):
        return points[k * STEP]

    top = crossing(vod(last - 1), db(2000), vod(last), db(1500), db(2000) - 1)
    bottom = crossing(vod(first + 1), db(2000), vod(first), db(1500), db(2000) - 1)
    assert result["swing_1db_vppd"] == pytest.approx(top - bottom, rel=1e-9)
    assert result["swing_1db_vppd"] == pytest.approx(0.002 * (last - first - 2) + 0.0016008, abs=1e-6)
    assert bottom > 0 if first > 0 else top < 0

    fraction = (db(505) - 40) / (db(505) - 20) * 10 * STEP
    assert result["swing_vppd"] == pytest.approx(vod(300) - vod(-300) + 2 * fraction, rel=1e-9)
    assert result["swing_vppd"] == pytest.approx(0.6 + 0.001 * (last - first) + 2 * fraction, rel=1e-9)


# The knee of one side moved in by 100 points (0.1 V of vod): the 40 dB range runs from the lower
# knee to the upper one, so its middle sits 50 mV off vod = 0, whichever side loses the headroom.
@pytest.mark.parametrize("low, high", [(-300, 200), (-200, 300)], ids=["upper side short", "lower side short"])
def test_skew_is_the_middle_of_the_range(low, high, tmp_path):
    def slope(k):
        return 1000.0 if low <= k < high else 10.0

    points = {vid: vod for _, vod, vid in ramp_points(slope)}
    result = swing.measure(folder_with(tmp_path, ramp_text(ramp_points(slope))))
    fraction = (db(505) - 40) / (db(505) - 20) * 10 * STEP
    top, bottom = points[high * STEP] + fraction, points[low * STEP] - fraction
    assert result["swing_vppd"] == pytest.approx(top - bottom, rel=1e-9)
    assert result["swing_skew_mv"] == pytest.approx(abs(top + bottom) / 2 * 1e3, rel=1e-9)
    assert result["swing_skew_mv"] == pytest.approx(50.0, abs=1e-6)


def test_symmetric_range_has_no_skew(tmp_path):
    result = swing.measure(folder_with(tmp_path, ramp_text(ramp_points(knee))))
    assert result["swing_skew_mv"] == pytest.approx(0.0, abs=1e-9)


# A0 = 99 inside the knees never reaches 40 dB. The breaks read 54.5 (34.73 dB), so the 1 dB window
# ends between the last inner points (29.601 mV) and the breaks (29.7 mV): 0.059240 Vppd.
def test_gain_under_threshold_reads_no_swing(tmp_path):
    def slope(k):
        return 99.0 if -300 <= k < 300 else 10.0

    result = swing.measure(folder_with(tmp_path, ramp_text(ramp_points(slope))))
    assert result["peak_gain_db"] == pytest.approx(db(99), abs=1e-9)
    assert result["swing_vppd"] == 0.0
    assert "swing_skew_mv" not in result
    edge = crossing(0.029601, db(99), 0.0297, db(54.5), db(99) - 1)
    assert result["swing_1db_vppd"] == pytest.approx(2 * edge, rel=1e-9)


@pytest.mark.parametrize("cm_error, passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_common_mode_limit_at_zero(cm_error, passes, tmp_path):
    folder = folder_with(tmp_path, ramp_text(ramp_points(knee), lambda d: cm_error if d == 0 else 0.0))
    if passes:
        swing.measure(folder)
    else:
        with pytest.raises(SwingError, match="false operating point"):
            swing.measure(folder)


# broken run folders

def good_text():
    return ramp_text(ramp_points(knee))


def replaced(text, line, replacement):
    lines = text.splitlines(keepends=True)
    lines[line] = replacement
    return "".join(lines)


def changed_column(text, line, column, word):
    lines = text.splitlines(keepends=True)
    words = lines[line].split()
    words[column] = word
    lines[line] = " ".join(words) + "\n"
    return "".join(lines)


def shifted_d(shift):
    return ramp_text([(d + shift, vod, vid) for d, vod, vid in ramp_points(knee)])


def rising_d():
    return "".join(reversed(good_text().splitlines(keepends=True)))


def repeated_line():
    lines = good_text().splitlines(keepends=True)
    return "".join(lines[:200] + [lines[200]] + lines[200:])


BROKEN = {
    "missing file": (None, "is missing"),
    "garbled line": (changed_column(good_text(), 200, 3, "0.1x"), "not numbers"),
    "six columns": (replaced(good_text(), 200, " ".join(good_text().splitlines()[200].split()[:6]) + "\n"),
                    "has 6 columns"),
    "ten columns": (replaced(good_text(), 200, good_text().splitlines()[200] + " 1e-4 0.0\n"), "has 10 columns"),
    "nan": (changed_column(good_text(), 200, 3, "nan"), "not finite"),
    "infinity": (changed_column(good_text(), 200, 5, "-inf"), "not finite"),
    "different time points": (changed_column(good_text(), 200, 4, "1.0e-3"), "different time points"),
    "two points": ("".join(good_text().splitlines(keepends=True)[:2]), "holds 2 points"),
    "d rises": (rising_d(), "does not fall"),
    "d repeats": (repeated_line(), "does not fall"),
    "d above 0": (shifted_d(1.0), "does not pass through d = 0"),
    "d below 0": (shifted_d(-1.0), "does not pass through d = 0"),
    "false operating point": (ramp_text(ramp_points(knee), lambda d: 0.06 if d == 0 else 0.0),
                              "false operating point"),
    # 60 dB up to the top of the record, then down to its bottom
    "gain high at the top": (ramp_text(ramp_points(lambda k: 1000.0 if k >= -300 else 10.0)), "too short"),
    "gain high at the bottom": (ramp_text(ramp_points(lambda k: 1000.0 if k < 300 else 10.0)), "too short"),
    "input never moves": (ramp_text([(d, d, 0.0) for d, _, _ in ramp_points(knee)]), "never follows"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_folder_fails(case, tmp_path):
    text, message = BROKEN[case]
    folder = folder_with(tmp_path, text)
    with pytest.raises(SwingError, match=message):
        swing.measure(folder)
    done = subprocess.run([sys.executable, "-m", "keigm.checks.swing", str(folder)], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


# run folder

def test_folder_from_signoff_dir(tmp_path):
    folder = folder_with(tmp_path, good_text())
    done = subprocess.run([sys.executable, "-m", "keigm.checks.swing"], capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert float(printed["swing_vppd"]) == pytest.approx(swing.measure(folder)["swing_vppd"], rel=1e-5)


def test_folder_argument_wins_over_signoff_dir(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / swing.RAMP).write_text(good_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    assert swing.main([str(folder)]) == 0
    assert "swing_vppd" in capsys.readouterr().out


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert swing.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Past the knees the input of a saturated cell can stall, so that one step of it is tiny and the
# ratio reads a gain far over the true peak (ss sample 101 of a 300-sample run read 64.9 dB there
# against a 56.5 dB peak). The knee curve with one such step in its lower tail must still read the
# lobe of the operating point: 60 dB and the knee curve's swing.
def test_spike_in_the_saturated_tail_is_not_the_peak(tmp_path):
    def spiky(k):
        return 1e5 if k == -330 else knee(k)

    result = swing.measure(folder_with(tmp_path, ramp_text(ramp_points(spiky))))
    assert result["peak_gain_db"] == pytest.approx(60.0, abs=1e-9)
    assert result["swing_vppd"] == pytest.approx(2 * crossing(0.3, db(505), 0.30001, 20.0, 40.0), rel=1e-9)
