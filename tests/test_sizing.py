import csv
import statistics
import subprocess
from pathlib import Path

import pytest

from keigm import handmodel, kit, spec, sizing
from keigm.topology import folded_cascode as topology

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "tests/cases/gmc_cell_spec_first_margins.toml"  # the margins of the first sizing run, which the fake figures follow


@pytest.fixture(scope="module")
def spec_data():
    return spec.load(SPEC)


def trial(number, current, ugf, on_target=True):
    made = sizing.Trial(number, {})
    made.figures = {"tt": {"op.total_ua": current, "diff_loop.ugf_mhz": ugf}}
    row = spec.load(SPEC).row("dc_gain")
    made.verdicts = [spec.Verdict(row=row, value=55.0 if on_target else 45.0, corner="tt", sample=0, count=1,
                                  margin=15.0 if on_target else 5.0, hit=True, on_target=on_target)]
    return made


# DESIGN VARIABLES

def test_variables_refuse_a_missing_or_outside_value():
    values = dict(sizing.SEED_VALUES, i_tail=19.0)
    topology.check(values)
    with pytest.raises(topology.DesignError, match="i_tail is missing"):
        topology.check({key: value for key, value in values.items() if key != "i_tail"})
    with pytest.raises(topology.DesignError, match="gmid_in = 24.01"):
        topology.check(dict(values, gmid_in=24.01))
    with pytest.raises(topology.DesignError, match="unknown design variables: gmid_out"):
        topology.check(dict(values, gmid_out=10.0))
    with pytest.raises(topology.DesignError, match="not a number"):
        topology.check(dict(values, l_in="0.9"))


def test_seed_values_lie_inside_the_ranges():
    topology.check(dict(sizing.SEED_VALUES, i_tail=sum(sizing.SEED_TAIL) / 2))


# PARETO SET

def test_pareto_keeps_the_trials_nothing_beats_in_both_orders():
    low_current, fast, beaten, off = trial(1, 40.0, 12.0), trial(2, 45.0, 15.0), trial(3, 46.0, 14.0), \
        trial(4, 30.0, 20.0, on_target=False)
    for order in ([low_current, fast, beaten, off], [off, beaten, fast, low_current]):
        assert {item.number for item in sizing.pareto(order)} == {1, 2}


# SIGNOFF VALUES

def write_values(path, lines):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(lines)
    return path


def test_values_come_back_by_corner_and_sample_number(tmp_path, spec_data):
    rows = [spec_data.row("dc_gain")]
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt sample 2", "51", "dB", "schematic"],
                                                  ["dc_gain", "tt sample 1", "52", "dB", "schematic"],
                                                  ["dc_gain", "ss sample 1", "48", "dB", "schematic"]])
    values = sizing.read_values(path, rows)
    assert values == {"dc_gain": {"tt": [52.0, 51.0], "ss": [48.0]}}
    verdict = spec.judge(rows[0], values["dc_gain"])
    assert (verdict.corner, verdict.sample, verdict.hit) == ("ss", 0, True)


@pytest.mark.parametrize("line, error", [
    (["dc_gain", "tt sample x", "51", "dB", "schematic"], "cannot read"),
    (["dc_gain", "tt sample 1", "fifty", "dB", "schematic"], "cannot read"),
    (["dc_gain", "tt sample 1", "nan", "dB", "schematic"], "cannot read"),
    (["dc_gain", "tt sample 2", "51", "dB", "schematic"], "not 1 to N"),
])
def test_garbled_values_fail(tmp_path, spec_data, line, error):
    path = write_values(tmp_path / "values.csv", [line])
    with pytest.raises(sizing.SizingError, match=error):
        sizing.read_values(path, [spec_data.row("dc_gain")])


def test_missing_values_fail(tmp_path, spec_data):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_values(tmp_path / "values.csv", [spec_data.row("dc_gain")])


# DECKS

