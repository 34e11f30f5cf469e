import dataclasses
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
    rows = [dataclasses.replace(row, corners=("tt",)) for row in spec.locked_rows(spec.load(SPEC))
            if row.name == "total_current"]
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


@pytest.mark.parametrize("headroom, sigma, offset, kind, stretch", [
    ([("sa", 0.1001, 0.1), ("la", 0.2, 0.1)], 2.0, 1.5, "", ""),
    ([("sa", 0.15, 0.1)], 2.0, 1.5, "", "area"),
    ([("sa", 0.0999, 0.1), ("la", 0.2, 0.1)], 2.0, 1.5, "headroom", ""),
    ([("la", 0.2, 0.1), ("sa", 0.0999, 0.1)], 2.0, 1.5, "headroom", ""),
    ([("m9", 0.01, None), ("sa", 0.15, 0.1)], 2.0, 1.5, "", ""),
    ([("sa", 0.15, 0.1)], 2.501, 1.5, "current sigma", ""),
    ([("sa", 0.15, 0.1)], 2.499, 1.999, "", ""),
    ([("sa", 0.15, 0.1)], 2.0, 2.001, "", "offset sigma"),
])
def test_precheck_rejects_just_past_each_limit(monkeypatch, headroom, sigma, offset, kind, stretch):
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: sigma / 100)
    made = sizing.Trial(1, {})
    # the hand sizes estimate at 14,887 um2, so a limit just under that misses them
    limits = dict(LIMITS, area_um2=14880.0) if stretch == "area" else LIMITS
    passed = sizing.precheck(StubHand(headroom, offset), made, limits)
    assert passed == (kind == "")
    assert made.reject_kind == kind
    # a stretch precheck ranks the trial and never rejects it
    assert [item[0] for item in made.stretch_missed] == ([stretch] if stretch else [])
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
def test_precheck_ranks_just_past_the_cm_sigma(monkeypatch, cm_mv, kind):
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    made = sizing.Trial(1, {})
    assert sizing.precheck(StubHand([("sa", 0.15, 0.1)], cm_mv=cm_mv), made, LIMITS)
    assert made.reject_kind == "" and made.hand["cm_sigma_mv"] == cm_mv
    if kind:
        ((missed, words, distance),) = made.stretch_missed
        assert (missed, words) == ("cm sigma", "4.50 mV by hand at ss_cold (most 4.5 mV)")
        assert distance == pytest.approx(0.001 / 4.5)
    else:
        assert made.stretch_missed == []


def test_precheck_rejects_a_binding_miss_whatever_the_stretch_misses(monkeypatch):
    # a current sigma over its limit rejects; the offset and area misses beside it count in the distance
    # of neither, since they only rank
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.03)
    made = sizing.Trial(1, {})
    assert not sizing.precheck(StubHand([("sa", 0.15, 0.1)], offset_mv=3.0), made, dict(LIMITS, area_um2=14880.0))
    assert made.reject_kind == "current sigma"
    assert made.reject_distance == pytest.approx(0.2)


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
    assert sizing.precheck(Undrawable([("sa", 0.15, 0.1)], cm_mv=6.2), placed, LIMITS, drawn=True)
    assert placed.stretch_missed[0][:2] == ("cm sigma", "6.20 mV by hand at ss_cold (most 4.5 mV)")
    assert not sizing.precheck(Undrawable([("sa", 0.05, 0.1)]), placed, LIMITS, drawn=True)
    assert placed.rejected.startswith("headroom: sa has 0.050 V")


