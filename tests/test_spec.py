import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from keigm import kit, spec

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
REAL = ROOT / "specs/gmc_cell.toml"
# a frozen copy with margins of its own, so that the cases below do not follow the live spec
CASE = CASES / "spec_gmc_cell.toml"
BASE = CASE.read_text()


def write(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def row(name):
    return spec.load(CASE).row(name)


# READING

def test_live_spec_reads():
    loaded = spec.load(REAL)
    assert set(spec.SIZING_CORNERS) <= set(loaded.corners)
    assert all(row.target != row.limit for row in loaded.rows)


def test_4pf_spec_differs_only_in_the_load():
    first, second = REAL.read_text().splitlines(), (ROOT / "specs/gmc_cell_4pf.toml").read_text().splitlines()
    assert len(first) == len(second)
    changed = [(a, b) for a, b in zip(first, second) if a != b]
    assert [(a.split("#")[0].strip(), b.split("#")[0].strip()) for a, b in changed] == [
        ("load_pf = 1.0", "load_pf = 4.0")]
    one, four = spec.load(REAL), spec.load(ROOT / "specs/gmc_cell_4pf.toml")
    assert (one.load_pf, four.load_pf) == (1.0, 4.0)
    assert dataclasses.replace(four, path=one.path, load_pf=1.0) == one


def test_case_spec_follows_the_lock():
    loaded = spec.load(CASE)
    assert [row.name for row in loaded.rows] == [
        "dc_gain", "unity_gain_frequency", "phase_margin", "cmfb_phase_margin", "total_current"]
    assert loaded.corners == ("tt", "ss_cold", "ff_hot")
    assert loaded.vdd == kit.corners()["tt"].vdd
    assert loaded.limits == kit.LIMITS_FILE

    gain = loaded.row("dc_gain")
    assert (gain.figure, gain.bench, gain.sense, gain.limit, gain.target) == (
        "diff_loop.dc_gain_db", "diff_loop", "min", 40, 46)
    assert (gain.samples, gain.statistic, gain.stretch, len(gain.corners)) == (30, "worst", False, 7)

    current = loaded.row("total_current")
    assert (current.sense, current.limit, current.target, current.unit) == ("max", 60, 54, "uA")
    assert loaded.row("unity_gain_frequency").target == 11.5
    assert loaded.precheck["headroom_v"] == 0.1


def test_sigma_and_cornerless_rows_from_the_lock(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "benches").mkdir()
    for bench in ("noise", "offset"):
        (tmp_path / "benches" / f"{bench}.sp").write_text(f"* {bench}\n.end\n")
    text = BASE.replace('name = "dc_gain"\nmargin = 6', 'name = "offset_sigma"\nmargin = 0.5').replace(
        'name = "unity_gain_frequency"\nmargin = 1.5', 'name = "input_noise"\nmargin = 3')
    text = text[:text.index('[[row]]\nname = "phase_margin"')] + text[text.index("# PRECHECK"):]
    loaded = spec.load(write(tmp_path, text), root=tmp_path)

    offset = loaded.row("offset_sigma")
    assert (offset.statistic, offset.sense, offset.stretch, offset.target) == ("sigma", "max", True, 1.5)
    noise = loaded.row("input_noise")
    assert (noise.samples, noise.corners) == (1, tuple(kit.corners()))


@pytest.mark.parametrize("old, new", [
    ('name = "dc_gain"\nmargin = 6\n', 'name = "dc_gain"\nmargin = 6\nmin = 40\n'),
    ('name = "dc_gain"\nmargin = 6\n', 'name = "dc_gain"\nmargin = 6\nmin = 40.001\n'),
    ('name = "total_current"\nmargin = 6\n', 'name = "total_current"\nmargin = 6\nmax = 59.999\n'),
    ('margin = 6', 'margin = 0'),
    ('name = "total_current"\nmargin = 6', 'name = "total_current"\nmargin = 59.999'),
])
def test_restated_limit_or_zero_margin_is_accepted(tmp_path, old, new):
    assert spec.load(write(tmp_path, BASE.replace(old, new, 1))).row("dc_gain").limit == 40


@pytest.mark.parametrize("old, new, error", [
    ("load_pf = 1.0", 'load_pf = "1p"', "'load_pf' must be a number"),
    ("margin = 6", "margin = true", "row 1 \\(dc_gain\\): 'margin' must be a number"),
    ('corners = ["tt", "ss_cold", "ff_hot"]', 'corners = "tt"', "'corners' must be a list"),
    ("vdd = 1.2", "vdd = 1.2\nvddd = 1.2", "unknown key 'vddd'"),
    ("offset_sigma_mv = 2.0", "offset_sigma = 2.0", "\\[precheck\\]: unknown key 'offset_sigma'"),
    ("offset_sigma_mv = 2.0", "", "\\[precheck\\] lacks 'offset_sigma_mv'"),
    ("headroom_v = 0.1", "headroom_v = 0", "headroom_v must be positive"),
    ("headroom_v = 0.1", "headroom_v = 0.1\ncmfb_pm_deg = 0", "cmfb_pm_deg must be positive"),
    ("headroom_v = 0.1", 'headroom_v = 0.1\ncmfb_pm_deg = "78"', "'cmfb_pm_deg' must be a number"),
    ('name = "dc_gain"', 'name = "dc_gain_typo"', "row 1 \\(dc_gain_typo\\): .* has no \\[\\[spec\\]\\] row 'dc_gain_typo', "
     "and the project's configuration .* has none either"),
    ('name = "phase_margin"', 'name = "dc_gain"', "row 3: row 'dc_gain' is listed twice"),
    ('name = "dc_gain"\nmargin = 6\n', 'name = "dc_gain"\nmargin = 6\nmin = 39.999\n', "min = 39.999 eases"),
    ('name = "total_current"\nmargin = 6\n', 'name = "total_current"\nmargin = 6\nmax = 60.001\n',
     "max = 60.001 eases"),
    ('name = "dc_gain"\nmargin = 6\n', 'name = "dc_gain"\nmargin = 6\nmax = 40\n', "restates max"),
    ("margin = 6", "margin = -0.001", "margin must not be negative"),
    ('name = "total_current"\nmargin = 6', 'name = "total_current"\nmargin = 60', "leaves a target of 0"),
    ('"ff_hot"]', '"ff_hot", "hot_typical"]', "corner 'hot_typical' is not a locked corner"),
    ('"ff_hot"]', '"ff_hot", "tt"]', "name a corner twice"),
    ('["tt", "ss_cold", "ff_hot"]', '["tt", "ss_cold", "ff"]', "lack 'ff_hot'"),
    ('["tt", "ss_cold", "ff_hot"]', '["ss", "ff_hot", "tt"]', "lack 'ss_cold'"),
    ("vdd = 1.2", "vdd = 1.21", "vdd = 1.21 V, but the lock's tt corner has 1.2 V"),
    ("vdd = 1.2", "vdd = 1.19", "vdd = 1.19 V"),
    ("load_pf = 1.0", "load_pf = 0", "load_pf must be positive"),
    ('name = "phase_margin"', 'name = "area"', "benches/gmc_cell.sp, which does not exist"),
    ("signoff/gmc_cell.limits.toml", "signoff/none.toml", "limits file .*none.toml is missing"),
    ("signoff/gmc_cell.limits.toml", "tests/cases/limits_nokit.toml", "unknown kit 'nokit'"),
])
def test_bad_spec_fails(tmp_path, old, new, error):
    assert old in BASE
    with pytest.raises(spec.SpecError, match=error):
        spec.load(write(tmp_path, BASE.replace(old, new, 1)))


def test_spec_without_rows_fails(tmp_path):
    text = BASE[:BASE.index("[[row]]")] + BASE[BASE.index("# PRECHECK"):]
    with pytest.raises(spec.SpecError, match="lacks 'row'"):
        spec.load(write(tmp_path, text))


def test_missing_spec_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no_such.toml is missing"):
        spec.load(tmp_path / "no_such.toml")


def test_garbled_spec_fails():
    with pytest.raises(spec.SpecError, match="spec_garbled.toml is not valid TOML"):
        spec.load(CASES / "spec_garbled.toml")


def test_misspelt_row_key_fails():
    with pytest.raises(spec.SpecError, match="row 1 \\(dc_gain\\): unknown key 'margn'"):
        spec.load(CASES / "spec_typo.toml")


# JUDGEMENT

@pytest.mark.parametrize("name, value, hit, margin", [
    ("dc_gain", 39.999, False, -0.001), ("dc_gain", 40, True, 0), ("dc_gain", 40.001, True, 0.001),
    ("total_current", 60.001, False, -0.001), ("total_current", 60, True, 0), ("total_current", 59.999, True, 0.001),
])
def test_value_just_past_the_limit(name, value, hit, margin):
    verdict = spec.judge(row(name), {"tt": [value]})
    assert verdict.hit is hit and not verdict.on_target
    assert verdict.margin == pytest.approx(margin)


@pytest.mark.parametrize("name, value, on_target", [
    ("dc_gain", 45.999, False), ("dc_gain", 46, True), ("total_current", 54.001, False), ("total_current", 54, True),
])
def test_value_just_past_the_target(name, value, on_target):
    verdict = spec.judge(row(name), {"tt": [value]})
    assert verdict.hit and verdict.on_target is on_target


@pytest.mark.parametrize("values, sample", [
    ({"tt": [50.0, 45.0, 47.0], "ss_cold": [44.0, 48.0]}, 0),
    ({"ss_cold": [48.0, 44.0], "tt": [47.0, 45.0, 50.0]}, 1),
])
def test_worst_of_a_min_row_is_the_least(values, sample):
    verdict = spec.judge(row("dc_gain"), values)
    assert (verdict.value, verdict.corner, verdict.sample, verdict.count) == (44.0, "ss_cold", sample, 2)
    assert verdict.hit and not verdict.on_target


@pytest.mark.parametrize("values, sample", [
    ({"tt": [50.0, 58.0, 47.0], "ff_hot": [61.0, 52.0]}, 0),
    ({"ff_hot": [52.0, 61.0], "tt": [47.0, 58.0, 50.0]}, 1),
])
def test_worst_of_a_max_row_is_the_greatest(values, sample):
    verdict = spec.judge(row("total_current"), values)
    assert (verdict.value, verdict.corner, verdict.sample) == (61.0, "ff_hot", sample)
    assert not verdict.hit and verdict.margin == -1


@pytest.mark.parametrize("values", [
    {"tt": [1.0, 2.0, 3.0, 4.0], "ss_cold": [0.0, 4.0]},
    {"ss_cold": [4.0, 0.0], "tt": [4.0, 3.0, 2.0, 1.0]},
])
def test_sigma_is_the_greatest_sample_deviation(values):
    sigma = dataclasses.replace(row("total_current"), statistic="sigma", limit=2.0, margin=0.5, target=1.5)
    verdict = spec.judge(sigma, values)
    assert verdict.value == pytest.approx(math.sqrt(8)) and verdict.corner == "ss_cold"
    assert verdict.sample is None and not verdict.hit

    verdict = spec.judge(sigma, {"tt": values["tt"]})
    assert verdict.value == pytest.approx(math.sqrt(5 / 3)) and verdict.hit and verdict.on_target


def test_tie_goes_to_the_first_corner_and_sample():
    assert spec.judge(row("dc_gain"), {"ff_hot": [45.0, 45.0], "tt": [45.0]}).corner == "ff_hot"
    verdict = spec.judge(row("dc_gain"), {"tt": [45.0], "ff_hot": [45.0, 45.0]})
    assert (verdict.corner, verdict.sample) == ("tt", 0)
    assert spec.judge(row("total_current"), {"tt": [50.0, 50.0]}).sample == 0


@pytest.mark.parametrize("values, error", [
    ({}, "no values"),
    (None, "no values"),
    ({"tt": []}, "tt: no sample"),
    ({"tt": 45.0}, "must be a list"),
    ({"tt": "45"}, "must be a list"),
    ({"tt": [45.0, math.nan]}, "sample 1: nan is not a finite number"),
    ({"tt": [math.inf]}, "not a finite number"),
    ({"tt": ["45"]}, "'45' is not a finite number"),
    ({"tt": [True]}, "True is not a finite number"),
    ({"hot_typical": [45.0]}, "'hot_typical' is not among its locked corners"),
])
def test_bad_values_fail(values, error):
    with pytest.raises(spec.SpecError, match=error):
        spec.judge(row("dc_gain"), values)


def test_sigma_of_one_sample_fails():
    sigma = dataclasses.replace(row("total_current"), statistic="sigma")
    with pytest.raises(spec.SpecError, match="at least 2 samples"):
        spec.judge(sigma, {"tt": [1.0]})


def test_verdict_lines():
    values = {"tt": [55.0], "ss_cold": [60.0] * 12 + [52.31]}
    assert spec.format_verdict(spec.judge(row("dc_gain"), values)) == (
        "dc_gain  52.31 dB  hit  worst ss_cold sample 13  margin +12.31 (target +6)")
    assert spec.format_verdict(spec.judge(row("total_current"), {"ff_hot": [61.5]})) == (
        "total_current  61.50 uA  MISSED  at ff_hot  margin -1.50 (target +6)")


def test_hand_cmfb_margin_precheck_is_optional(tmp_path):
    assert "cmfb_pm_deg" not in spec.load(write(tmp_path, BASE)).precheck
    loaded = spec.load(write(tmp_path, BASE.replace("headroom_v = 0.1", "headroom_v = 0.1\ncmfb_pm_deg = 78", 1)))
    assert loaded.precheck["cmfb_pm_deg"] == 78.0


def test_a_row_may_name_a_project_row_of_the_signoff_configuration(tmp_path):
    # dc_gain_margin is a [[spec]] row of signoff/gmc_cell.toml at 46 dB, the design's own over the lock
    row = spec.load(write(tmp_path, BASE.replace('name = "dc_gain"', 'name = "dc_gain_margin"', 1))).row(
        "dc_gain_margin")
    assert (row.project, row.limit, row.target, row.figure) == (True, 46.0, 52.0, "diff_loop.dc_gain_db")
    assert not spec.load(write(tmp_path, BASE)).row("dc_gain").project