def test_bench_takes_the_corner_supply_and_the_load():
    corner = kit.corners()["ss_cold"]
    text = sizing.bench_circuit(".param vdd=1.2 cload=1p\nvdd vdda 0 {vdd}\n", corner, 4.0)
    assert ".param vdd=1.08 cload=4p" in text


def test_bench_without_a_supply_parameter_fails():
    with pytest.raises(sizing.SizingError, match="no vdd"):
        sizing.bench_circuit(".param cload=1p\n", kit.corners()["tt"], 1.0)


# HAND ESTIMATE AGAINST MISMATCH SAMPLES

def test_hand_current_sigma_against_30_samples(tmp_path):
    # the hand design of the second pass at tt; the hand model read 1.92 % of 37.3 uA, and
    # 30 samples 0.635 uA
    from keigm import char, netlist
    hand_netlist = netlist.write(ROOT / "tests/cases/sizes_hand.toml", tmp_path / "netlist")
    tables = tmp_path / "char"
    devices = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
    l_specs = {device: char.sizes_in_netlist(hand_netlist, device)[0] for device in devices}
    w_specs = {device: char.sizes_in_netlist(hand_netlist, device)[1] for device in devices}
    char.characterise([*devices, char.PASSIVES], ["tt"], l_specs, w_specs, out_dir=tables, plots=False)
    result = handmodel.folded_cascode(handmodel.Tables(kit.corners()["tt"], tables), hand_netlist.read_text())
    hand = handmodel.current_sigma(result) * result.figures["total_ua"]
    schematic = ROOT / "build/tests/sizing_op/gmc_cell.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(hand_netlist.read_text())
    done = subprocess.run(["signoff", "sim", "tests/cases/sizing_op.toml", "op", "--schematic", "--corner", "tt",
                           "--samples", "30"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [row for row in spec.locked_rows(spec.load(SPEC)) if row.name == "total_current"]
    values = sizing.read_values(ROOT / "build/signoff/sizing_op.sim.op/spec/values.csv", rows)
    samples = values["total_current"]["tt"]
    assert len(samples) == 30
    measured = statistics.stdev(samples)
    assert 1 / 1.5 < hand / measured < 1.5, (hand, measured)


# HAND PRECHECKS

class StubHand:
    """Stands in for the tables: design gives fixed sizes, model a fixed hand result."""

    def __init__(self, headroom, offset_mv=1.5, cm_mv=4.0):
        self.result = type("Result", (), {})()
        self.result.headroom = headroom
        self.result.figures = {"offset_mv": offset_mv, "total_ua": 40.0}
        self.cm_mv = cm_mv
        self.cm_runs = 0

    def design(self, values):
        from keigm import netlist
        return netlist.read_sizes(ROOT / "tests/cases/sizes_hand.toml")

    def model(self, sizes):
        return self.result

    def cm_sigma(self, sizes):
        self.cm_runs += 1
        return self.cm_mv


LIMITS = {"headroom_v": 0.1, "current_sigma_pct": 2.5, "offset_sigma_mv": 2.0, "area_um2": 15000.0,
          "cm_sigma_mv": 4.5}


@pytest.mark.parametrize("headroom, sigma, offset, kind", [
    ([("sa", 0.1001, 0.1), ("la", 0.2, 0.1)], 2.0, 1.5, ""),
    ([("sa", 0.15, 0.1)], 2.0, 1.5, "area"),
    ([("sa", 0.0999, 0.1), ("la", 0.2, 0.1)], 2.0, 1.5, "headroom"),
    ([("la", 0.2, 0.1), ("sa", 0.0999, 0.1)], 2.0, 1.5, "headroom"),
    ([("m9", 0.01, None), ("sa", 0.15, 0.1)], 2.0, 1.5, ""),
    ([("sa", 0.15, 0.1)], 2.501, 1.5, "current sigma"),
    ([("sa", 0.15, 0.1)], 2.499, 1.999, ""),
    ([("sa", 0.15, 0.1)], 2.0, 2.001, "offset sigma"),
])
def test_precheck_rejects_just_past_each_limit(monkeypatch, headroom, sigma, offset, kind):
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: sigma / 100)
    made = sizing.Trial(1, {})
    # the hand sizes estimate at 14,887 um2, so a limit just under that rejects them
    limits = dict(LIMITS, area_um2=14880.0) if kind == "area" else LIMITS
    passed = sizing.precheck(StubHand(headroom, offset), made, limits)
    assert passed == (kind == "")
    assert made.reject_kind == kind
    if kind == "headroom":
        assert "sa has 0.100 V" in made.rejected


def test_precheck_names_the_least_headroom_in_both_orders(monkeypatch):
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    for headroom in ([("ka", 0.05, 0.1), ("sb", 0.08, 0.1)], [("sb", 0.08, 0.1), ("ka", 0.05, 0.1)]):
        made = sizing.Trial(1, {})
        sizing.precheck(StubHand(headroom), made, LIMITS)
        assert made.rejected.startswith("headroom: ka has 0.050 V")
        assert made.reject_distance == pytest.approx(0.5)


def test_precheck_rejects_a_design_the_tables_cannot_size():
    class Refusing(StubHand):
        def design(self, values):
            raise topology.DesignError("mnc: no length fits")

    made = sizing.Trial(1, {})
    assert not sizing.precheck(Refusing([]), made, LIMITS)
    assert (made.reject_kind, made.rejected) == ("sizing", "not sized: mnc: no length fits")


@pytest.mark.parametrize("cm_mv, kind", [(4.499, ""), (4.501, "cm sigma")])
def test_precheck_rejects_just_past_the_cm_sigma(monkeypatch, cm_mv, kind):
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    made = sizing.Trial(1, {})
    passed = sizing.precheck(StubHand([("sa", 0.15, 0.1)], cm_mv=cm_mv), made, LIMITS)
    assert passed == (kind == "")
    assert made.reject_kind == kind
    assert made.hand["cm_sigma_mv"] == cm_mv
    if kind:
        assert made.rejected == "cm sigma: 4.50 mV by hand at ss_cold (most 4.5 mV)"
        assert made.reject_distance == pytest.approx(0.001 / 4.5)


def test_precheck_takes_the_cm_sigma_last_and_only_when_asked(monkeypatch):
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    hand = StubHand([("sa", 0.05, 0.1)], cm_mv=9.0)
    assert not sizing.precheck(hand, sizing.Trial(1, {}), LIMITS)
    assert hand.cm_runs == 0
    hand = StubHand([("sa", 0.15, 0.1)], cm_mv=9.0)
    assert sizing.precheck(hand, sizing.Trial(1, {}), LIMITS, cm=False)
    assert hand.cm_runs == 0


def test_precheck_rejects_a_design_whose_budget_cannot_run(monkeypatch):
    from keigm import mismatch

    class Failing(StubHand):
        def cm_sigma(self, sizes):
            raise mismatch.MismatchError("ngspice printed no operating point")

    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    made = sizing.Trial(1, {})
    assert not sizing.precheck(Failing([("sa", 0.15, 0.1)]), made, LIMITS)
    assert (made.reject_kind, made.rejected) == ("sizing", "not sized: ngspice printed no operating point")


def test_cm_sigma_of_the_hand_sizes_is_the_budget_at_ss_cold():
    from keigm import mismatch, netlist
    # the budget needs the corner alone, not the tables
    hand = object.__new__(sizing.Hand)
    hand.tables = {"ss_cold": type("Tables", (), {"corner": kit.corners()["ss_cold"]})()}
    sizes = netlist.read_sizes(ROOT / "tests/cases/sizes_hand.toml")
    path = ROOT / "build" / "test_cm_sigma" / "gmc_cell.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.render(sizes))
    _, terms = mismatch.run(path, kit.corners()["ss_cold"])
    assert hand.cm_sigma(sizes) == pytest.approx(mismatch.budget(terms, "cm_mv")[0], rel=1e-9)


def test_precheck_of_drawn_sizes_takes_them_as_they_are(monkeypatch):
    class Undrawable(StubHand):
        def design(self, values):
            raise AssertionError("drawn sizes are never redrawn")

    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    placed = sizing.Trial(-1, {})
    placed.sizes = StubHand([]).design({})
    assert not sizing.precheck(Undrawable([("sa", 0.15, 0.1)], cm_mv=6.2), placed, LIMITS, drawn=True)
    assert placed.rejected == "cm sigma: 6.20 mV by hand at ss_cold (most 4.5 mV)"


def test_design_in_place_failing_a_precheck_sets_no_bar():
    row = spec.Row(name="dc_gain", figure="diff_loop.dc_gain_db", bench="diff_loop", deck=ROOT / "benches/diff_loop.sp",
                   sense="min", limit=40.0, margin=10.0, target=50.0, unit="dB", samples=30, statistic="worst",
                   corners=("tt",), stretch=False)
    verdicts = [spec.Verdict(row=row, value=48.0, corner="tt", sample=1, count=30, margin=8.0, hit=True,
                             on_target=False)]
    assert sizing.adoption_bar(verdicts, "") == pytest.approx(0.2)
    assert sizing.adoption_bar(verdicts, "cm sigma: 6.20 mV") == -float("inf")


# SAMPLERS

def test_neighbours_repeat_and_stay_in_range():
    seed_values = dict(sizing.SEED_VALUES, i_tail=29.5)
    first, again = sizing.neighbours(seed_values, 10, 7), sizing.neighbours(seed_values, 10, 7)
    assert first == again
    assert first != sizing.neighbours(seed_values, 10, 8)
    for values in first:
        topology.check(values)
        assert isinstance(values["core_ratio"], int)


def test_rejected_trial_gets_graded_constraints(spec_data):
    made = sizing.Trial(3, {}, rejected="headroom: sa", reject_kind="headroom", reject_distance=0.3)
    objectives, constraints = sizing._objectives(made, spec_data.rows)
    assert objectives == (1e3, 0.0)
    assert constraints == [1.3] * len(spec_data.rows)


def fake_figures(values):
    # a made-up smooth response, only for driving the samplers
    current = 30 + values["i_tail"]
    return {corner: {"op.total_ua": current, "diff_loop.ugf_mhz": values["i_tail"] * 0.8,
                     "diff_loop.dc_gain_db": 55.0, "diff_loop.pm_deg": 80.0, "cmfb_loop.pm_deg": 70.0,
                     "cmfb_loop.dc_gain_db": 80.0, "cmfb_loop.ugf_mhz": 5.0, "op.cm_error_mv": 0.1}
            for corner in ("tt", "ss_cold", "ff_hot")}


@pytest.mark.parametrize("name", sizing.SAMPLERS)
def test_samplers_start_from_the_seed_and_repeat(spec_data, name):
    seed_values = dict(sizing.SEED_VALUES, i_tail=18.0)
    runs = []
    for _ in range(2):
        engine = sizing.Search(name, 7, spec_data.rows)
        engine.start(seed_values, sizing.neighbours(seed_values, sizing.STARTS, 7), 33)
        asked_all = []
        for _ in range(4):
            asked = engine.ask(sizing.BATCH_TRIALS)
            assert len(asked) == sizing.BATCH_TRIALS
            for key, values in asked:
                made = sizing.Trial(len(asked_all), values)
                made.figures = fake_figures(values)
                sizing.judge_nominal(made, spec_data)
                engine.tell(key, made)
                asked_all.append(values)
        runs.append(asked_all)
    assert runs[0] == runs[1]
    assert runs[0][0] == pytest.approx(seed_values)
    assert len({tuple(sorted(values.items())) for values in runs[0]}) > 20



def test_random_sampler_draws_the_same_whatever_it_is_told(spec_data):
    # the same seed gives the same draws after the starts, however good the told figures
    seed_values = dict(sizing.SEED_VALUES, i_tail=18.0)
    runs = []
    for scale in (0.8, 1.6):
        engine = sizing.Search("random", 11, spec_data.rows)
        engine.start(seed_values, sizing.neighbours(seed_values, sizing.STARTS, 11), 49)
        asked_all = []
        for _ in range(6):
            for key, values in engine.ask(sizing.BATCH_TRIALS):
                made = sizing.Trial(len(asked_all), values)
                made.figures = fake_figures(dict(values, i_tail=values["i_tail"] * scale))
                sizing.judge_nominal(made, spec_data)
                engine.tell(key, made)
                asked_all.append(values)
        runs.append(asked_all)
    assert runs[0] == runs[1]
    assert runs[0][0] == pytest.approx(seed_values)
    drawn = runs[0][sizing.STARTS + 1:]
    assert len(drawn) == 16
    for variable in topology.VARIABLES:
        assert all(variable.low <= values[variable.name] <= variable.high for values in drawn)
    other = sizing.Search("random", 23, spec_data.rows)
    other.start(seed_values, sizing.neighbours(seed_values, sizing.STARTS, 11), 49)
    assert [values for _, values in other.ask(sizing.STARTS + 1)] == runs[0][:sizing.STARTS + 1]
    assert [values for _, values in other.ask(8)] != drawn[:8]

def test_progress_line_names_the_best_by_least_margin(spec_data):
    # least margins: 48 uA leaves 0.200 of the 60 uA limit, 50 uA leaves 0.167
    for tails in ((18.0, 20.0), (20.0, 18.0)):
        done = []
        for number, tail in enumerate(tails):
            made = sizing.Trial(number, dict(i_tail=tail))
            made.figures = fake_figures(made.values)
            sizing.judge_nominal(made, spec_data)
            done.append(made)
        line = sizing.progress_line(done, 4, 10.0)
        best = tails.index(18.0)
        assert line == (f"keigm size: 2/4 trials, 10 s so far, about 10 s left; best so far trial {best}: "
                        "48.0 uA, 14.40 MHz, least margin +0.200")
        # the time left follows the pace of the trials, not the seed and the starts before them
        assert ", about 4 s left;" in sizing.progress_line(done, 4, 10.0, 4.0)


# SIZES FILE

def test_written_sizes_read_back(tmp_path):
    from keigm import netlist
    sizes = netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml")
    made = sizing.Trial(0, {})
    made.sizes = sizes
    sizing.write_sizes(made, tmp_path / "sizes.toml", ["test header"])
    again = netlist.read_sizes(tmp_path / "sizes.toml")
    assert again["device"] == sizes["device"]
    assert list(again["device"]) == netlist.template_keys("folded-cascode")
    assert netlist.render(again) == netlist.render(sizes)


# CANDIDATES ON MISMATCH, WITH A STAND-IN FOR SIGNOFF SIM

FAKE_SIGNOFF = r'''#!/usr/bin/env python3
import csv, os, sys, tomllib
from pathlib import Path
config, bench = sys.argv[2], sys.argv[3]
name = tomllib.loads(Path(config).read_text())["name"]
changes = "".join(f" {sys.argv[index + 1]}" for index, word in enumerate(sys.argv) if word == "--at")
with open("build/fake_signoff_calls", "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + "\n")
limits = tomllib.loads(Path("signoff/gmc_cell.limits.toml").read_text())
values = {"diff_loop": {"dc_gain": 55.0, "unity_gain_frequency": 14.0, "phase_margin": 75.0},
          "cmfb_loop": {"cmfb_phase_margin": 70.0}, "op": {"total_current": 45.0, "cm_error": 3.0},
          "psrr": {"psrr_vdd_diff": 65.0, "psrr_methods_agree": 0.5}, "offset": {"offset_sigma": 1.5}}[bench]
# the candidate's configuration must carry the psrr bench's post script
entry = next(entry for entry in tomllib.loads(Path(config).read_text())["bench"] if entry["name"] == bench)
if bench == "psrr" and entry.get("post") != "python3 -m keigm.checks.psrr_fft":
    print("psrr has no post script", file=sys.stderr)
    sys.exit(2)
values.update({key: float(value) for key, value in (item.split("=") for item in os.environ.get("FAKE_VALUES", "").split(",") if item)})
broken = os.environ.get("FAKE_UNMEASURED", "")
folder = Path("build/signoff") / f"{name}.sim.{bench}" / "spec"
folder.mkdir(parents=True, exist_ok=True)
with open(folder / "values.csv", "w", newline="") as handle:
    writer = csv.writer(handle)
    writer.writerow(["row", "where", "value", "unit", "netlist"])
    for row, value in values.items():
        if row == broken:
            continue
        for number, corner in enumerate(entry["name"] for entry in limits["corner"]):
            if row == "offset_sigma":
                writer.writerow([row, f"{corner}{changes}, sigma of 30 samples", value + 0.01 * number, "",
                                 "schematic"])
                continue
            for sample in range(1, 31):
                writer.writerow([row, f"{corner}{changes} sample {sample}", value - 0.01 * sample, "", "schematic"])
if os.environ.get("FAKE_CRASH"):
    print("Traceback: something else")
    sys.exit(1)
if broken in values:
    print(f"row {broken}, not measured: 1 of 210 runs gave no value")
print("Not a sign-off. Schematic of gmc_cell")
sys.exit(1 if broken in values else 0)
'''


def make_fake_root(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/gmc_cell.limits.toml").write_text((ROOT / "signoff/gmc_cell.limits.toml").read_text())
    (root / "benches").mkdir()
    for bench in ("diff_loop", "cmfb_loop", "op", "psrr", "offset"):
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
    monkeypatch.setenv("PATH", f"{tools}:{__import__('os').environ['PATH']}")
    return root


@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    return make_fake_root(tmp_path, monkeypatch)


def run_fake(root, name="gmc_cell"):
    from keigm import netlist
    spec_data = spec.load(root / "specs" / f"{name}.toml", root=root)
    sizes = netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml")
    return sizing.mismatch(sizes, "fake_candidate", spec_data, root / "build/candidate", root=root,
                           stream=open(__import__("os").devnull, "w"))


def test_candidate_rows_judged_on_their_worst_sample(fake_root):
    verdicts, skipped = run_fake(fake_root)
    by_name = {verdict.row.name: verdict for verdict in verdicts}
    # the stand-in lowers each value by 0.01 a sample, so sample 30 is least and greatest is sample 1
    assert by_name["dc_gain"].value == pytest.approx(54.7) and by_name["dc_gain"].sample == 29
    assert by_name["total_current"].value == pytest.approx(44.99) and by_name["total_current"].sample == 0
    assert all(verdict.hit for verdict in verdicts)
    assert dict((row.name, words.split(",")[0]) for row, words in skipped) == {
        "input_noise": "judged without mismatch samples on the noise bench; keigm size runs the rows on 30",
        "swing": "judged without mismatch samples on the swing bench; keigm size runs the rows on 30",
        "area": "a figure of the layout"}
    assert by_name["psrr_vdd_diff"].value == pytest.approx(64.7)
    # the stand-in's sigma grows by 0.01 a corner, so fs, the last, is the greatest
    offset = by_name["offset_sigma"]
    assert (offset.value, offset.corner, offset.sample, offset.count) == (pytest.approx(1.56), "fs", None, 30)
    assert "--at" not in (fake_root / "build/fake_signoff_calls").read_text()


@pytest.mark.parametrize("change, error", [
    (lambda text: text.replace('post = "python3 -m keigm.checks.psrr_fft"\n', ""), "exited with 2"),
    (lambda text: text.replace('name = "psrr"', 'name = "psrr_old"'), "configures no bench psrr"),
    (lambda text: text.replace('post = "python3', 'minutes = 5\npost = "python3'), "minutes, which keigm size"),
    (lambda text: text.replace('[[bench]]', '[[bench', 1), "gmc_cell.toml: "),
])
def test_candidate_configuration_follows_the_project_benches(fake_root, change, error):
    path = fake_root / "signoff/gmc_cell.toml"
    path.write_text(change(path.read_text()))
    with pytest.raises(sizing.SizingError, match=error):
        run_fake(fake_root)


def test_candidate_without_the_project_configuration_fails(fake_root):
    (fake_root / "signoff/gmc_cell.toml").unlink()
    with pytest.raises(sizing.SizingError, match="gmc_cell.toml is missing"):
        run_fake(fake_root)


def test_candidate_just_past_a_limit_misses(fake_root, monkeypatch):
    monkeypatch.setenv("FAKE_VALUES", "unity_gain_frequency=10.29")
    verdicts, _ = run_fake(fake_root)
    ugf = next(verdict for verdict in verdicts if verdict.row.name == "unity_gain_frequency")
    assert (ugf.hit, round(ugf.value, 2)) == (False, 9.99)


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


# LOAD OF THE MISMATCH STAGE

def test_values_carry_the_changes_given_with_at(tmp_path, spec_data):
    rows = [spec_data.row("dc_gain")]
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt cload=4p sample 1", "51", "dB", "schematic"]])
    assert sizing.read_values(path, rows, " cload=4p") == {"dc_gain": {"tt": [51.0]}}
    # a run at the bench's own load, when 4 pF was asked, and the other way round
    with pytest.raises(sizing.SizingError, match="ran at 'cload=4p', not at 'no change'"):
        sizing.read_values(path, rows)
    path = write_values(tmp_path / "values.csv", [["dc_gain", "tt sample 1", "51", "dB", "schematic"]])
    with pytest.raises(sizing.SizingError, match="ran at 'no change', not at 'cload=4p'"):
        sizing.read_values(path, rows, " cload=4p")


def sigma_row():
    return next(row for row in spec.locked_rows(spec.load(SPEC)) if row.name == "offset_sigma")


def test_sigma_rows_come_back_per_corner_and_the_greatest_is_judged(tmp_path):
    row = sigma_row()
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
    (["offset_sigma", "tt sample 1", "1.9", "mV", "schematic"], "a worst line for the sigma row"),
    (["offset_sigma", "tt, sigma of x samples", "1.9", "mV", "schematic"], "cannot read"),
    (["offset_sigma", "tt, sigma of 30 samples", "inf", "mV", "schematic"], "cannot read"),
])
def test_garbled_sigma_values_fail(tmp_path, line, error):
    with pytest.raises(sizing.SizingError, match=error):
        sizing.read_values(write_values(tmp_path / "values.csv", [line]), [sigma_row()])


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
    assert sizing.load_changes(["diff_loop", "cmfb_loop", "op", "psrr", "offset"], 4.0) == ["cload=4p"]