class LoopHand(StubHand):
    """A stub with a hand CMFB loop whose margins are fixed, and a MiM scan that gives a fixed answer."""

    def __init__(self, pm_deg, gm_db=10.0, found=(0.45, 153.0, 90.0, 9.0), ugf_mhz=None):
        super().__init__([("sa", 0.15, 0.1)])
        self.pm_deg, self.gm_db, self.found, self.asked = pm_deg, gm_db, found, []
        self.unstable = (0, 0)
        self.result.figures["ugf_mhz"] = ugf_mhz

    def cmfb(self, sizes):
        return {"pm_deg": self.pm_deg, "gm_db": self.gm_db, "unstable_poles": self.unstable[0],
                "closed_unstable_poles": self.unstable[1]}

    def compensation(self, values, targets):
        self.asked.append(targets)
        return self.found


@pytest.mark.parametrize("pm_deg, gm_db, kind", [(78.01, 7.01, ""), (77.99, 7.01, "cmfb margin"),
                                                 (78.01, 6.99, "cmfb gain margin")])
def test_precheck_rejects_just_past_the_hand_cmfb_margins(monkeypatch, pm_deg, gm_db, kind):
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    made = sizing.Trial(1, {})
    limits = dict(LIMITS, cmfb_pm_deg=78.0, cmfb_gm_db=7.0)
    assert sizing.precheck(LoopHand(pm_deg, gm_db), made, limits) == (kind == "")
    assert made.reject_kind == kind and made.hand["cmfb_pm_deg"] == pm_deg and made.hand["cmfb_gm_db"] == gm_db
    if kind == "cmfb margin":
        assert made.rejected == "cmfb margin: 78.0 deg of CMFB phase margin by hand at ff_hot (least 78 deg)"
    if kind == "cmfb gain margin":
        assert made.rejected == "cmfb gain margin: 7.0 dB of CMFB gain margin by hand at ff_hot (least 7 dB)"
    # without the keys in the specification no loop is asked for
    made = sizing.Trial(1, {})
    assert sizing.precheck(LoopHand(10.0, 0.0), made, LIMITS) and "cmfb_pm_deg" not in made.hand


def test_precheck_rejects_a_hand_cmfb_loop_off_the_tables(monkeypatch):
    from keigm import lookup

    class OffTable(LoopHand):
        def cmfb(self, sizes):
            raise lookup.TableError("nfet_01v8_lvt at ff_hot: vds = 0.0419808 is outside the table (0.05 to 1.35)")

    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    made = sizing.Trial(1, {})
    assert not sizing.precheck(OffTable(80.0), made, dict(LIMITS, cmfb_pm_deg=78.0))
    assert made.reject_kind == "sizing" and "vds = 0.0419808 is outside the table" in made.rejected


@pytest.mark.parametrize("unstable", [(2, 0), (0, 2)])
def test_precheck_rejects_a_hand_cmfb_loop_with_unstable_poles(monkeypatch, unstable):
    # the margins read well, as the bench's .ac does once the broken loop's own pair is unstable
    monkeypatch.setattr(handmodel, "current_sigma", lambda result: 0.02)
    hand = LoopHand(102.0, 400.0)
    hand.unstable = unstable
    made = sizing.Trial(1, {})
    assert not sizing.precheck(hand, made, dict(LIMITS, cmfb_pm_deg=78.0, cmfb_gm_db=7.0))
    assert made.reject_kind == "cmfb unstable"
    assert made.rejected == (f"cmfb unstable: the hand CMFB loop at ff_hot has {unstable[0]} unstable poles open and "
                             f"{unstable[1]} closed")


@pytest.mark.parametrize("found, noted", [((0.45, 153.0, 90.0, 9.0), False), ((0.3, 200.0, 60.0, 9.0), True),
                                          ((0.8, 300.0, 90.0, 5.0), True)])
def test_seed_takes_the_mim_that_the_hand_cmfb_loop_finds(spec_data, found, noted):
    # the stub's UGF sits over the goal at every tail, so the tail is the bracket's low end
    hand = LoopHand(80.0, found=found, ugf_mhz=100.0)
    notes = []
    values = sizing.seed_values(hand, spec_data, notes)
    assert (values["c_comp"], values["r_degen"]) == found[:2] and values["i_tail"] == sizing.SEED_TAIL[0]
    # the first-margins spec has no gain margin row, so the seed aims at the default
    assert hand.asked == [(spec_data.row("cmfb_phase_margin").target + sizing.SEED_CMFB_ALLOWANCE,
                           sizing.prechecks.GAIN_MARGIN_TARGET_DB)]
    assert bool(notes) == noted


