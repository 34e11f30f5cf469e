import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from keigm import char, cli, handmodel, kit, lookup, netlist, spice

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))
import cmfb_loop_hand  # noqa: E402

CASES = Path(__file__).parent / "cases"
SEED_4PF = CASES / "sizes_4pf_seed.toml"
SEED_MIM_1P = CASES / "gmc_cell_seed_mim_1p.spice"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")

# The hand model and benches/cmfb_loop.sp agreed within 0.54 dB in gain, 1.1 % in UGF and
# 3.2 degrees in the margin over the crossings on the tables of make char-ci at tt, ff, ff_hot
# and ss_cold, 1 and 4 pF (studies/cmfb_loop_hand.txt), and within 2.1 degrees at tt and ff.
# 1.5 dB, 10 % and 4 degrees still catch a factor of 2 (6 dB, 50 % of UGF), one pair of the
# CMFB amplifier lost (6 dB) and the compensation on the wrong node (a margin below zero).
GAIN_TOLERANCE_DB = 1.5
UGF_TOLERANCE = 0.10
PM_TOLERANCE_DEG = 4.0
BENCH_CASES = [("adopted", "tt", 1e-12), ("adopted", "tt", 4e-12), ("adopted", "ff", 1e-12),
               ("adopted", "ff", 4e-12), ("seed", "ff", 4e-12)]
# At 1 pF the pair of X, nb and the outputs of the design before the CMFB loop mend
# (tests/cases/sizes_before_cmfb_mend.toml) lifts the loop past 0 dB again near 11 MHz; the mend
# took the adopted design's loop off that peak. On the tables of build/char the model met the
# bench's gain margin within 0.9 dB and its margin over both crossings within 4.0 degrees on that
# design and the seed netlists at tt, ss_cold and
# ff_hot, 1 and 4 pF (doc/char.md). Twice the pair's Q moves the peak, and so the gain margin, by
# about 6 dB, which 1.5 dB catches. The margin at the last crossing swings fast with the peak's
# height, so it is held within 10 degrees.
GAIN_MARGIN_TOLERANCE_DB = 1.5
PEAKING_PM_TOLERANCE_DEG = 10.0
PEAKING_CASES = [("before_mend", "tt"), ("before_mend", "ff_hot"), ("seed_mim_1p", "tt")]


@pytest.fixture(scope="session")
def designs(adopted_netlist, before_mend_netlist):
    return {"adopted": Path(adopted_netlist).read_text(), "before_mend": Path(before_mend_netlist).read_text(), "seed": netlist.render(netlist.read_sizes(SEED_4PF)),
            "seed_mim_1p": SEED_MIM_1P.read_text()}


def characterise(out, texts, corners):
    """keigm char at the corners on the lengths and finger widths of the netlists."""
    paths = []
    for k, text in enumerate(texts):
        paths.append(out / f"design{k}.spice")
        paths[-1].write_text(text)
    l_specs, w_specs = {}, {}
    for device in DEVICES:
        lengths, widths = set(), set()
        for path in paths:
            found = char.sizes_in_netlist(path, device)
            lengths.update(found[0].split(","))
            widths.update(found[1].split(","))
        l_specs[device] = ",".join(sorted(lengths, key=float))
        w_specs[device] = ",".join(sorted(widths, key=float))
    char.characterise([*DEVICES, char.PASSIVES], corners, l_specs, w_specs, out_dir=out, plots=False)
    return out


@pytest.fixture(scope="session")
def ff_tables(tmp_path_factory, designs):
    """keigm char at ff on the lengths and finger widths of the adopted design and the 4 pF seed."""
    return characterise(tmp_path_factory.mktemp("char_ff"), [designs["adopted"], designs["seed"]], ["ff"])


@pytest.fixture(scope="session")
def peaking_tables(tmp_path_factory, designs):
    """keigm char at tt and ff_hot on the lengths and finger widths of the design before the CMFB loop mend and
    the 1 pF MiM seed."""
    return characterise(tmp_path_factory.mktemp("char_peaking"), [designs["before_mend"], designs["seed_mim_1p"]],
                        ["tt", "ff_hot"])


@pytest.fixture(scope="session")
def tables(tt_tables, ff_tables):
    corners = kit.corners()
    return {"tt": handmodel.Tables(corners["tt"], tt_tables), "ff": handmodel.Tables(corners["ff"], ff_tables)}


