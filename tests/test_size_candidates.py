import csv
import dataclasses
import os
from pathlib import Path

import pytest

from keigm import netlist, spec, sizing

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "tests/cases/gmc_cell_spec_first_margins.toml"  # the margins of the first sizing run, which the fake figures follow


@pytest.fixture(scope="module")
def spec_data():
    return spec.load(SPEC)


# SIGNOFF VALUES

def write_values(path, lines):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(lines)
    return path


def only(row, *corners):
    return dataclasses.replace(row, corners=corners)


def test_values_come_back_by_corner_and_sample_number(tmp_path, spec_data):
    rows = [only(spec_data.row("dc_gain"), "tt", "ss")]
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt sample 2", "51", "dB", "schematic"],
                                                  ["dc_gain", "tt sample 1", "52", "dB", "schematic"],
                                                  ["dc_gain", "ss sample 1", "48", "dB", "schematic"]])
    values = sizing.read_values(path, rows)
    assert values == {"dc_gain": {"tt": [52.0, 51.0], "ss": [48.0]}}
    verdict = spec.judge(rows[0], values["dc_gain"])
    assert (verdict.corner, verdict.sample, verdict.hit) == ("ss", 0, True)


def test_a_row_missing_a_corner_fails(tmp_path, spec_data):
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt sample 1", "52", "dB", "schematic"]])
    with pytest.raises(sizing.SizingError, match="row dc_gain has no value at ss"):
        sizing.read_values(path, [only(spec_data.row("dc_gain"), "tt", "ss")])


@pytest.mark.parametrize("line, error", [
    (["dc_gain", "tt sample x", "51", "dB", "schematic"], "cannot read"),
    (["dc_gain", "tt sample 1", "fifty", "dB", "schematic"], "cannot read"),
    (["dc_gain", "tt sample 1", "nan", "dB", "schematic"], "cannot read"),
    (["dc_gain", "tt sample 2", "51", "dB", "schematic"], "not 1 to N"),
    (["dc_gain", "tt", "51", "dB", "schematic"], "a nominal line for the row dc_gain, which is judged by its worst"),
])
def test_garbled_values_fail(tmp_path, spec_data, line, error):
    path = write_values(tmp_path / "values.csv", [line])
    with pytest.raises(sizing.SizingError, match=error):
        sizing.read_values(path, [only(spec_data.row("dc_gain"), "tt")])


def test_a_second_value_of_one_sample_fails(tmp_path, spec_data):
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt sample 1", "51", "dB", "schematic"],
                                                  ["dc_gain", "tt sample 1", "52", "dB", "schematic"]])
    with pytest.raises(sizing.SizingError, match="a second value of dc_gain at tt sample 1"):
        sizing.read_values(path, [only(spec_data.row("dc_gain"), "tt")])


def test_missing_values_fail(tmp_path, spec_data):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_values(tmp_path / "values.csv", [spec_data.row("dc_gain")])


def noise_row(spec_data):
    return next(row for row in spec.locked_rows(spec_data, every=True) if row.name == "input_noise")


def test_a_row_without_samples_comes_back_one_value_a_corner(tmp_path, spec_data):
    row = only(noise_row(spec_data), "tt", "ss")
    path = write_values(tmp_path / "values.csv", [["input_noise", "tt", "18.7", "nV/rtHz", "schematic"],
                                                  ["input_noise", "ss", "22.9", "nV/rtHz", "schematic"]])
    values = sizing.read_values(path, [row])
    assert values == {"input_noise": {"tt": [18.7], "ss": [22.9]}}
    verdict = sizing.judge_values(row, values["input_noise"])
    assert (verdict.value, verdict.corner, verdict.hit) == (22.9, "ss", True)
    path = write_values(tmp_path / "values.csv", [["input_noise", "tt sample 1", "18.7", "nV/rtHz", "schematic"]])
    with pytest.raises(sizing.SizingError, match="a worst line for the row input_noise, which is judged by its "
                                                 "nominal value"):
        sizing.read_values(path, [only(row, "tt")])


def test_a_swept_change_of_the_row_is_kept_beside_its_corner(tmp_path, spec_data):
    # the start-up rows sweep the ramp; the worst of both ramps is judged
    row = only(spec_data.row("dc_gain"), "tt")
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt ramp=100n sample 1", "47", "dB", "schematic"],
                                                  ["dc_gain", "tt ramp=10u sample 1", "45", "dB", "schematic"]])
    values = sizing.read_values(path, [row])
    assert values == {"dc_gain": {"tt ramp=100n": [47.0], "tt ramp=10u": [45.0]}}
    verdict = sizing.judge_values(row, values["dc_gain"])
    assert (verdict.value, verdict.corner) == (45.0, "tt ramp=10u")


