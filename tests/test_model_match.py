import math
import shutil
import subprocess
from pathlib import Path

import pytest

from keigm import kit, spice
from keigm.checks import model_match
from keigm.views import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
COMMITTED = ROOT / "views/gmc_cell_params.spice"


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """views/gmc_cell.va compiled by OpenVAF; a missing openvaf fails the tests that need it."""
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not on PATH")
    path = tmp_path_factory.mktemp("osdi") / "gmc_cell.osdi"
    done = subprocess.run(["openvaf", "-o", str(path), str(ROOT / "views/gmc_cell.va")], capture_output=True,
                          text=True)
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


def run_main(capsys, *arguments):
    status = model_match.main(list(arguments))
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def params_with(tmp_path, corner, **changes):
    """The committed parameter file with some parameters of one corner scaled."""
    cards = model.read_params(COMMITTED)
    for name, factor in changes.items():
        cards[corner][name] *= factor
    path = tmp_path / "params.spice"
    path.write_text("* test parameters\n" + "".join(model.model_card(name, values) for name, values in cards.items()))
    return path


# COMPARISON

CASES_AT_LIMITS = [
    # figure, transistor, model just inside, model just past
    ("dc_gain_db", 60.0, (60.99, 59.01), (61.01, 58.99)),
    ("ugf_mhz", 10.0, (10.99, 9.01), (11.01, 8.99)),
    ("pm_deg", 70.0, (74.99, 65.01), (75.01, 64.99)),
    ("out_cm_mv", 500.0, (509.99, 490.01), (510.01, 489.99)),
    ("total_ua", 40.0, (41.996, 38.004), (42.004, 37.996)),
]


@pytest.mark.parametrize("figure, transistor, inside, past", CASES_AT_LIMITS)
def test_compare_at_each_tolerance_both_signs(figure, transistor, inside, past):
    for value in inside:
        assert model_match.compare("tt", figure, transistor, value).passed, (figure, value)
    for value in past:
        comparison = model_match.compare("tt", figure, transistor, value)
        assert not comparison.passed, (figure, value)
        assert comparison.line().endswith(": FAIL")


def test_relative_figures_are_taken_on_the_transistor_value():
    # 10.1 % of the transistor's 10 MHz fails both ways, though 11.01 is 9.2 % of the model's value
    assert not model_match.compare("tt", "ugf_mhz", 10.0, 11.01).passed
    assert model_match.compare("tt", "ugf_mhz", 11.01, 10.0).passed


@pytest.mark.parametrize("transistor, value", [(math.nan, 10.0), (10.0, math.nan), (10.0, math.inf)])
def test_unusable_values_fail(transistor, value):
    assert not model_match.compare("tt", "ugf_mhz", transistor, value).passed
    assert not model_match.compare("tt", "dc_gain_db", transistor, value).passed


def test_relative_figure_of_zero_fails():
    assert not model_match.compare("tt", "total_ua", 0.0, 0.0).passed


def test_unknown_figure_is_refused():
    with pytest.raises(model_match.MatchError):
        model_match.compare("tt", "slew_v_us", 1.0, 1.0)


def test_verdict_needs_every_comparison_and_corner():
    good = model_match.compare("tt", "pm_deg", 70.0, 71.0)
    bad = model_match.compare("ff_hot", "pm_deg", 70.0, 76.0)
    assert model_match.verdict([good, good])
    assert not model_match.verdict([good, bad])
    assert not model_match.verdict([bad, good])
    assert not model_match.verdict([])
    assert not model_match.verdict([good], failures=["ss_cold"])


def test_line_shows_both_values_and_the_margin():
    line = model_match.compare("ss_cold", "ugf_mhz", 15.708, 15.601).line()
    assert line == ("ss_cold ugf_mhz: transistor 15.708 MHz, model 15.601 MHz, -0.681 % (limit 10 %): PASS")


def test_inner_nodesets_are_left_out_for_the_model():
    circuit = ".param vdd=1.2\n.nodeset v(outp)=0.5 v(outn)=0.5 v(xdut.ca)=0.8 v(xdut.cb)=0.8\nvcm vcm 0 0.5\n"
    assert model_match.without_inner_nodesets(circuit).splitlines()[1] == ".nodeset v(outp)=0.5 v(outn)=0.5"


# INPUTS THAT FAIL

def test_missing_osdi_fails(capsys, tmp_path, adopted_netlist):
    status, lines = run_main(capsys, "--netlist", str(adopted_netlist), "--osdi", str(tmp_path / "none.osdi"))
    assert status == 1
    assert "none.osdi is missing" in lines[0]
    assert lines[-1] == "model match: FAIL"