@pytest.fixture(scope="session")
def bench_figures(tmp_path_factory, designs):
    """benches/cmfb_loop.sp per (design, corner, load), each run once."""
    done = {}

    def figures(design, corner, c_load):
        key = (design, corner, c_load)
        if key not in done:
            folder = tmp_path_factory.mktemp(f"bench_{design}_{corner}_{c_load * 1e12:g}p")
            done[key] = cmfb_loop_hand.bench(kit.corners()[corner], designs[design], c_load, folder)
        return done[key]

    return figures


def misses(hand, simulated):
    found = []
    if abs(hand["gain_db"] - simulated["gain_db"]) > GAIN_TOLERANCE_DB:
        found.append(f"gain {hand['gain_db']:.2f} against {simulated['gain_db']:.2f} dB")
    if abs(hand["ugf_hz"] / simulated["ugf_hz"] - 1) > UGF_TOLERANCE:
        found.append(f"UGF {hand['ugf_hz'] / 1e6:.3f} against {simulated['ugf_hz'] / 1e6:.3f} MHz")
    if abs(hand["pm_deg"] - simulated["pm_deg"]) > PM_TOLERANCE_DEG:
        found.append(f"margin {hand['pm_deg']:.1f} against {simulated['pm_deg']:.1f} deg")
    return found


def peaking_misses(hand, simulated):
    found = []
    if abs(hand["gm_db"] - simulated["gm_db"]) > GAIN_MARGIN_TOLERANCE_DB:
        found.append(f"gain margin {hand['gm_db']:.2f} against {simulated['gm_db']:.2f} dB")
    if abs(hand["pm_deg"] - simulated["pm_deg"]) > PEAKING_PM_TOLERANCE_DEG:
        found.append(f"margin over the crossings {hand['pm_deg']:.1f} against {simulated['pm_deg']:.1f} deg")
    if crosses_again(hand) != crosses_again(simulated):
        found.append(f"last crossing {hand['last_ugf_hz'] / 1e6:.2f} against {simulated['last_ugf_hz'] / 1e6:.2f} MHz")
    return found


def crosses_again(figures):
    return figures["last_ugf_hz"] > 1.05 * figures["ugf_hz"]


def with_pair_q_doubled(circuit):
    """The circuit with its loop gain multiplied so that the least damped pair past the UGF has half its damping."""
    loop = circuit.loop
    ugf = handmodel.cmfb_figures(circuit)["ugf_hz"]
    pair = min((pole for pole in circuit.poles() if pole.imag > 0 and abs(pole) > 2 * ugf),
               key=lambda pole: -pole.real / abs(pole))

    def doubled(frequency):
        s = 1j * np.atleast_1d(np.asarray(frequency, dtype=float))
        return loop(frequency) * (s * s - 2 * pair.real * s + abs(pair) ** 2) / (s * s - pair.real * s + abs(pair) ** 2)

    circuit.loop = doubled
    return circuit


# AGAINST THE BENCH

@pytest.mark.parametrize("design, corner, c_load", BENCH_CASES)
def test_cmfb_loop_matches_the_bench(tables, designs, bench_figures, design, corner, c_load):
    hand = handmodel.cmfb_loop(tables[corner], designs[design], c_load)
    assert not misses(hand, bench_figures(design, corner, c_load))


@pytest.mark.parametrize("design, corner", PEAKING_CASES)
def test_cmfb_peaking_matches_the_bench(peaking_tables, designs, bench_figures, design, corner):
    hand = handmodel.cmfb_loop(handmodel.Tables(kit.corners()[corner], peaking_tables), designs[design], 1e-12)
    simulated = bench_figures(design, corner, 1e-12)
    assert crosses_again(simulated)
    assert not peaking_misses(hand, simulated)


@pytest.mark.parametrize("design, corner", PEAKING_CASES)
def test_twice_the_pair_q_is_caught(peaking_tables, designs, bench_figures, design, corner):
    circuit = handmodel.cmfb_circuit(handmodel.Tables(kit.corners()[corner], peaking_tables), designs[design], 1e-12)
    hand = handmodel.cmfb_figures(with_pair_q_doubled(circuit))
    found = peaking_misses(hand, bench_figures(design, corner, 1e-12))
    assert any(item.startswith("gain margin") for item in found), found