def test_values_carry_the_load_given_with_at(tmp_path, spec_data):
    rows = [only(spec_data.row("dc_gain"), "tt")]
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt cload=4p sample 1", "51", "dB", "schematic"]])
    assert sizing.read_values(path, rows, "cload=4p") == {"dc_gain": {"tt": [51.0]}}
    # a run at 4 pF when the bench's own load was asked, and the other way round
    with pytest.raises(sizing.SizingError, match="ran at 'cload=4p', not at the bench's own load"):
        sizing.read_values(path, rows)
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt ramp=10u sample 1", "51", "dB", "schematic"]])
    with pytest.raises(sizing.SizingError, match="ran at 'ramp=10u', without 'cload=4p'"):
        sizing.read_values(path, rows, "cload=4p")


def sigma_row():
    return next(row for row in spec.locked_rows(spec.load(SPEC)) if row.name == "offset_sigma")


def test_sigma_rows_come_back_per_corner_and_the_greatest_is_judged(tmp_path):
    row = only(sigma_row(), "tt", "ss")
    for lines in ([["offset_sigma", "tt, sigma of 30 samples", "1.9", "mV", "schematic"],
                   ["offset_sigma", "ss, sigma of 30 samples", "2.01", "mV", "schematic"]],
                  [["offset_sigma", "ss, sigma of 30 samples", "2.01", "mV", "schematic"],
                   ["offset_sigma", "tt, sigma of 30 samples", "1.9", "mV", "schematic"]]):
        values = sizing.read_values(write_values(tmp_path / "values.csv", lines), [row])
        verdict = sizing.judge_sigma(row, values["offset_sigma"])
        assert (verdict.value, verdict.corner, verdict.count, verdict.hit) == (2.01, "ss", 30, False)
        assert verdict.margin == pytest.approx(-0.01)
    verdict = sizing.judge_sigma(row, {"tt": sizing.Sigma(1.999, 30)})
    assert verdict.hit and verdict.on_target


@pytest.mark.parametrize("line, error", [
    (["offset_sigma", "tt sample 1", "1.9", "mV", "schematic"], "a worst line for the row offset_sigma"),
    (["offset_sigma", "tt, sigma of x samples", "1.9", "mV", "schematic"], "cannot read"),
    (["offset_sigma", "tt, sigma of 30 samples", "inf", "mV", "schematic"], "cannot read"),
])
def test_garbled_sigma_values_fail(tmp_path, line, error):
    with pytest.raises(sizing.SizingError, match=error):
        sizing.read_values(write_values(tmp_path / "values.csv", [line]), [only(sigma_row(), "tt")])