class ScanHand(StubHand):
    """The hand CMFB loop of a MiM and a degeneration: the phase margin rises 100 deg a pF from 50, the gain
    margin falls 10 dB a pF from 12, and each 50 kohm of degeneration over 153 adds 1 deg and 0.1 dB."""

    def __init__(self):
        super().__init__([("sa", 0.15, 0.1)])

    def design(self, values):
        return values

    def cmfb(self, sizes, corner="ff_hot"):
        # from 0.5 pF up the broken loop's pair is unstable and the margins read as the bench would
        if sizes["c_comp"] >= 0.5:
            return {"pm_deg": 102.0, "gm_db": 400.0, "unstable_poles": 2, "closed_unstable_poles": 2}
        more = (sizes["r_degen"] - 153.0) / 50
        return {"pm_deg": 50 + 100 * sizes["c_comp"] + more, "gm_db": 12 - 10 * sizes["c_comp"] + 0.1 * more,
                "unstable_poles": 0, "closed_unstable_poles": 0}


def test_mim_scan_takes_the_least_mim_that_meets_both_targets():
    # The degeneration grid adds 0, 2.94, 5.94 and 8.94 steps of 50 kohm over 153. At 0.25 pF even
    # 600 kohm gives 75 + 8.94 = 83.94 deg, under 84.1. At 0.30 pF, 450 kohm gives 80 + 5.94 = 85.94 deg
    # and 12 - 3 + 0.594 = 9.594 dB, the least MiM at the least degeneration that meets both.
    found = sizing.Hand.compensation(ScanHand(), {}, (84.1, 7.0))
    assert found == (0.3, 450.0, pytest.approx(85.94), pytest.approx(9.594))


def test_mim_scan_takes_the_furthest_over_both_where_none_meets_them():
    # No stable MiM reaches 110 deg. At 0.45 pF and 600 kohm the phase margin is 103.94 deg, a score of
    # (103.94 - 110) / 110 = -0.055, and at 0.40 pF 98.94 deg scores -0.10, so 0.45 pF and 600 kohm.
    found = sizing.Hand.compensation(ScanHand(), {}, (110.0, 7.0))
    assert found[:2] == (0.45, 600.0)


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
    assert again["device"] == {key: {name: pytest.approx(value, abs=5e-4) for name, value in fields.items()}
                               for key, fields in sizes["device"].items()}
    assert list(again["device"]) == netlist.template_keys("folded-cascode")
    assert netlist.render(again) == netlist.render(sizes)


def test_written_sizes_are_rounded_to_the_nanometre(tmp_path):
    made = sizing.Trial(0, {})
    made.sizes = {"cell": "gmc_cell", "topology": "folded-cascode",
                  "device": {"m3": {"w": 72.63, "l": 0.89 + 7.15, "nf": 3}, "m7": {"w": 1.7104999, "l": 1.13}}}
    assert 0.89 + 7.15 == 8.040000000000001
    sizing.write_sizes(made, tmp_path / "sizes.toml", [])
    text = (tmp_path / "sizes.toml").read_text()
    assert "m3 = { w = 72.63, l = 8.04, nf = 3 }" in text
    assert "m7 = { w = 1.71, l = 1.13 }" in text


@pytest.mark.parametrize("value", ["1.0", True, None])
def test_a_size_that_is_no_number_is_refused(tmp_path, value):
    made = sizing.Trial(0, {})
    made.sizes = {"cell": "gmc_cell", "topology": "folded-cascode", "device": {"m3": {"w": value, "l": 1.0}}}
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.write_sizes(made, tmp_path / "sizes.toml", [])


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