def test_the_loop_without_the_transit_is_caught(peaking_tables, designs, bench_figures, monkeypatch):
    # without the drain's share of the channel charge the model read the gain margin of the design
    # before the CMFB loop mend 4.4 dB high at 1 pF and found no second crossing
    monkeypatch.setattr(handmodel.CmfbCircuit, "transcapacitance", lambda self, *arguments: None)
    hand = handmodel.cmfb_loop(handmodel.Tables(kit.corners()["tt"], peaking_tables), designs["before_mend"], 1e-12)
    found = peaking_misses(hand, bench_figures("before_mend", "tt", 1e-12))
    assert any(item.startswith("gain margin") for item in found), found


def test_the_bench_deck_is_the_signoff_deck_at_the_corner():
    deck = cmfb_loop_hand.bench_deck(kit.corners()["ss_cold"], "* cell", 4e-12)
    assert ".param vdd=1.08 cload=4e-12" in deck
    assert ".temp -40" in deck and "parameters_fet_ss.spice" in deck and "res_high" in deck
    assert ".param vdd=1.2 cload=1p" not in deck


def test_compensation_on_the_wrong_node_is_caught(tables, designs, bench_figures):
    # the MiM capacitors moved from nb to VSSA in the hand model only
    text = re.sub(r"^(xcc[ab] VOUT[PN]) nb ", r"\1 VSSA ", designs["adopted"], flags=re.M)
    assert text != designs["adopted"]
    hand = handmodel.cmfb_loop(tables["tt"], text, 1e-12)
    found = misses(hand, bench_figures("adopted", "tt", 1e-12))
    assert any(item.startswith("margin") for item in found), found


def test_twice_the_compensation_is_caught(tables, designs, bench_figures):
    c_comp = 2 * handmodel.cmfb_circuit(tables["tt"], designs["adopted"]).values["c_mim"]
    hand = handmodel.cmfb_loop(tables["tt"], designs["adopted"], 1e-12, c_comp=c_comp)
    found = misses(hand, bench_figures("adopted", "tt", 1e-12))
    assert any(item.startswith("UGF") for item in found), found


def test_mim_for_a_margin_holds_on_the_bench(tables, designs, bench_figures, tmp_path):
    # the seed of the 4 pF run misses 45 degrees at ff; the MiM picked by hand for 45 must bring
    # the bench within the tolerance of it
    side = handmodel.compensation_for_margin(tables["ff"], designs["seed"], 45.0, 4e-12)
    assert 13.99 < side < 30.0
    resized = cmfb_loop_hand.with_side(designs["seed"], side)
    simulated = cmfb_loop_hand.bench(kit.corners()["ff"], resized, 4e-12, tmp_path)
    assert bench_figures("seed", "ff", 4e-12)["pm_deg"] < 45.0
    assert simulated["pm_deg"] == pytest.approx(45.0, abs=PM_TOLERANCE_DEG)


def test_keigm_hand_prints_the_cmfb_loop(tt_tables, adopted_netlist, bench_figures, capsys):
    build = str(Path(adopted_netlist).parent)
    assert cli.main(["hand", build, "--corners", "tt", "--tables", str(tt_tables), "--load", "4"]) == 0
    printed = capsys.readouterr().out
    assert "CMFB loop at tt, 4 pF per output" in printed
    margin = float(re.search(r"^cmfb_pm_deg = (\S+)$", printed, re.M).group(1))
    assert margin == pytest.approx(bench_figures("adopted", "tt", 4e-12)["pm_deg"], abs=PM_TOLERANCE_DEG)


# GATE CAPACITANCE SPLIT

SPLIT_DEVICES = ("m9", "m7", "m5", "sa", "nb", "ka", "ca1", "mt", "la", "mnc")


