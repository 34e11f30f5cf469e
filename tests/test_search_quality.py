import csv
import shutil
import sys
from pathlib import Path

import pytest

from keigm import sizing, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "studies"))
import search_quality  # noqa: E402

HEADROOM = "headroom: la has 0.084 V of Vds - Vdsat at ss_cold (least 0.1 V)"


@pytest.fixture(scope="module")
def spec_data():
    # the margins of the first sizing run, which the hand-made trials follow
    return spec.load(ROOT / "tests/cases/gmc_cell_spec_first_margins.toml")


def summary_of(name, spec_data):
    return search_quality.summarise(search_quality.read_trials(CASES / name / "trials.csv", spec_data), spec_data)


def lines_of(name):
    with open(CASES / name / "trials.csv", newline="") as handle:
        return list(csv.reader(handle))


def write(path, lines):
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(lines)
    return path


# COUNTS

def test_rejections_counted_by_the_first_precheck_failed(spec_data):
    summary = summary_of("search_quality_first", spec_data)
    assert summary.trials == 14
    assert dict(summary.rejected) == {"headroom": 2, "current sigma": 1, "offset sigma": 1, "area": 1, "cm sigma": 1,
                                      "not sized": 2}
    assert summary.details[("headroom", "la")] == 1 and summary.details[("headroom", "sb")] == 1
    assert summary.details[("not sized", "na: nfet_01v8_lvt at tt: w = N is outside the table (N to N)")] == 1
    assert summary.simulated == 6
    assert summary.on_target == 3
    assert summary.beyond_on_target == 2
    assert summary.sampler_on_target == 1


def test_prechecks_failed_in_any_order(spec_data):
    summary = summary_of("search_quality_first", spec_data)
    assert summary.sized == 12
    assert dict(summary.failing) == {"headroom": 2, "current sigma": 1, "offset sigma": 1, "area": 3, "cm sigma": 1}
    assert dict(summary.alone) == {"headroom": 1, "current sigma": 1, "area": 1, "cm sigma": 1}
    assert summary.cm_checked == 7


def test_targets_missed_with_median_shortfall(spec_data):
    summary = summary_of("search_quality_first", spec_data)
    assert summary.off_target == 3
    assert dict(summary.missed) == {"dc_gain": 2, "total_current": 2}
    assert dict(summary.missed_alone) == {"dc_gain": 1, "total_current": 1}
    assert sorted(summary.shortfalls["dc_gain"]) == pytest.approx([2.0, 5.0])
    assert sorted(summary.shortfalls["total_current"]) == pytest.approx([2.0, 3.0])
    assert summary.shortfalls["unity_gain_frequency"] == []


@pytest.mark.parametrize("name, first, own", [("search_quality_first", 1, 11), ("search_quality_last", 4, 4),
                                               ("search_quality_none", None, None)])
def test_first_on_target_after_the_seed(spec_data, name, first, own):
    # trial 1 of the first case is a start screened by hand, not the sampler's own
    summary = summary_of(name, spec_data)
    assert summary.first_beyond == first
    assert summary.first_sampler == own


def test_an_off_target_seed_is_no_first(spec_data):
    summary = summary_of("search_quality_last", spec_data)
    assert summary.seed.status == "off target"
    assert summary.on_target == summary.beyond_on_target == 1


@pytest.mark.parametrize("name, best, own", [("search_quality_first", 1, 11), ("search_quality_last", 4, 4)])
def test_best_margin_after_the_seed_first_or_last(spec_data, name, best, own):
    summary = summary_of(name, spec_data)
    assert summary.best_beyond.number == best
    assert summary.best_sampler.number == own
    assert summary.seed.number == 0


@pytest.mark.parametrize("swap, best, own", [(False, 2, 0.166667), (True, 1, 0.116667)])
def test_best_margin_picks_the_greatest_in_both_orders(spec_data, tmp_path, swap, best, own):
    # the seed's greater margin never counts
    lines = lines_of("search_quality_none")
    if swap:
        lines[2][1:], lines[3][1:] = [lines[2][1]] + lines[3][2:], [lines[3][1]] + lines[2][2:]
    path = write(tmp_path / "trials.csv", lines)
    summary = search_quality.summarise(search_quality.read_trials(path, spec_data), spec_data)
    assert summary.best_beyond.number == best
    assert summary.best_beyond.least_margin == pytest.approx(0.166667)
    assert summary.best_sampler.number == 2
    assert summary.best_sampler.least_margin == pytest.approx(own)
    assert summary.seed.least_margin == pytest.approx(0.2)


