import math
from pathlib import Path

import pytest

from keigm import kit, mismatch, spice

CASES = Path(__file__).parent / "cases"
NAMES = [("xma", "sky130_fd_pr__nfet_01v8_lvt", ["w=4", "l=2"]),
         ("xmb", "sky130_fd_pr__nfet_01v8_lvt", ["w=8", "l=2"])]


def output(base, steps):
    lines = ["base " + " ".join(base)]
    lines += [f"step {name} " + " ".join(values) for name, values in steps.items()]
    return "\n".join(lines)


def test_sigma_from_the_catalogue():
    assert mismatch.sigma_vth_mv("nfet_01v8_lvt", 4, 1) == pytest.approx(5.5 / 2)
    assert mismatch.sigma_vth_mv("sky130_fd_pr__pfet_01v8_lvt", 24, 5) == pytest.approx(10.9 / math.sqrt(120))


def test_sigma_refuses_a_resistor_and_a_zero_width():
    with pytest.raises(mismatch.MismatchError, match="no threshold"):
        mismatch.sigma_vth_mv("res_high_po_0p35", 0.35, 10)
    with pytest.raises(mismatch.MismatchError, match="positive"):
        mismatch.sigma_vth_mv("nfet_01v8_lvt", 0, 1)


def test_unknown_kit_device_is_refused():
    with pytest.raises(kit.KitError):
        mismatch.sigma_vth_mv("nokit_nfet", 1, 1)


def test_gate_sources_go_on_mos_gates_only():
    text, names = mismatch.with_gate_sources((CASES / "mirror_cell.spice").read_text())
    assert [name for name, _, _ in names] == ["xma", "xmb"]
    assert "xmb VDDA g_xmb VSSA VSSA" in text and "vmm_xmb g_xmb ref dc 0" in text
    assert "rref VDDA ref 100k" in text


def test_netlist_without_mos_fails():
    with pytest.raises(mismatch.MismatchError, match="no MOS"):
        mismatch.with_gate_sources(".subckt gmc_cell a b\nr1 a b 1k\n.ends\n")


def test_parse_reads_base_and_steps():
    text = output(["-1e-5", "0.51", "0.49", "0.5"], {"xma": ["-1.1e-5", "0.51", "0.49", "0.5"],
                                                    "xmb": ["-1e-5", "0.512", "0.49", "0.5"]})
    base, steps = mismatch.parse(text, NAMES)
    assert base["total_ua"] == pytest.approx(10)
    assert base["offset_mv"] == pytest.approx(20)
    assert steps["xmb"]["cm_mv"] == pytest.approx(1.0)


def test_parse_fails_on_a_missing_step():
    with pytest.raises(mismatch.MismatchError, match="no step for xmb"):
        mismatch.parse(output(["-1e-5", "0.5", "0.5", "0.5"], {"xma": ["-1e-5", "0.5", "0.5", "0.5"]}), NAMES)


def test_parse_fails_without_operating_point():
    with pytest.raises(mismatch.MismatchError, match="no operating point"):
        mismatch.parse("step xma 1 2 3 4\n", NAMES)


def test_parse_fails_on_a_garbled_line():
    with pytest.raises(mismatch.MismatchError, match="unparsed"):
        mismatch.parse("base -1e-5 0.5 nan? 0.5\n", NAMES)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_budget_sums_and_puts_the_largest_first(order):
    terms = [mismatch.Term("xma", order[0], {"total_ua": 1.0, "cm_mv": 0, "offset_mv": 0}),
             mismatch.Term("xmb", order[1], {"total_ua": 1.0, "cm_mv": 0, "offset_mv": 0})]
    sigma, parts = mismatch.budget(terms, "total_ua")
    assert sigma == pytest.approx(math.sqrt(10))
    assert parts[0] == (("xma", 9.0) if order[0] > order[1] else ("xmb", 9.0))


def test_budget_of_an_unknown_figure_fails():
    with pytest.raises(mismatch.MismatchError, match="no figure"):
        mismatch.budget([], "gain_db")


def test_fingers_group_under_one_device():
    assert mismatch.group([("xm3_1", 1.0), ("xm3_2", 2.0), ("xmb1", 2.5)]) == [("xm3", 3.0), ("xmb1", 2.5)]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.run(tmp_path / "none.spice", kit.corners()["tt"])