def test_gate_split_matches_ngspice(tt_tables, adopted_netlist, tmp_path):
    corner = kit.corners()["tt"]
    text = Path(adopted_netlist).read_text()
    fets = handmodel.fets_of(text)
    lines = [*cmfb_loop_hand.bench_deck(corner, text, 1e-12).split(".control")[0].splitlines(), ".control", "op"]
    for key in SPLIT_DEVICES:
        fet = fets[key]
        name = f"x{key}_1" if fet.nf > 1 else f"x{key}"
        for quantity in ("cgs", "cgd", "cdg"):
            lines += [f"let {key}_{quantity} = -{fet.nf} * @m.xdut.{name}.m{kit.PREFIX}{fet.model}[{quantity}]",
                      f"echo {key}_{quantity} = $&{key}_{quantity}"]
    simulated = spice.run("\n".join([*lines, ".endc", ".end"]) + "\n", tmp_path).figures()
    tables = handmodel.Tables(corner, tt_tables)
    result = handmodel.folded_cascode(tables, text)
    for key in SPLIT_DEVICES:
        point = result.points[key]
        cgs, cgd, cgb = handmodel.gate_split(point)
        assert cgs == pytest.approx(simulated[f"{key}_cgs"], rel=0.03, abs=0.2e-15), key
        assert cgd == pytest.approx(simulated[f"{key}_cgd"], rel=0.03, abs=0.2e-15), key
        assert cgs + cgd + cgb == pytest.approx(point.cgg - point.cov)
        # BSIM's drain charge against the 40/60 partition the model takes (0.36 to 0.42 of
        # cgs + cgd on these devices)
        assert handmodel.DRAIN_SHARE * (cgs + cgd) == pytest.approx(simulated[f"{key}_cdg"], rel=0.15), key


# THE MODEL ALONE

def test_stamps_give_a_single_pole_stage():
    circuit = handmodel.CmfbCircuit()
    for node in handmodel.CM_NODES:
        circuit.conductance(node, None, 1.0)
    # a sensing device of 10 uS into 100 kOhm and 1 pF at the output
    circuit.conductance("out", None, 1e-5 - 1.0)
    circuit.capacitance("out", None, 1e-12)
    circuit.vccs("out", None, handmodel.SENSE, None, 1e-5)
    pole = 1e-5 / (2 * math.pi * 1e-12)
    assert circuit.loop(0.0)[0] == pytest.approx(1.0)
    assert circuit.loop(pole)[0] == pytest.approx(1 / (1 + 1j))
    assert any(abs(value + pole) < 1e-6 * pole for value in circuit.poles())


@pytest.fixture(scope="module")
def at_tt(tt_tables, before_mend_netlist):
    """The design before the CMFB loop mend, whose pair peaks at 1 pF, at tt."""
    tables = handmodel.Tables(kit.corners()["tt"], tt_tables)
    text = Path(before_mend_netlist).read_text()
    return tables, text, handmodel.folded_cascode(tables, text)


@pytest.mark.parametrize("c_load", [1e-12, 4e-12])
def test_more_compensation_lowers_the_ugf_and_lifts_the_peak(at_tt, c_load):
    tables, text, point = at_tt
    c_mim = handmodel.cmfb_circuit(tables, text, operating_point=point).values["c_mim"]
    single = handmodel.cmfb_loop(tables, text, c_load, c_comp=c_mim, operating_point=point)
    more = handmodel.cmfb_loop(tables, text, c_load, c_comp=1.5 * c_mim, operating_point=point)
    assert more["ugf_hz"] < 0.8 * single["ugf_hz"]
    assert more["gain_db"] == pytest.approx(single["gain_db"], abs=0.01)
    # past the dominant pole the UGF is Gx / Cc
    assert single["ugf_estimate_hz"] == pytest.approx(single["gx_us"] * 1e-6 / (4 * math.pi * c_mim))
    # The pair's peak rises with the MiM. At 4 pF the bench's gain margin falls from 5.9 to 3.9 dB
    # between 14 and 17 um a side while its phase margin rises from 57.8 to 82.2 degrees; at
    # 1 pF it falls from 1.4 to -6.4 dB between 14 and 18 um.
    assert more["gm_db"] < single["gm_db"] - 1.5
    if c_load > 2e-12:
        assert more["pm_deg"] > single["pm_deg"] + 15
    else:
        assert more["closed_unstable_poles"] == 2 and single["closed_unstable_poles"] == 0