def test_missing_params_and_netlist_fail(capsys, tmp_path, osdi, adopted_netlist):
    status, lines = run_main(capsys, "--netlist", str(adopted_netlist), "--osdi", str(osdi),
                             "--params", str(tmp_path / "none.spice"))
    assert (status, lines[-1]) == (1, "model match: FAIL")
    assert "parameter file" in lines[0]
    status, lines = run_main(capsys, "--netlist", str(tmp_path / "none.spice"), "--osdi", str(osdi))
    assert (status, lines[-1]) == (1, "model match: FAIL")
    assert "netlist" in lines[0]


def test_garbled_params_fail(capsys, osdi, adopted_netlist):
    status, lines = run_main(capsys, "--netlist", str(adopted_netlist), "--osdi", str(osdi),
                             "--params", str(CASES / "model_params_garbled.spice"))
    assert (status, lines[-1]) == (1, "model match: FAIL")
    assert "unparsed line" in lines[0]


def test_corner_without_card_fails(capsys, tmp_path, osdi, adopted_netlist):
    path = tmp_path / "tt_only.spice"
    path.write_text("* test parameters\n" + model.model_card("tt", model.read_params(COMMITTED)["tt"]))
    status, lines = run_main(capsys, "--netlist", str(adopted_netlist), "--osdi", str(osdi), "--params", str(path),
                             "--corners", "ss_cold")
    assert (status, lines[-1]) == (1, "model match: FAIL")
    assert "no card for corner ss_cold" in lines[0]


def test_ngspice_error_fails(capsys, tmp_path, adopted_netlist):
    garbage = tmp_path / "garbage.osdi"
    garbage.write_text("not a shared library\n")
    status, lines = run_main(capsys, "--netlist", str(adopted_netlist), "--osdi", str(garbage), "--corners", "tt")
    assert (status, lines[-1]) == (1, "model match: FAIL")
    assert lines[0].startswith("tt: cannot run:") and "osdi" in lines[0]


def test_unmeasured_figure_fails(capsys, tmp_path, osdi, adopted_netlist):
    # a model with no gain has no unity-gain frequency to measure
    path = params_with(tmp_path, "tt", gm=1e-8)
    status, lines = run_main(capsys, "--netlist", str(adopted_netlist), "--osdi", str(osdi), "--params", str(path),
                             "--corners", "tt")
    assert (status, lines[-1]) == (1, "model match: FAIL")
    assert "measure" in lines[0] and "ugf" in lines[0]


# REAL RUNS AT TT

def test_committed_model_matches_at_tt(capsys, osdi, adopted_netlist):
    status, lines = run_main(capsys, "--netlist", str(adopted_netlist), "--osdi", str(osdi), "--corners", "tt")
    assert (status, lines[-1]) == (0, "model match: PASS")
    assert len(lines) == 1 + len(model_match.TOLERANCES)


def test_gm_off_by_two_fails(capsys, tmp_path, osdi, adopted_netlist):
    path = params_with(tmp_path, "tt", gm=2.0)
    status, lines = run_main(capsys, "--netlist", str(adopted_netlist), "--osdi", str(osdi), "--params", str(path),
                             "--corners", "tt")
    assert (status, lines[-1]) == (1, "model match: FAIL")
    failed = {line.split(":")[0] for line in lines if line.endswith(": FAIL") and line.startswith("tt ")}
    assert {"tt dc_gain_db", "tt ugf_mhz"} <= failed


def hand_figures(values):
    """DC gain, UGF and phase margin of the model in unity feedback with 1 pF per output, by hand."""
    capacitance = model.LOAD + values["cout"] + 2 * values["cin"]
    gain = values["gm"] * values["rout"]
    output_pole = 1 / (2 * math.pi * values["rout"] * capacitance)

    def magnitude(frequency):
        return gain / math.hypot(1, frequency / output_pole) / math.hypot(1, frequency / values["fp2"])

    low, high = output_pole, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    phase_margin = 180 - math.degrees(math.atan(ugf / output_pole) + math.atan(ugf / values["fp2"]))
    return 20 * math.log10(gain), ugf / 1e6, phase_margin


@pytest.mark.parametrize("gm_factor", [1.0, 2.0])
def test_model_figures_against_hand_figures(tmp_path, osdi, adopted_netlist, gm_factor):
    corner = kit.corners()["tt"]
    values = dict(model.read_params(COMMITTED)["tt"])
    values["gm"] *= gm_factor
    decks = model_match.bench_decks(corner, Path(adopted_netlist).read_text(), values, osdi)
    figures = spice.run(decks[("model", "diff_loop")], tmp_path, "diff_loop.sp").figures(("dc_gain_db", "ugf_mhz",
                                                                                            "pm_deg"))
    gain_db, ugf_mhz, pm_deg = hand_figures(values)
    assert figures["dc_gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=1.0)
    if gm_factor == 1.0:
        # gm / (2 pi C) without the poles is a few % high
        simple = values["gm"] / (2 * math.pi * (model.LOAD + values["cout"] + 2 * values["cin"])) / 1e6
        assert figures["ugf_mhz"] == pytest.approx(simple, rel=0.04)