def test_summary_text_names_each_run(spec_data, tmp_path):
    for sampler in ("tpe", "random"):
        folder = tmp_path / f"{sampler}_seed7"
        folder.mkdir()
        shutil.copy(CASES / "search_quality_first/trials.csv", folder)
        (folder / "report.md").write_text(f"Command: `keigm size specs/gmc_cell.toml --sampler {sampler} --trials 13 "
                                          "--seed 7 --workers 3 --candidates 0`\n\n| search time | 12 s |\n")
    results = search_quality.collect(tmp_path, ["tpe", "random"], [7], 13, spec_data)
    text = search_quality.text(results, spec_data, 13, [7], ["tpe", "random"])
    assert "3 workers: 13 trials after the seed" in text
    assert "| tpe | 7 | 14 | 8 | 6 | 3 | 1 | 1 | 12 |" in text
    assert ("| random | 7 | trial 1 | trial 11 | +0.167 (trial 1, on target) | +0.150 (trial 11, on target) | "
            "+0.200 (trial 0, on target) |") in text
    assert "| every sampler | all | 4 | 4 | 2 | 2 | 2 | 2 |" in text
    assert "| random | 7 | 3 | 2 (1) 3.5 dB | 0 | 0 | 0 | 2 (1) 2.5 uA |" in text
    assert "| every sampler | all | 24 | 4 (2) | 2 (2) | 2 (0) | 6 (2) | 2 of 14 |" in text


# SIZER OUTPUT

def made_trial(number, figures=None, rejected="", kind=""):
    values = dict(sizing.SEED_VALUES, i_tail=18.0)
    trial = sizing.Trial(number, values, origin="seed" if number == 0 else "sampler", rejected=rejected,
                         reject_kind=kind)
    trial.hand = {"offset_mv": 2.0, "current_sigma_pct": 2.0, "area_um2": 14000.0}
    if figures:
        trial.hand["cm_sigma_mv"] = 4.2
        trial.figures = {corner: dict(figures) for corner in ("tt", "ss", "ss_cold", "ff_hot")}
    return trial


def test_reads_the_trials_that_the_sizer_writes(spec_data, tmp_path):
    good = {"op.total_ua": 48.0, "diff_loop.ugf_mhz": 15.0, "diff_loop.dc_gain_db": 55.0, "diff_loop.pm_deg": 80.0,
            "cmfb_loop.pm_deg": 75.0}
    trials = [made_trial(0, good), made_trial(1, rejected=HEADROOM, kind="headroom"),
              made_trial(2, dict(good, **{"diff_loop.dc_gain_db": 45.0}))]
    for trial in trials:
        if trial.figures:
            sizing.judge_nominal(trial, spec_data)
    sizing.write_trials(trials, tmp_path / "trials.csv")
    summary = search_quality.summarise(search_quality.read_trials(tmp_path / "trials.csv", spec_data), spec_data)
    assert summary.on_target == 1 and summary.off_target == 1
    assert dict(summary.rejected) == {"headroom": 1}
    assert summary.shortfalls["dc_gain"] == pytest.approx([5.0])
    assert summary.best_beyond.least_margin == pytest.approx(trials[2].least_margin(), rel=1e-5)


# GARBLED INPUT

def test_missing_trials_fail(spec_data, tmp_path):
    with pytest.raises(search_quality.StudyError, match="trials.csv is missing"):
        search_quality.read_trials(tmp_path / "trials.csv", spec_data)


def edit_first(change):
    lines = lines_of("search_quality_first")
    change(lines)
    return lines


def set_field(row, column, value):
    def change(lines):
        lines[row + 1][lines[0].index(column)] = value
    return change