def test_mirror_slope_is_its_gm(tmp_path):
    # A gate raised by 1 mV must add gm x 1 mV to the supply current, with gm read from a plain
    # operating point of the same cell; a factor of 2 or a wrong sign fails.
    corner = kit.corners()["tt"]
    base, terms = mismatch.run(CASES / "mirror_cell.spice", corner)
    deck = "\n".join(["* gm of the mirror output", *corner.library_lines(), f".temp {corner.temp}",
                      f".include {CASES / 'mirror_cell.spice'}", f"vdd vdda 0 {corner.vdd}", "vcm vcm 0 0.5",
                      "xdut outn outp outp outn outp outn vcm vdda 0 gmc_cell",
                      ".control", "op", "echo gm = $&@m.xdut.xmb.msky130_fd_pr__nfet_01v8_lvt[gm]", ".endc", ".end"])
    gm = spice.run(deck + "\n", tmp_path).figures(["gm"])["gm"]
    slope = {term.instance: term.slopes["total_ua"] for term in terms}
    assert slope["xmb"] == pytest.approx(gm * 1e3, rel=0.05)
    assert abs(slope["xma"]) > 0


# STEPS THAT LEAVE THE OPERATING POINT

BASE = {"total_ua": 50.0, "cm_mv": 0.05, "offset_mv": 0.0}


@pytest.mark.parametrize("figure, change, left", [
    ("cm_mv", 49.9, False), ("cm_mv", 50.1, True), ("offset_mv", -50.1, True),
    ("total_ua", 2.49, False), ("total_ua", -2.51, True),
])
def test_step_just_past_each_jump_bound_is_a_jump(figure, change, left):
    moved = dict(BASE, **{figure: BASE[figure] + change})
    assert mismatch.jumped(BASE, {"xma": dict(BASE), "xmb": moved}) == (["xmb"] if left else [])


def test_negative_step_gives_the_same_slope_sign():
    steps = {"xma": dict(BASE, cm_mv=BASE["cm_mv"] + 2.0), "xmb": dict(BASE, cm_mv=BASE["cm_mv"] - 2.0)}
    slopes = {term.instance: term.slopes["cm_mv"]
              for term in mismatch.terms(BASE, steps, NAMES, {"xmb": -mismatch.STEP})}
    assert slopes == {"xma": pytest.approx(2.0), "xmb": pytest.approx(2.0)}


def budget_logs(monkeypatch, logs):
    """spice.run answers each call with the next of logs, as budget runs would."""
    calls = []

    def run(text, folder, name):
        calls.append(text)
        return type("Result", (), {"log": logs[len(calls) - 1]})()

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_jumped_step_is_retried_the_other_way(monkeypatch):
    first = output(["-5e-5", "0.50005", "0.50005", "0.5"], {"xma": ["-5e-5", "0.5012", "0.5012", "0.5"],
                                                          "xmb": ["-4.5e-5", "0.059", "0.059", "0.5"]})
    second = output(["-5e-5", "0.50005", "0.50005", "0.5"], {"xmb": ["-5e-5", "0.4994", "0.4994", "0.5"]})
    calls = budget_logs(monkeypatch, [first, second])
    base, found = mismatch.run(CASES / "mirror_cell.spice", kit.corners()["tt"])
    slopes = {term.instance: term.slopes["cm_mv"] for term in found}
    assert slopes["xma"] == pytest.approx(1.15) and slopes["xmb"] == pytest.approx(0.65)
    assert len(calls) == 2 and "alter @v.xdut.vmm_xmb[dc] = -0.001" in calls[1] and "vmm_xma[dc] =" not in calls[1]


def test_step_that_jumps_both_ways_fails(monkeypatch):
    jump = output(["-5e-5", "0.50005", "0.50005", "0.5"], {"xma": ["-5e-5", "0.5012", "0.5012", "0.5"],
                                                         "xmb": ["-4.5e-5", "0.059", "0.059", "0.5"]})
    again = output(["-5e-5", "0.50005", "0.50005", "0.5"], {"xmb": ["-4.5e-5", "0.9", "0.9", "0.5"]})
    budget_logs(monkeypatch, [jump, again])
    with pytest.raises(mismatch.MismatchError, match="step on xmb leaves the operating point at tt either way"):
        mismatch.run(CASES / "mirror_cell.spice", kit.corners()["tt"])
