import math
from pathlib import Path

import pytest

from keigm import handmodel, kit, lookup, mismatch, netlist, spice

ROOT = Path(__file__).parent.parent

CASES = Path(__file__).parent / "cases"
TWO_STAGE = CASES / "two_stage_ota.spice"

# The tables hold every length and finger width of these circuits on their grid, so the hand
# figures differ from ngspice only by the interpolation in Vgs, Vds and Vsb and by the hand
# model's own simplifications (no mirror error from gds except through each device's Vds, no
# CMFB offset). When the test was written both circuits agreed within 0.3 % in gm, 1.5 % in
# gds except the sinks m9 of gmc_cell (7 %, 70 mV from the edge of saturation, where gds
# bends fastest between the 50 mV Vds points) and 0.2 dB in gain. 10 % in gm, 20 % in gds
# and 1.5 dB in gain still catch a factor of 2 (6 dB) or a device of the other type.
GM_TOLERANCE = 0.10
GDS_TOLERANCE = 0.20
GAIN_TOLERANCE_DB = 1.5


def close(hand, simulated, tolerance):
    return abs(hand / simulated - 1) <= tolerance


def echo(device_path, quantity, name):
    return f"echo {name} = $&@{device_path}[{quantity}]"


# TWO-STAGE OTA OF THE THESIS