def test_load_goes_to_signoff_only_where_a_bench_holds_another(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/a.sp").write_text("* a\n.param vdd=1.2 cload=1p\n")
    (tmp_path / "benches/b.sp").write_text("* b\n.param vdd=1.2 cload=1p ripple=10m\n")
    assert sizing.load_changes(["a", "b"], 1.0, tmp_path) == []
    assert sizing.load_changes(["a", "b"], 4.0, tmp_path) == ["cload=4p"]
    assert sizing.load_changes(["a"], 1.01, tmp_path) == ["cload=1.01p"]
    (tmp_path / "benches/b.sp").write_text("* b\n.param vdd=1.2\ncl1 outp 0 1p\n")
    with pytest.raises(sizing.SizingError, match="b.sp sets cload in 0 .param lines"):
        sizing.load_changes(["a", "b"], 4.0, tmp_path)


def test_live_benches_take_the_load_from_signoff():
    benches = sorted({row.bench for row in sizing.candidate_rows(spec.load(SPEC))} - {"gmc_cell"})
    assert sizing.load_changes(benches, 4.0) == ["cload=4p"]


# CANDIDATES ON MISMATCH, WITH A STAND-IN FOR SIGNOFF SIM

# The stand-in reads the candidate's configuration as signoff would: the rows of the included lock
# and its own [[spec]] rows, each at its corners with its samples and its swept changes. A row's value
# falls by 0.01 a sample (for a sigma it grows by 0.01 a corner), so sample 30 is the least.
FAKE_SIGNOFF = r'''#!/usr/bin/env python3
import csv, itertools, os, sys, tomllib
from pathlib import Path
config, bench = sys.argv[2], sys.argv[3]
data = tomllib.loads(Path(config).read_text())
name = data["name"]
load = [sys.argv[index + 1] for index, word in enumerate(sys.argv) if word == "--at"]
with open("build/fake_signoff_calls", "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + "\n")
limits = tomllib.loads(Path(data["include"]).read_text())
corners = [entry["name"] for entry in limits["corner"]]
rows = limits["spec"] + data.get("spec", [])
figure = {row["name"]: row["figure"] for row in rows}
# a value given for a row holds for every row of its figure, as signoff's would
values = {"dc_gain": 55.0, "unity_gain_frequency": 14.0, "phase_margin": 75.0, "cmfb_phase_margin": 70.0,
          "total_current": 45.0, "cm_error": 3.0, "psrr_vdd_diff": 65.0, "psrr_methods_agree": 0.5,
          "offset_sigma": 1.5, "input_noise": 20.0, "swing": 1.3, "startup_settled": 1.3}
values.update({key: float(value) for key, value in (item.split("=") for item in os.environ.get("FAKE_VALUES", "").split(",") if item)})
values = {figure[name]: value for name, value in values.items()}
# without mismatch the halves match, so the nominal run's differential PSRR stands far over the samples'
nominal = {"psrr.vdd_diff_db": 98.0}
# the candidate's configuration must carry the project's benches whole, post scripts and all
entry = next(entry for entry in data["bench"] if entry["name"] == bench)
if bench == "psrr" and entry.get("post") != "python3 -m keigm.checks.psrr_fft":
    print("psrr has no post script", file=sys.stderr)
    sys.exit(2)
broken = os.environ.get("FAKE_UNMEASURED", "")
folder = Path("build/signoff") / f"{name}.sim.{bench}" / "spec"
folder.mkdir(parents=True, exist_ok=True)
with open(folder / "values.csv", "w", newline="") as handle:
    writer = csv.writer(handle)
    writer.writerow(["row", "where", "value", "unit", "netlist"])
    for row in rows:
        if row["figure"].split(".")[0] != bench or row["name"] == broken:
            continue
        limit = row.get("min", row.get("max"))
        value = values.get(row["figure"], limit * 1.2 + 0.3 if "min" in row else limit * 0.8)
        step = 0.01 if row["figure"] in values else 0.001 * abs(value)
        swept = [[f"{key}={item}" for item in items] for key, items in sorted(row.get("at", {}).items())]
        for number, corner in enumerate(row.get("corners", corners)):
            for changes in itertools.product(*swept):
                where = " ".join([corner, *load, *changes])
                if row.get("statistic") == "sigma":
                    writer.writerow([row["name"], f"{where}, sigma of 30 samples", value + step * number, "", "schematic"])
                elif row.get("samples", 1) > 1:
                    for sample in range(1, row["samples"] + 1):
                        writer.writerow([row["name"], f"{where} sample {sample}", value - step * sample, "", "schematic"])
                else:
                    writer.writerow([row["name"], where, nominal.get(row["figure"], value), "", "schematic"])
if os.environ.get("FAKE_CRASH"):
    print("Traceback: something else")
    sys.exit(1)
if broken and any(row["name"] == broken and row["figure"].startswith(bench + ".") for row in rows):
    print(f"row {broken}, not measured: 1 of 210 runs gave no value")
    print("Not a sign-off. Schematic of gmc_cell")
    sys.exit(1)
print("Not a sign-off. Schematic of gmc_cell")
'''
BENCHES = ("diff_loop", "cmfb_loop", "op", "startup", "psrr", "offset", "cmrr", "noise", "swing", "aggressor")


def make_fake_root(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/gmc_cell.limits.toml").write_text((ROOT / "signoff/gmc_cell.limits.toml").read_text())
    (root / "benches").mkdir()
    for bench in BENCHES:
        (root / "benches" / f"{bench}.sp").write_text((ROOT / "benches" / f"{bench}.sp").read_text())
    (root / "signoff/gmc_cell.toml").write_text((ROOT / "signoff/gmc_cell.toml").read_text())
    (root / "specs").mkdir()
    (root / "specs/gmc_cell.toml").write_text(SPEC.read_text())
    (root / "specs/gmc_cell_4pf.toml").write_text(SPEC.read_text().replace("load_pf = 1.0", "load_pf = 4.0"))
    (root / "build").mkdir()
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return root


@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    return make_fake_root(tmp_path, monkeypatch)


def run_fake(root, name="gmc_cell", **options):
    spec_data = spec.load(root / "specs" / f"{name}.toml", root=root)
    sizes = netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml")
    return sizing.mismatch(sizes, "fake_candidate", spec_data, root / "build/candidate", root=root,
                           stream=open(os.devnull, "w"), **options)


def calls(root):
    return (root / "build/fake_signoff_calls").read_text().splitlines()


def test_candidate_rows_judged_on_their_worst_sample(fake_root):
    verdicts, skipped = run_fake(fake_root, area_um2=14600.0)
    by_name = {verdict.row.name: verdict for verdict in verdicts}
    # the stand-in lowers each value by 0.01 a sample, so sample 30 is least and greatest is sample 1
    assert by_name["dc_gain"].value == pytest.approx(54.7) and by_name["dc_gain"].sample == 29
    assert by_name["total_current"].value == pytest.approx(44.99) and by_name["total_current"].sample == 0
    assert all(verdict.hit for verdict in verdicts)
    assert skipped == []
    assert by_name["psrr_vdd_diff"].value == pytest.approx(64.7)
    # the stand-in's sigma grows by 0.01 a corner, so fs, the last, is the greatest
    offset = by_name["offset_sigma"]
    assert (offset.value, offset.corner, offset.sample, offset.count) == (pytest.approx(1.56), "fs", None, 30)
    # rows without samples come back one value a corner, and the area from the hand estimate
    assert (by_name["input_noise"].value, by_name["input_noise"].count) == (20.0, 1)
    assert (by_name["area"].value, by_name["area"].corner) == (14600.0, "the hand area estimate")
    # the project's own rows are judged too, each at its swept changes, and none is binding
    startup = by_name["startup_settled"]
    assert startup.row.project and startup.corner.split()[1] in ("ramp=100n", "ramp=10u")
    assert by_name["current_margin"].row.limit == 54.0
    assert not any(call.count("--at") for call in calls(fake_root))
    assert [call.split()[2] for call in calls(fake_root)][:4] == ["psrr", "diff_loop", "cmfb_loop", "op"]


def test_candidate_rows_are_the_lock_then_the_project(fake_root):
    names = [row.name for row in sizing.candidate_rows(spec.load(fake_root / "specs/gmc_cell.toml", root=fake_root),
                                                        fake_root)]
    assert names[:3] == ["dc_gain", "unity_gain_frequency", "phase_margin"]
    assert names.index("area") < names.index("dc_gain_margin")
    assert names[-1] == "swing_low_supply"


def test_a_project_row_that_repeats_a_locked_name_fails(fake_root):
    path = fake_root / "signoff/gmc_cell.toml"
    path.write_text(path.read_text().replace('name = "dc_gain_margin"', 'name = "dc_gain"'))
    with pytest.raises(spec.SpecError, match="the lock holds a row of that name"):
        run_fake(fake_root)


def test_area_without_an_estimate_is_not_run(fake_root):
    _, skipped = run_fake(fake_root)
    assert [(row.name, words) for row, words in skipped] == [
        ("area", "a figure of the layout; the hand area estimate stands in")]


@pytest.mark.parametrize("change, error", [
    (lambda text: text.replace('post = "python3 -m keigm.checks.psrr_fft"\n', ""), "exited with 2"),
    (lambda text: text.replace('name = "psrr"', 'name = "psrr_old"'), "configures no bench psrr"),
    (lambda text: text.replace('[[bench]]', '[[bench', 1), "gmc_cell.toml\\S* "),
])
def test_candidate_configuration_follows_the_project_benches(fake_root, change, error):
    path = fake_root / "signoff/gmc_cell.toml"
    path.write_text(change(path.read_text()))
    with pytest.raises((sizing.SizingError, spec.SpecError), match=error):
        run_fake(fake_root)


def test_candidate_configuration_carries_each_bench_whole(fake_root):
    run_fake(fake_root)
    import tomllib
    config = tomllib.loads((fake_root / "build/candidate/signoff.toml").read_text())
    aggressor = next(entry for entry in config["bench"] if entry["name"] == "aggressor")
    assert aggressor["as_printed"] == ["diff_peak_mv", "bounce_peak_mv", "cm_peak_mv"]
    assert config["cell"] == [{"name": "gmc_cell", "schematic": "build/candidate/gmc_cell.spice",
                               "ports": sizing.PORTS}]
    assert any(entry["name"] == "startup_settled" for entry in config["spec"])


def test_candidate_without_the_project_configuration_fails(fake_root):
    (fake_root / "signoff/gmc_cell.toml").unlink()
    with pytest.raises(sizing.SizingError, match="gmc_cell.toml is missing"):
        run_fake(fake_root)


@pytest.mark.parametrize("value, hit", [(10.29, False), (10.31, True)])
def test_candidate_just_past_a_limit_misses(fake_root, monkeypatch, value, hit):
    monkeypatch.setenv("FAKE_VALUES", f"unity_gain_frequency={value}")
    verdicts, _ = run_fake(fake_root)
    ugf = next(verdict for verdict in verdicts if verdict.row.name == "unity_gain_frequency")
    assert ugf.hit == hit


def test_candidate_with_an_unmeasured_row_misses_it(fake_root, monkeypatch):
    monkeypatch.setenv("FAKE_UNMEASURED", "cmfb_phase_margin")
    verdicts, _ = run_fake(fake_root)
    cmfb = next(verdict for verdict in verdicts if verdict.row.name == "cmfb_phase_margin")
    assert not cmfb.hit and cmfb.note.startswith("not measured: 1 of 210 runs")
    assert sizing.least_relative(verdicts) == -float("inf")


def test_signoff_failing_otherwise_is_an_error(fake_root, monkeypatch):
    monkeypatch.setenv("FAKE_CRASH", "1")
    with pytest.raises(sizing.SizingError, match="exited with 1"):
        run_fake(fake_root)


def test_a_candidate_stops_at_the_first_bench_where_it_misses(fake_root, monkeypatch):
    # psrr runs first; its miss leaves every later bench out, the project's rows included
    monkeypatch.setenv("FAKE_VALUES", "psrr_methods_agree=3.5")
    verdicts, skipped = run_fake(fake_root, stop_on_miss=True)
    assert [call.split()[2] for call in calls(fake_root)] == ["psrr"]
    assert {verdict.row.bench for verdict in verdicts} == {"psrr"}
    assert dict((row.name, words) for row, words in skipped)["dc_gain"] == \
        "the candidate had already missed psrr_methods_agree"
    # a stretch miss does not stop it
    (fake_root / "build/fake_signoff_calls").unlink()
    monkeypatch.setenv("FAKE_VALUES", "offset_sigma=2.5")
    verdicts, skipped = run_fake(fake_root, stop_on_miss=True, area_um2=14000.0)
    assert len(calls(fake_root)) == len(BENCHES) and skipped == []


def test_4pf_mismatch_runs_every_bench_at_4pf(fake_root):
    verdicts, _ = run_fake(fake_root, "gmc_cell_4pf")
    assert sorted(call.split()[2] for call in calls(fake_root)) == sorted(BENCHES)
    assert all(" --at cload=4p" in call for call in calls(fake_root))
    assert all(verdict.hit for verdict in verdicts)


# FIGURE OF MERIT

def test_guaranteed_fom_by_hand(spec_data):
    # 12.85 MHz into 1 pF over 51.2 uA is 251 MHz pF/mA; at 4 pF four times that
    rows = {row.name: row for row in spec.locked_rows(spec_data)}
    verdicts = [spec.Verdict(row=rows["unity_gain_frequency"], value=12.85, corner="ss", sample=3, count=30,
                             margin=2.85, hit=True, on_target=False),
                spec.Verdict(row=rows["total_current"], value=51.2, corner="ff_hot", sample=9, count=30,
                             margin=8.8, hit=True, on_target=True)]
    assert sizing.guaranteed_fom(verdicts, 1.0) == pytest.approx(251.0, abs=0.1)
    assert sizing.guaranteed_fom(verdicts[::-1], 4.0) == pytest.approx(1003.9, abs=0.1)
    assert sizing.guaranteed_fom(verdicts[:1], 1.0) is None


# SEED BESIDE THE WINNER

HAND_POINT = {"gm1_us": 200.0, "tail_ua": 20.0, "gm_us": 180.0, "c_out_pf": 4.5, "total_ua": 50.0, "ugf_mhz": 6.37,
              "dc_gain_db": 50.0, "r_out_mohm": 1.75, "pm_deg": 80.0, "fold_pole_mhz": 40.0, "offset_mv": 1.9,
              "noise_nv": 20.0, "current_sigma_pct": 2.0, "cm_sigma_mv": 4.0, "cmfb_headroom_v": 0.11,
              "area_um2": 14000.0}


def test_hand_reasons_on_a_hand_point(fake_root):
    # UGF 13.5 MHz into 4.5 pF needs Gm = 2 pi 13.5 MHz 4.5 pF = 381.7 uS; with 180 of the pair's
    # 200 uS reaching the output and the pair at gm/ID 200 / 10 = 20, a tail of
    # 2 x 381.7 / 0.9 / 20 = 42.4 uA, and the supply grows by 22.4 uA to 72 uA
    spec_data = spec.load(fake_root / "specs/gmc_cell_4pf.toml", root=fake_root)
    assert spec_data.row("unity_gain_frequency").target == 13.5
    reason = sizing.hand_reason(spec_data.row("total_current"), HAND_POINT, spec_data)
    assert reason == ("the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS "
                      "into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it "
                      "gives this trial there")
    assert sizing.hand_reason(spec_data.row("unity_gain_frequency"), HAND_POINT, spec_data).endswith(
        "13.5 MHz needs Gm = 2 pi UGF C = 382 uS")
    # 40 dB is 100 V/V, which over 180 uS needs 0.56 Mohm
    assert sizing.hand_reason(spec_data.row("dc_gain"), HAND_POINT, spec_data).endswith("needs 0.6 Mohm at that Gm")
    assert sizing.hand_reason(spec_data.row("total_current"), {}, spec_data) == \
        "the hand model gave no figure for this trial"


def figures_for(current, ugf):
    return {corner: {"op.total_ua": current, "diff_loop.ugf_mhz": ugf, "diff_loop.dc_gain_db": 55.0,
                     "diff_loop.pm_deg": 80.0, "cmfb_loop.pm_deg": 70.0, "cmfb_loop.dc_gain_db": 80.0,
                     "cmfb_loop.ugf_mhz": 5.0, "op.cm_error_mv": 0.1} for corner in ("tt", "ss_cold", "ff_hot")}


def sized_trial(number, current, ugf, spec_data, stretch_missed=()):
    made = sizing.Trial(number, dict(sizing.SEED_VALUES, i_tail=20.0), origin="seed" if number == 0 else "sampler")
    made.sizes = netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml")
    made.hand = dict(HAND_POINT)
    made.figures = figures_for(current, ugf)
    made.stretch_missed = list(stretch_missed)
    sizing.judge_nominal(made, spec_data)
    return made


def stage(root, name, trials, in_place=None, tables_root=None):
    spec_data = spec.load(root / "specs" / f"{name}.toml", root=root)
    made = [sized_trial(number, current, ugf, spec_data, *rest) for number, current, ugf, *rest in trials]
    outcome = sizing.Outcome(made, made[0])
    options = {"tables_root": tables_root} if tables_root else {}
    sizing.sample_stage(outcome, spec_data, root / "build/size", in_place=in_place, root=root,
                        stream=open(os.devnull, "w"), **options)
    return outcome, sizing.report(outcome, spec_data, "keigm size test", "today")


def test_seed_runs_on_mismatch_beside_the_adopted_trial(fake_root):
    # the seed draws 56 uA, past the target of 52, so it is off target; trial 1 is on target
    outcome, text = stage(fake_root, "gmc_cell", [(0, 56.0, 14.0), (1, 50.0, 14.0)])
    assert outcome.adopted.number == 1
    assert sorted(outcome.sampled) == [0, 1]
    assert "| Row | Limit | Target | Seed, trial 0 | Trial 1 | Hand reason of a miss |" in text
    assert "for the seed and trial 1 (adopted)" in text
    assert "### Trial 0: the seed, run on mismatch beside the winner, not on target at the sizing corners" in text
    assert "| area | at most 15000 um2 | 15000 | 14000 um2 at the hand area estimate, hit (stretch) |" in text
    # every row of the lock, every project row and the figure of merit
    section = text.split("## Every row")[1].split("## Seed")[0]
    table = [line for line in section.splitlines() if line.startswith("| ")]
    assert len(table) == 1 + 12 + 17 + 1
    # 13.7 MHz into 1 pF over 44.99 uA
    assert table[-1].startswith("| guaranteed FOM | | | 305 MHz pF/mA | 305 MHz pF/mA |")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_best_trial_runs_in_place_of_a_winner_when_none_is_on_target(fake_root, order):
    # least relative margins at the sizing corners: 58 uA leaves 2/60, 59 uA 1/60; the UGF of
    # 11 MHz is under the target of 13.5 in both
    currents = {1: 58.0, 2: 59.0}
    outcome, text = stage(fake_root, "gmc_cell", [(0, 59.5, 11.0), *[(n, currents[n], 11.0) for n in order]])
    assert outcome.adopted is None and not outcome.candidates
    assert outcome.stand_in.number == 1
    assert sorted(outcome.sampled) == [0, 1]
    assert "No trial was on target at every sizing corner, so trial 1, the one with the greatest least relative " \
           "margin there (+0.033), ran on mismatch in place of a winner." in text
    assert "### Trial 1: not on target at the sizing corners, run in place of a winner, not adopted" in text
    assert "for the seed and trial 1 (not on target at the sizing corners" in text
    assert "no sizes.toml" in text


def test_seed_that_is_the_best_trial_runs_once(fake_root):
    outcome, text = stage(fake_root, "gmc_cell", [(0, 57.0, 11.0), (1, 59.0, 11.0)])
    assert outcome.stand_in.number == 0
    assert len(calls(fake_root)) == len(BENCHES)
    assert "for the seed, which is also the trial beside it (not on target at the sizing corners" in text
    assert "| Row | Limit | Target | Seed, trial 0 | Hand reason of a miss |" in text


def test_miss_prints_its_figure_and_hand_reason(fake_root, monkeypatch):
    # the stand-in reads 70 uA less 0.01 a sample, so the worst is 69.99 uA at sample 1
    monkeypatch.setenv("FAKE_VALUES", "total_current=70")
    outcome, text = stage(fake_root, "gmc_cell_4pf", [(0, 56.0, 14.0), (1, 50.0, 14.0)])
    assert outcome.adopted is None
    row = next(line for line in text.split("## Seed")[0].splitlines() if line.startswith("| total_current"))
    assert "| 69.99 uA at tt sample 1, MISSED |" in row
    assert "seed, the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF" in row
    assert "trial 1, the hand model needs 72 uA" in row
    assert "on the schematic at 4 pF per output" in text
    assert "### Trial 1: not adopted, its worst sample misses total_current, current_margin" in text
    assert "| total_current | at most 60 uA | 52 | 69.99 uA | tt sample 1 | -9.99 | MISSED; the hand model needs" \
        in text


def test_a_missed_project_row_stops_the_adoption(fake_root, monkeypatch):
    # 55 uA holds the locked 60 uA but not the design's own 54 uA
    monkeypatch.setenv("FAKE_VALUES", "total_current=55.1")
    outcome, text = stage(fake_root, "gmc_cell", [(0, 56.0, 14.0), (1, 50.0, 14.0)])
    assert outcome.adopted is None
    assert "### Trial 1: not adopted, its worst sample misses current_margin" in text
    # and it ranks nothing: the least relative margin counts the lock's binding rows alone
    verdicts = outcome.sampled[1][0]
    assert sizing.least_relative(verdicts) == pytest.approx((60 - 55.09) / 60)


def in_place_stand_in(fake_root, monkeypatch, holds):
    """A design in place whose run is the stand-in's, with the offset sigma row held or missed."""
    class Passing:
        def __init__(self, *args, **kwargs):
            pass

    monkeypatch.setattr(sizing.candidates, "Hand", Passing)
    monkeypatch.setattr(sizing.candidates, "precheck", lambda hand, trial, limits, drawn: True)
    real = sizing.candidates.mismatch

    def mismatch(sizes, name, *args, **kwargs):
        if name.endswith("in_place"):
            monkeypatch.setenv("FAKE_VALUES", f"offset_sigma={1.5 if holds else 2.5}")
        result = real(sizes, name, *args, **kwargs)
        monkeypatch.setenv("FAKE_VALUES", "offset_sigma=2.5")
        return result

    monkeypatch.setattr(sizing.candidates, "mismatch", mismatch)
    return ROOT / "design/gmc_cell/sizes.toml"


@pytest.mark.parametrize("holds", [True, False])
def test_a_stretch_row_that_the_design_in_place_holds_must_hold(fake_root, monkeypatch, holds):
    in_place = in_place_stand_in(fake_root, monkeypatch, holds)
    outcome, text = stage(fake_root, "gmc_cell", [(0, 56.0, 14.0), (1, 50.0, 14.0)], in_place=in_place)
    candidate = outcome.candidates[0]
    if holds:
        assert outcome.adopted is None
        assert candidate[3] == "not adopted, it misses the stretch rows offset_sigma that the design in place holds"
    else:
        # neither holds it, and the margins tie, so the candidate does not beat the design in place
        assert candidate[3].startswith("meets every binding row, but its least relative margin")


def test_trials_that_hold_the_stretch_prechecks_rank_first(fake_root):
    spec_data = spec.load(fake_root / "specs/gmc_cell.toml", root=fake_root)
    missed = [("area", "15200 um2 estimated (most 15000 um2)", 0.013)]
    # trial 1 draws less and trial 2 reaches further, so both stand in the Pareto set
    trials = [sized_trial(1, 48.0, 14.0, spec_data, missed), sized_trial(2, 49.0, 14.5, spec_data)]
    for ordered in (trials, trials[::-1]):
        assert [trial.number for trial in sizing.pareto(ordered)] == [2, 1]
    outcome, text = stage(fake_root, "gmc_cell", [(0, 56.0, 14.0), (1, 48.0, 14.0, missed)])
    assert outcome.adopted.number == 1
    assert "Stretch prechecks missed, so ranked behind the trials that hold them: area, 15200 um2 estimated" in text
    assert "| simulated although a stretch precheck missed (ranked behind) | 1 |" in text


def test_seed_rejected_before_simulation_still_runs_on_mismatch(fake_root):
    spec_data = spec.load(fake_root / "specs/gmc_cell_4pf.toml", root=fake_root)
    made = [sized_trial(number, 50.0, 14.0, spec_data) for number in (0, 1)]
    for trial in made:
        trial.figures, trial.verdicts = {}, []
        trial.rejected, trial.reject_kind = "current sigma: 2.60 % by hand (most 2.5 %)", "current sigma"
    outcome = sizing.Outcome(made, made[0])
    sizing.sample_stage(outcome, spec_data, fake_root / "build/size", root=fake_root, stream=open(os.devnull, "w"))
    assert sorted(outcome.sampled) == [0] and outcome.stand_in is None
    text = sizing.report(outcome, spec_data, "keigm size test", "today")
    assert "for the seed alone, since no other trial was simulated" in text
    assert "| total_current | at most 60 uA | 52 | 44.99 uA at tt sample 1, hit |  |" in text
    assert "Rejected before simulation: current sigma: 2.60 %" in text


def test_no_mismatch_stage_without_candidates(fake_root):
    spec_data = spec.load(fake_root / "specs/gmc_cell.toml", root=fake_root)
    made = [sized_trial(0, 50.0, 14.0, spec_data)]
    outcome = sizing.Outcome(made, made[0])
    sizing.sample_stage(outcome, spec_data, fake_root / "build/size", candidates=0, root=fake_root)
    assert not outcome.sampled
    assert "(--candidates 0)" in sizing.report(outcome, spec_data, "keigm size test", "today")


def test_scratch_lies_under_build(tmp_path):
    assert sizing.scratch(tmp_path / "build/gmc_cell", tmp_path) == (tmp_path / "build/gmc_cell").resolve()
    assert sizing.scratch(tmp_path / "design/gmc_cell_4pf", tmp_path) == \
        (tmp_path / "build/size/design_gmc_cell_4pf").resolve()
    assert sizing.scratch(Path("/tmp/h/smoke"), tmp_path) == (tmp_path / "build/size/tmp_h_smoke").resolve()


# THE REPORT OF A FIXED SMALL RUN, HELD BYTE FOR BYTE

REPORT_CASES = {
    "adopted": ("gmc_cell", [(0, 56.0, 14.0), (1, 50.0, 14.0), (2, 51.0, 14.5)], ""),
    "missed_4pf": ("gmc_cell_4pf", [(0, 56.0, 14.0), (1, 50.0, 14.0)], "total_current=70"),
}


def small_run(root, name, trials, values, monkeypatch, tmp_path):
    """The stand-in's run of report(), trials.csv and pareto.csv, with the machine and the commit fixed."""
    monkeypatch.setenv("FAKE_VALUES", values)
    monkeypatch.setattr(sizing.reporting, "machine", lambda: "a test machine, 8 cores")
    monkeypatch.setattr(sizing.reporting, "sources", lambda: "commit 0000000")
    monkeypatch.setattr(spec, "ROOT", root.resolve())
    spec_data = spec.load(root / "specs" / f"{name}.toml", root=root)
    made = [sized_trial(number, current, ugf, spec_data) for number, current, ugf in trials]
    rejected = sizing.Trial(len(made), dict(sizing.SEED_VALUES, i_tail=22.0), origin="sampler")
    rejected.rejected, rejected.reject_kind = "current sigma: 2.60 % by hand (most 2.5 %)", "current sigma"
    made.append(rejected)
    outcome = sizing.Outcome(made, made[0], benchmark={"runs": 12})
    outcome.seconds.update(search=10.0, mismatch=20.0, total=30.0)
    sizing.sample_stage(outcome, spec_data, root / "build/size", in_place=None, root=root,
                        stream=open(os.devnull, "w"))
    front = sizing.pareto(made)
    sizing.write_trials(made, tmp_path / "trials.csv", front)
    sizing.write_trials(front, tmp_path / "pareto.csv", front)
    text = sizing.report(outcome, spec_data, f"keigm size specs/{name}.toml --trials {len(trials)}", "2026-12-23 03:00 UTC")
    return "\n".join([text, "== trials.csv", (tmp_path / "trials.csv").read_text(), "== pareto.csv",
                      (tmp_path / "pareto.csv").read_text()])


@pytest.mark.parametrize("case", sorted(REPORT_CASES))
def test_report_of_a_fixed_small_run_is_unchanged(fake_root, monkeypatch, tmp_path, case):
    name, trials, values = REPORT_CASES[case]
    text = small_run(fake_root, name, trials, values, monkeypatch, tmp_path)
    fixture = ROOT / "tests/cases" / f"size_report_{case}.md"
    assert text == fixture.read_text(), f"the report differs from {fixture.name}"


def test_trade_ends_and_the_hand_model_beside_them(fake_root):
    # at 60 uA the hand tail is 60 - (50 - 20) = 30 uA, gm1 = 15 uA x 20 /V = 300 uS, Gm 270 uS,
    # so 270 / (2 pi 4.5 pF) = 9.55 MHz; 10 MHz needs Gm 282.7 uS, a tail of 31.4 uA and 61.4 uA in all
    _, text = stage(fake_root, "gmc_cell", [(0, 56.0, 14.0), (1, 50.0, 9.0), (2, 61.0, 16.0), (3, 58.0, 12.0)])
    section = text.split("## UGF against current")[1].split("## Result")[0]
    assert "| best UGF at 60 uA | 0 | 14.00 MHz | 56.0 uA | 9.55 MHz at 60 uA |" in section
    assert "| least current at 10 MHz | 0 | 14.00 MHz | 56.0 uA | 61.4 uA for 10 MHz |" in section
    # a seed that draws 1.25 times its ss_cold current at its worst corner: 60 uA there is 48 uA at ss_cold,
    # so the tail is 48 - 30 = 18 uA, Gm 162 uS and 5.73 MHz; 61.4 uA at ss_cold is 76.8 uA at the worst corner
    outcome, _ = stage(fake_root, "gmc_cell", [(0, 56.0, 14.0), (1, 50.0, 9.0)])
    outcome.seed.figures["ss_cold"]["op.total_ua"] = 56.0 / 1.25
    spec_data = spec.load(fake_root / "specs" / "gmc_cell.toml", root=fake_root)
    section = "\n".join(sizing.reporting._trade_section(outcome, spec_data))
    assert "| 5.73 MHz at 60 uA |" in section
    assert "| 76.8 uA for 10 MHz |" in section
    # a seed without a simulated ss_cold has no hand figure beside the trade
    del outcome.seed.figures["ss_cold"]
    assert "no hand figure of the seed" in "\n".join(sizing.reporting._trade_section(outcome, spec_data))
    # in the other order of the trials the same ends are found
    _, text = stage(fake_root, "gmc_cell", [(0, 59.0, 9.5), (3, 58.0, 12.0), (2, 61.0, 16.0), (1, 50.0, 9.0)])
    section = text.split("## UGF against current")[1].split("## Result")[0]
    assert "| best UGF at 60 uA | 3 | 12.00 MHz | 58.0 uA |" in section
    assert "| least current at 10 MHz | 3 | 12.00 MHz | 58.0 uA |" in section
