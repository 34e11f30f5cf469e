import csv
import statistics
import subprocess
from pathlib import Path

import pytest

from keigm import handmodel, kit, spec, sizing
from keigm.topology import folded_cascode as topology

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs/gmc_cell.toml"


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

def test_hand_current_sigma_against_30_samples(adopted_netlist, tt_tables):
    # the design in place at tt; the hand model read 1.92 % of 37.3 uA, and 30 samples 0.635 uA
    result = handmodel.folded_cascode(handmodel.Tables(kit.corners()["tt"], tt_tables), adopted_netlist.read_text())
    hand = handmodel.current_sigma(result) * result.figures["total_ua"]
    schematic = ROOT / "build/tests/sizing_op/gmc_cell.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(adopted_netlist.read_text())
    done = subprocess.run(["signoff", "sim", "tests/cases/sizing_op.toml", "op", "--schematic", "--corner", "tt",
                           "--samples", "30"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [row for row in spec.locked_rows(spec.load(SPEC)) if row.name == "total_current"]
    values = sizing.read_values(ROOT / "build/signoff/sizing_op.sim.op/spec/values.csv", rows)
    samples = values["total_current"]["tt"]
    assert len(samples) == 30
    measured = statistics.stdev(samples)
    assert 1 / 1.5 < hand / measured < 1.5, (hand, measured)