@pytest.mark.parametrize("change, error", [
    (lambda lines: lines.clear(), "no column"),
    (lambda lines: lines.__setitem__(slice(1, None), []), "no trial"),
    (lambda lines: [line.pop(lines[0].index("least_margin")) for line in lines[:1]], "no column least_margin"),
    (lambda lines: lines[3].pop(), "fields expected"),
    (lambda lines: lines.pop(3), "trial '3', not 2"),
    (set_field(8, "worst_gain_db", "4x"), "worst_gain_db '4x' is not a number"),
    (set_field(8, "worst_gain_db", "nan"), "worst_gain_db is nan"),
    (set_field(8, "least_margin", ""), "least_margin '' is not a number"),
    (set_field(8, "status", "maybe"), "unknown status"),
    (set_field(2, "status", "rejected: luck: none"), "unknown rejection"),
    (set_field(2, "status", "rejected: headroom: 0.08 V"), "names no device"),
    (set_field(2, "worst_gain_db", "50"), "rejected, but worst_gain_db"),
    (set_field(0, "origin", "sampler"), "origin"),
    (set_field(3, "origin", "seed"), "origin"),
    (set_field(1, "worst_current_ua", "52.1"), "on target, but it misses"),
    (set_field(10, "worst_current_ua", "51"), "off target, but it meets"),
    (set_field(5, "area_estimate_um2", "14999"), "rejected for area"),
    (set_field(8, "hand_offset_mv", "2.6"), "simulated, but hand_offset_mv"),
    (set_field(8, "hand_cm_sigma_mv", ""), "hand_cm_sigma_mv is empty"),
    (set_field(3, "hand_current_sigma_pct", ""), "hand_current_sigma_pct is empty"),
])
def test_garbled_trials_fail(spec_data, tmp_path, change, error):
    path = write(tmp_path / "trials.csv", edit_first(change))
    with pytest.raises(search_quality.StudyError, match=error):
        search_quality.read_trials(path, spec_data)


@pytest.mark.parametrize("current, status, missed", [("52.001", "off target", 2), ("52", "on target", 1)])
def test_targets_just_past_the_edge(spec_data, tmp_path, current, status, missed):
    # 52 uA is the current target
    lines = edit_first(set_field(10, "worst_current_ua", current))
    lines[11][lines[0].index("status")] = status
    summary = search_quality.summarise(search_quality.read_trials(write(tmp_path / "trials.csv", lines), spec_data),
                                       spec_data)
    assert summary.missed["total_current"] == missed
    assert summary.on_target == 3 + (status == "on target")


@pytest.mark.parametrize("report, error", [
    (None, "report.md is missing"),
    ("nothing", "no search time"),
    ("Command: `keigm size --sampler tpe --trials 13 --seed 11 --workers 3`\n| search time | 5 s |\n", "another run"),
    ("Command: `keigm size --sampler tpe --trials 13 --seed 7`\n| search time | 5 s |\n", "another run"),
])
def test_run_folders_of_another_run_fail(spec_data, tmp_path, report, error):
    folder = tmp_path / "tpe_seed7"
    folder.mkdir()
    shutil.copy(CASES / "search_quality_first/trials.csv", folder)
    if report is not None:
        (folder / "report.md").write_text(report)
    with pytest.raises(search_quality.StudyError, match=error):
        search_quality.collect(tmp_path, ["tpe"], [7], 13, spec_data)


def test_run_folder_with_other_trial_count_fails(spec_data, tmp_path):
    folder = tmp_path / "tpe_seed7"
    folder.mkdir()
    shutil.copy(CASES / "search_quality_first/trials.csv", folder)
    with pytest.raises(search_quality.StudyError, match="holds 14 trials, not the seed and 20"):
        search_quality.collect(tmp_path, ["tpe"], [7], 20, spec_data)


def test_missing_run_folder_fails(spec_data, tmp_path):
    with pytest.raises(search_quality.StudyError, match="trials.csv is missing"):
        search_quality.collect(tmp_path, ["nsga2"], [7], 13, spec_data)


# COMMAND

def test_summary_of_earlier_runs_goes_under_out(tmp_path, capsys):
    folder = tmp_path / "tpe_seed7"
    folder.mkdir()
    shutil.copy(CASES / "search_quality_first/trials.csv", folder)
    (folder / "report.md").write_text("Command: `keigm size --sampler tpe --trials 13 --seed 7 --workers 2`\n"
                                      "| search time | 9 s |\n")
    assert search_quality.main(["--no-run", "--trials", "13", "--seeds", "7", "--samplers", "tpe",
                                "--spec", str(ROOT / "tests/cases/gmc_cell_spec_first_margins.toml"),
                                "--out", str(tmp_path)]) == 0
    assert "| tpe | 7 | 14 | 8 | 6 | 3 | 1 | 1 | 9 |" in (tmp_path / "search_quality.txt").read_text()
    assert "2 workers" in capsys.readouterr().out


@pytest.mark.parametrize("option, value", [("--samplers", "tpe,annealing"), ("--seeds", "7,x"), ("--seeds", ","),
                                           ("--trials", "0")])
def test_bad_options_fail(tmp_path, option, value):
    with pytest.raises(SystemExit):
        search_quality.main(["--no-run", "--out", str(tmp_path), option, value])


def test_summary_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="trials.csv is missing"):
        search_quality.main(["--no-run", "--trials", "13", "--seeds", "7", "--samplers", "tpe", "--out", str(tmp_path)])