def test_more_load_lowers_the_pair_and_damps_it(at_tt):
    tables, text, point = at_tt
    light = handmodel.cmfb_loop(tables, text, 1e-12, operating_point=point)
    heavy = handmodel.cmfb_loop(tables, text, 4e-12, operating_point=point)
    # the bench reads 13.1 and 57.8 degrees, 1.4 and 5.9 dB
    assert heavy["pm_deg"] > light["pm_deg"] + 20
    assert heavy["gm_db"] > light["gm_db"] + 3
    assert heavy["gain_db"] == pytest.approx(light["gain_db"], abs=0.01)
    assert heavy["ugf_hz"] == pytest.approx(light["ugf_hz"], rel=0.1)
    # the non-dominant pair falls about as the root of the output capacitance
    ratio = heavy["pair_estimate_hz"] / light["pair_estimate_hz"]
    assert ratio == pytest.approx(math.sqrt(light["c_out_ff"] / heavy["c_out_ff"]), rel=0.15)


def test_estimates_follow_the_nodal_solution(at_tt):
    tables, text, point = at_tt
    for c_load in (1e-12, 4e-12):
        figures = handmodel.cmfb_loop(tables, text, c_load, operating_point=point)
        assert figures["ugf_estimate_hz"] == pytest.approx(figures["ugf_hz"], rel=0.15)
        pair = min((pole for pole in figures["poles_hz"] if pole.imag > 0), key=abs)
        assert figures["pair_estimate_hz"] == pytest.approx(abs(pair), rel=0.2)
        assert figures["unstable_poles"] == 0
        assert figures["p1_hz"] * 10 ** (figures["gain_db"] / 20) == pytest.approx(figures["ugf_hz"], rel=0.3)


def test_mim_for_a_margin_is_the_least_that_reaches_it(at_tt):
    tables, text, point = at_tt
    side = handmodel.compensation_for_margin(tables, text, 55.0, 4e-12, operating_point=point)

    def margin(size):
        c_comp = tables.passives.capacitance(size, size)
        return handmodel.cmfb_loop(tables, text, 4e-12, c_comp=c_comp, operating_point=point)["pm_deg"]

    assert margin(side) >= 55.0 > margin(side - 0.01)
    with pytest.raises(handmodel.HandModelError, match="no MiM from"):
        handmodel.compensation_for_margin(tables, text, 120.0, 4e-12, operating_point=point)


@pytest.mark.parametrize("c_load", [0.0, -1e-12, math.nan, math.inf, "1p", None, True])
def test_load_must_be_a_positive_number(at_tt, c_load):
    tables, text, point = at_tt
    with pytest.raises(handmodel.HandModelError, match="c_load must be a positive number"):
        handmodel.cmfb_loop(tables, text, c_load, operating_point=point)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^xcca .*\n", "", text, flags=re.M), "no compensation capacitor cca"),
    (lambda text: text.replace("xccb VOUTN nb", "xccb VOUTN x"), "knows nb and vssa only"),
    (lambda text: text.replace("xcca VOUTP nb", "xcca VOUTN nb"), "does not touch VOUTP"),
    (lambda text: re.sub(r"^(xccb .*) w=\S+", r"\1 w=10", text, flags=re.M), "cca and ccb differ"),
    (lambda text: re.sub(r"^xrdb .*\n", "", text, flags=re.M), "no degeneration resistor rdb"),
    (lambda text: re.sub(r"^xnb .*\n", "", text, flags=re.M), "the netlist has no nb"),
    (lambda text: "", "the netlist has no"),
])
def test_garbled_netlist_is_refused(at_tt, change, message):
    tables, text, _ = at_tt
    with pytest.raises(handmodel.HandModelError, match=message):
        handmodel.cmfb_loop(tables, change(text), 1e-12)


def test_missing_tables_are_refused(adopted_netlist, tmp_path):
    with pytest.raises(lookup.TableError, match="no passives"):
        handmodel.cmfb_loop(handmodel.Tables(kit.corners()["ff"], tmp_path), Path(adopted_netlist).read_text())


def test_a_loop_without_gain_is_refused(at_tt):
    tables, text, point = at_tt
    circuit = handmodel.cmfb_circuit(tables, text, operating_point=point)
    circuit.drive_g *= -1
    circuit.drive_c *= -1
    with pytest.raises(handmodel.HandModelError, match="not negative at DC"):
        handmodel.cmfb_figures(circuit)
    circuit.drive_g *= -1e-6
    circuit.drive_c *= -1e-6
    with pytest.raises(handmodel.HandModelError, match="does not cross 0 dB"):
        handmodel.cmfb_figures(circuit)