def test_4pf_mismatch_runs_every_bench_at_4pf(fake_root):
    verdicts, _ = run_fake(fake_root, "gmc_cell_4pf")
    calls = (fake_root / "build/fake_signoff_calls").read_text().splitlines()
    assert sorted(call.split()[2] for call in calls) == ["cmfb_loop", "diff_loop", "offset", "op", "psrr"]
    assert all(" --at cload=4p" in call for call in calls)
    assert all(verdict.hit for verdict in verdicts)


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


def sized_trial(number, current, ugf, spec_data):
    from keigm import netlist
    made = sizing.Trial(number, dict(sizing.SEED_VALUES, i_tail=20.0), origin="seed" if number == 0 else "sampler")
    made.sizes = netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml")
    made.hand = dict(HAND_POINT)
    made.figures = figures_for(current, ugf)
    sizing.judge_nominal(made, spec_data)
    return made


def stage(root, name, trials):
    spec_data = spec.load(root / "specs" / f"{name}.toml", root=root)
    made = [sized_trial(number, current, ugf, spec_data) for number, current, ugf in trials]
    outcome = sizing.Outcome(made, made[0])
    sizing.sample_stage(outcome, spec_data, root / "build/size", in_place=None, root=root,
                        stream=open(__import__("os").devnull, "w"))
    return outcome, sizing.report(outcome, spec_data, "keigm size test", "today")