def two_stage_deck(corner):
    fet = "msky130_fd_pr__nfet_01v8_lvt"
    pfet = "msky130_fd_pr__pfet_01v8_lvt"
    lines = [
        "* two-stage OTA in unity feedback at DC, loop open for AC",
        *corner.library_lines(), f".temp {corner.temp}", TWO_STAGE.read_text(),
        f"vdd vdd 0 {corner.vdd}", "iref vdd ibias dc 5u", "vip inp 0 dc 0.7 ac 1",
        "x1 inp inn out ibias vdd 0 two_stage_ota",
        "lfb out inn 1e9", "cfb inn 0 1", "cl out 0 2p",
        ".control", "op",
        echo(f"m.x1.xm1.{fet}", "gm", "gm1"), echo(f"m.x1.xm2.{fet}", "gds", "gds2"),
        echo(f"m.x1.xm4.{pfet}", "gds", "gds4"), echo(f"m.x1.xm6.{pfet}", "gm", "gm6"),
        echo(f"m.x1.xm6.{pfet}", "gds", "gds6"),
        "let gds7 = @m.x1.xm7_1.{0}[gds] + @m.x1.xm7_2.{0}[gds] + @m.x1.xm7_3.{0}[gds]".format(fet),
        "echo gds7 = $&gds7",
        "ac lin 1 1 1", "let av1 = mag(v(x1.out1))", "let a0 = mag(v(out))",
        "echo av1 = $&av1", "echo a0 = $&a0", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def two_stage_sim(tmp_path_factory):
    corner = kit.corners()["tt"]
    run = spice.run(two_stage_deck(corner), tmp_path_factory.mktemp("two_stage"))
    return run.figures(["gm1", "gds2", "gds4", "gm6", "gds6", "gds7", "av1", "a0"])


def two_stage_hand(tables_root, swap=None):
    tables = handmodel.Tables(kit.corners()["tt"], tables_root, swap=swap)
    fets = handmodel.fets_of(TWO_STAGE.read_text())
    return handmodel.two_stage(tables, fets, 5e-6, 1.2, 0.7, 1e-12, 2e-12)


def test_two_stage_first_stage_gain_matches_ngspice(tt_tables, two_stage_sim):
    hand = two_stage_hand(tt_tables)
    for name in ("gm1", "gm6"):
        assert close(hand[name], two_stage_sim[name], GM_TOLERANCE), (name, hand[name], two_stage_sim[name])
    for name in ("gds2", "gds4", "gds6", "gds7"):
        assert close(hand[name], two_stage_sim[name], GDS_TOLERANCE), (name, hand[name], two_stage_sim[name])
    assert abs(20 * math.log10(hand["av1"] / two_stage_sim["av1"])) <= GAIN_TOLERANCE_DB
    assert abs(20 * math.log10(hand["a0"] / two_stage_sim["a0"])) <= GAIN_TOLERANCE_DB
    # the first-stage gain is the thesis's gm1/(gds2 + gds4)
    assert hand["av1"] == pytest.approx(hand["gm1"] / (hand["gds2"] + hand["gds4"]))


def test_two_stage_with_swapped_tables_is_caught(tt_tables, two_stage_sim):
    swap = {"nfet_01v8_lvt": "pfet_01v8_lvt", "pfet_01v8_lvt": "nfet_01v8_lvt"}
    try:
        hand = two_stage_hand(tt_tables, swap=swap)
    except (lookup.TableError, handmodel.HandModelError):
        return  # the other type's table has no point for these sizes
    misses = [name for name in ("gm1", "gds2", "gds4") if not close(hand[name], two_stage_sim[name], GDS_TOLERANCE)]
    assert misses


def test_single_pole_response():
    assert handmodel.single_pole(100.0, 1e3, 0.0) == 100.0
    assert abs(handmodel.single_pole(100.0, 1e3, 1e3)) == pytest.approx(100 / math.sqrt(2))
    assert abs(handmodel.single_pole(100.0, 1e3, 1e5)) == pytest.approx(1.0, rel=1e-3)


# GMC_CELL AT TT

FINGER_QUANTITIES = {"m1": "gm", "m3": "gds", "m5": "gds", "m7": "gds", "m9": "gds"}


def gmc_deck(corner, netlist_text):
    fets = handmodel.fets_of(netlist_text)
    lines = [
        "* gmc_cell in unity feedback at DC, differential loop open for AC",
        *corner.library_lines(), f".temp {corner.temp}", netlist_text,
        f"vdd vdda 0 {corner.vdd}", "vcm vcm 0 0.5",
        "xdut inp inn outp outn outp outn vcm vdda 0 gmc_cell", "cl1 outp 0 1p", "cl2 outn 0 1p",
        "lfp outp innc 1e9", "cfp innc 0 1", "vacn inn innc dc 0 ac -0.5",
        "lfn outn inpc 1e9", "cfn inpc 0 1", "vacp inp inpc dc 0 ac 0.5",
        ".nodeset v(outp)=0.5 v(outn)=0.5",
        ".control", "op", "echo total_a = $&@vdd[i]",
    ]
    for key, quantity in FINGER_QUANTITIES.items():
        fet = fets[key]
        names = [f"x{key}_{finger}" if fet.nf > 1 else f"x{key}" for finger in range(1, fet.nf + 1)]
        total = " + ".join(f"@m.xdut.{name}.m{kit.PREFIX}{fet.model}[{quantity}]" for name in names)
        lines += [f"let {key}_{quantity} = {total}", f"echo {key}_{quantity} = $&{key}_{quantity}"]
    lines += ["ac lin 1 1 1", "let gain = mag(v(outp) - v(outn))", "echo gain = $&gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_gmc_cell_matches_ngspice_at_tt(tt_tables, adopted_netlist, tmp_path):
    corner = kit.corners()["tt"]
    text = Path(adopted_netlist).read_text()
    simulated = spice.run(gmc_deck(corner, text), tmp_path).figures(["gain", "total_a", "m1_gm"])
    result = handmodel.folded_cascode(handmodel.Tables(corner, tt_tables), text)
    assert close(result.points["m1"].gm, simulated["m1_gm"], GM_TOLERANCE)
    for key, quantity in FINGER_QUANTITIES.items():
        if quantity == "gds":
            hand = result.points[key].gds
            assert close(hand, simulated[f"{key}_gds"], GDS_TOLERANCE), (key, hand, simulated[f"{key}_gds"])
    assert abs(result.figures["dc_gain_db"] - 20 * math.log10(simulated["gain"])) <= GAIN_TOLERANCE_DB
    assert close(result.figures["total_ua"] * 1e-6, abs(simulated["total_a"]), GM_TOLERANCE)


def test_gmc_cell_offset_has_three_terms(tt_tables, adopted_netlist):
    result = handmodel.folded_cascode(handmodel.Tables(kit.corners()["tt"], tt_tables),
                                      Path(adopted_netlist).read_text())
    m1, m3, m9 = (result.points[key] for key in ("m1", "m3", "m9"))
    transconductance = result.figures["gm_us"] * 1e-6
    # by hand: 8.05, 10.9 and 5.5 mV um over the root of each device's gate area; the sinks'
    # error current reaches the output undivided, so it is referred through Gm, not gm1
    area = {key: point.fet.w * point.fet.nf * point.fet.l for key, point in (("m1", m1), ("m3", m3), ("m9", m9))}
    pair = 8.05 / math.sqrt(area["m1"])
    folding = 10.9 / math.sqrt(area["m3"]) * m3.gm / m1.gm
    sink = 5.5 / math.sqrt(area["m9"]) * m9.gm / transconductance
    assert result.figures["offset_mv"] == pytest.approx(math.sqrt(2 * (pair ** 2 + folding ** 2 + sink ** 2)), rel=1e-6)
    assert folding > 0 and sink > 0


# HEADROOM

def test_headroom_limit_applies_to_cmfb_devices_only():
    result = handmodel.FoldedCascode("ss_cold", 1.08, -40.0, {}, {})
    result.headroom = [("sb", 0.0999, 0.1), ("sa", 0.1001, 0.1), ("m9", 0.05, None)]
    assert result.violations() == [("sb", 0.0999, 0.1)]
    result.headroom.reverse()
    assert result.violations() == [("sb", 0.0999, 0.1)]


def test_fets_of_refuses_an_instance_without_a_key():
    with pytest.raises(handmodel.HandModelError, match="sizes key"):
        handmodel.fets_of("x-1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n")


def test_missing_passives_fail(tmp_path):
    with pytest.raises(lookup.TableError, match="no passives"):
        handmodel.Tables(kit.corners()["tt"], tmp_path)


def test_settle_and_bisect_report_no_solution():
    with pytest.raises(handmodel.HandModelError, match="does not settle"):
        handmodel.settle(lambda value: value + 1.0, 0.0, "a runaway node")
    with pytest.raises(handmodel.HandModelError, match="no solution"):
        handmodel.bisect(lambda value: value * value + 1.0, -1.0, 1.0, "a parabola")


def test_adopted_sizes_render_for_the_hand_model():
    # the hand sizes of the second pass, frozen in tests/cases
    text = netlist.render(netlist.read_sizes(Path(__file__).resolve().parent / "cases/sizes_hand.toml"))
    fets = handmodel.fets_of(text)
    assert fets["m3"] == handmodel.Fet("m3", "pfet_01v8_lvt", 28.8, 5, 7.0)
    assert fets["m1"].model == "nfet_03v3_nvt" and fets["m1"].nf == 4


# NOISE AND OFFSET AGAINST A SECOND SIMULATION

def test_gmc_cell_thermal_noise_against_the_noise_bench(tt_tables, adopted_netlist, tmp_path):
    # benches/noise.sp at 1 MHz, where flicker noise adds about 2 % to the thermal floor; the hand
    # figure takes each model's gamma from the kit's BSIM4, so 0.85 to 1.15 catches a factor of
    # the square root of 2
    corner = kit.corners()["tt"]
    text = Path(adopted_netlist).read_text()
    bench = (ROOT / "benches/noise.sp").read_text().splitlines()
    deck = "\n".join([bench[0], *corner.library_lines(), f".temp {corner.temp}", text, *bench[1:]]) + "\n"
    simulated = spice.run(deck, tmp_path).figures(["input_nv"])["input_nv"]
    hand = handmodel.folded_cascode(handmodel.Tables(corner, tt_tables), text).figures["noise_nv"]
    assert 0.85 <= hand / simulated <= 1.15, (hand, simulated)


def test_gmc_cell_offset_against_the_linear_budget(tt_tables, adopted_netlist):
    # the linear budget steps every device's threshold in ngspice; the hand model has three terms
    corner = kit.corners()["tt"]
    _, terms = mismatch.run(adopted_netlist, corner)
    simulated, _ = mismatch.budget(terms, "offset_mv")
    hand = handmodel.folded_cascode(handmodel.Tables(corner, tt_tables),
                                    Path(adopted_netlist).read_text()).figures["offset_mv"]
    assert hand == pytest.approx(simulated, rel=0.2)