def test_seed_runs_on_mismatch_beside_the_adopted_trial(fake_root):
    # the seed draws 56 uA, past the target of 52, so it is off target; trial 1 is on target
    outcome, text = stage(fake_root, "gmc_cell", [(0, 56.0, 14.0), (1, 50.0, 14.0)])
    assert outcome.adopted.number == 1
    assert sorted(outcome.sampled) == [0, 1]
    assert "| Row | Limit | Target | Seed, trial 0 | Trial 1 | Hand reason of a miss |" in text
    assert "for the seed and trial 1 (adopted)" in text
    assert "### Trial 0: the seed, run on mismatch beside the winner, not on target at the sizing corners" in text
    assert "| area | at most 15000 um2 | 15000 | not run | not run | not run: a figure of the layout" in text
    section = text.split("## Every row")[1].split("## Seed")[0]
    assert len([line for line in section.splitlines() if line.startswith("| ")]) == 1 + 12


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
    calls = (fake_root / "build/fake_signoff_calls").read_text().splitlines()
    assert len(calls) == 5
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
    assert "### Trial 1: not adopted, its worst sample misses total_current" in text
    assert "| total_current | at most 60 uA | 52 | 69.99 uA | tt sample 1 | -9.99 | MISSED; the hand model needs" \
        in text


def test_seed_rejected_before_simulation_still_runs_on_mismatch(fake_root):
    spec_data = spec.load(fake_root / "specs/gmc_cell_4pf.toml", root=fake_root)
    made = [sized_trial(number, 50.0, 14.0, spec_data) for number in (0, 1)]
    for trial in made:
        trial.figures, trial.verdicts = {}, []
        trial.rejected, trial.reject_kind = "area: 17021 um2 estimated (most 15000 um2)", "area"
    outcome = sizing.Outcome(made, made[0])
    sizing.sample_stage(outcome, spec_data, fake_root / "build/size", root=fake_root,
                        stream=open(__import__("os").devnull, "w"))
    assert sorted(outcome.sampled) == [0] and outcome.stand_in is None
    text = sizing.report(outcome, spec_data, "keigm size test", "today")
    assert "for the seed alone, since no other trial was simulated" in text
    assert "| total_current | at most 60 uA | 52 | 44.99 uA at tt sample 1, hit |  |" in text
    assert "Rejected before simulation: area: 17021 um2" in text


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


# AREA ESTIMATE

# Outlines that keigm layout drew from each case; the sized case was drawn again once the NMOS
# bias diode went to the narrower of its rows, which took 24 um off its widest row.
@pytest.mark.parametrize("case, width, height", [
    ("sizes_hand.toml", 100.86, 146.485), ("sizes_seed.toml", 211.04, 136.15), ("sizes_sized.toml", 208.98, 137.83)])
def test_area_estimate_against_drawn_layouts(case, width, height):
    from keigm import netlist
    from keigm.layout import estimate
    found = estimate.estimate(netlist.render(netlist.read_sizes(ROOT / "tests/cases" / case)))
    assert found.width == pytest.approx(width, rel=0.03)
    assert found.height == pytest.approx(height, rel=0.03)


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
    rejected.rejected, rejected.reject_kind = "area: 15200 um2 estimated (most 15000 um2)", "area"
    made.append(rejected)
    outcome = sizing.Outcome(made, made[0], benchmark={"runs": 12})
    outcome.seconds.update(search=10.0, mismatch=20.0, total=30.0)
    sizing.sample_stage(outcome, spec_data, root / "build/size", in_place=None, root=root,
                        stream=open(__import__("os").devnull, "w"))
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
