import io
import math
from pathlib import Path

import pytest

from keigm import char, dc_path, lookup, netlist, spice

ROOT = Path(__file__).parent.parent
CORNER = "ff_hot"
# The bench read 1.130 GOhm at ff_hot and the hand value from the table 1.184 GOhm, 5 % apart
# (studies/dc_path.txt). 20 % still catches a factor of 2, such as one half of the element left out.
HAND_TOLERANCE = 0.20
# One half carries the whole well current, so the gate sits leak times R/2 under B: 0.414 mV
# against 0.737 pA times 1.130 GOhm / 2 = 0.416 mV.
OFFSET_TOLERANCE = 0.05
LOG = """r_gohm = 1.13047
points = 64
fund_pa = 59.9094
hd3_pa = 11.1502
hd5_pa = 3.1
rectified_pa = -5.65818e-07
"""


@pytest.fixture(scope="module")
def element():
    return dc_path.render()


@pytest.fixture(scope="module")
def at_corner(element, tmp_path_factory):
    sizes, text = element
    corner = dc_path.corners()[CORNER]
    folder = tmp_path_factory.mktemp("dc_path")
    found_well = dc_path.well(sizes)
    return {"bench": dc_path.bench(corner, folder / "bench", text),
            "offset": dc_path.offset(corner, folder / "offset", text, found_well)}


@pytest.fixture(scope="module")
def table(element, tmp_path_factory):
    """keigm char of the LVT PMOS at the element's own size at ff_hot, one ngspice session."""
    size = element[0]["device"]["mr"]
    out = tmp_path_factory.mktemp("char")
    device = "pfet_01v8_lvt"
    char.characterise([device], [CORNER], {device: f"{size['l']:g}"}, {device: f"{size['w']:g}"}, out_dir=out,
                      workers=1, plots=False, limits_file=dc_path.LIMITS, stream=io.StringIO(), report=io.StringIO())
    return lookup.load(device, CORNER, out)


# THE ELEMENT

def test_element_is_two_equal_kit_pmos_with_gate_and_well_at_the_midpoint(element):
    _, text = element
    found = netlist.devices(text)
    assert [nodes for _, nodes, _, _ in found] == [["A", "mid", "mid", "mid"], ["B", "mid", "mid", "mid"]]
    assert {model for _, _, model, _ in found} == {"sky130_fd_pr__pfet_01v8_lvt"}
    assert found[0][3] == found[1][3]
    assert " m=" not in text and ".subckt dc_path A B" in text


def test_size_outside_the_kit_fails(tmp_path):
    path = tmp_path / "dc_path.toml"
    path.write_text(dc_path.SIZES.read_text().replace("l = 12", "l = 25"))
    with pytest.raises(netlist.SizesError, match="outside"):
        netlist.render(netlist.read_sizes(path))


# THE BENCH AGAINST THE HAND

def test_r_matches_hand_from_subthreshold_current(at_corner, table, element):
    size = element[0]["device"]["mr"]
    hand = dc_path.hand_r_gohm(table, size["w"], size["l"])
    assert at_corner["bench"]["r_gohm"] == pytest.approx(hand, rel=HAND_TOLERANCE)


def test_hand_r_follows_its_equation(table, element):
    size = element[0]["device"]["mr"]
    current = table.at(w=size["w"], l=size["l"], vds=0.15, vsb=0.0, vgs=0.0)["id_w"] * size["w"]
    assert current > 0
    assert dc_path.hand_r_gohm(table, size["w"], size["l"]) == pytest.approx(
        2 * char.thermal_voltage(85.0) / current / 1e9, rel=1e-12)


def test_element_is_odd(at_corner):
    figures = at_corner["bench"]
    # rectified current at the solver's floor, six orders under the fundamental
    assert abs(figures["rectified_pa"]) < 1e-5 * figures["fund_pa"]
    assert 0 < figures["hd3_pa"] < figures["fund_pa"]


def test_gate_offset_is_leak_times_half_r(at_corner):
    gate, r_gohm = at_corner["offset"], at_corner["bench"]["r_gohm"]
    assert gate["leak_pa"] > 0
    assert gate["offset_mv"] == pytest.approx(gate["leak_pa"] * r_gohm / 2, rel=OFFSET_TOLERANCE)


# PRINTED FIGURES

def test_figures_read():
    assert dc_path.figures(LOG) == {"r_gohm": 1.13047, "fund_pa": 59.9094, "hd3_pa": 11.1502, "hd5_pa": 3.1,
                                    "rectified_pa": -5.65818e-07}


@pytest.mark.parametrize("name", ["r_gohm", "hd3_pa", "rectified_pa", "points"])
def test_missing_figure_fails(name):
    log = "".join(line + "\n" for line in LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(spice.SpiceError, match=name):
        dc_path.figures(log)


@pytest.mark.parametrize("line, error", [
    ("hd3_pa = 11.1x", spice.SpiceError),
    ("hd3_pa = nan", dc_path.DcPathError),
    ("r_gohm = -1.13", dc_path.DcPathError),
    ("r_gohm = inf", dc_path.DcPathError),
    ("points = 63", dc_path.DcPathError),
])
def test_garbled_figure_fails(line, error):
    name = line.split()[0]
    log = "".join((line if current.startswith(name + " ") else current) + "\n" for current in LOG.splitlines())
    with pytest.raises(error):
        dc_path.figures(log)


def test_missing_offset_figure_fails():
    with pytest.raises(spice.SpiceError, match="leak_pa"):
        dc_path.offset_figures("offset_mv = 0.41\n")


def test_garbled_offset_figure_fails():
    with pytest.raises(dc_path.DcPathError, match="offset_mv"):
        dc_path.offset_figures("offset_mv = nan\nleak_pa = 0.737\n")


# WINDOW

def window(r_ss=100.0, r_ff_hot=1.13, leak_r_mv=0.83):
    return {"ss": {"r_gohm": r_ss, "leak_r_mv": 91.0}, "ff_hot": {"r_gohm": r_ff_hot, "leak_r_mv": leak_r_mv}}


@pytest.mark.parametrize("results, missed", [
    (window(), []),
    (window(r_ff_hot=1.01), []),
    (window(r_ff_hot=0.99), ["R 0.99 GOhm under 1 GOhm at ff_hot"]),
    (window(r_ss=0.99), ["R 0.99 GOhm under 1 GOhm at ss"]),
    (window(r_ss=1.01), []),
    (window(leak_r_mv=0.99), []),
    (window(leak_r_mv=1.01), ["leakage times R 1.01 mV not under 1 mV at ff_hot"]),
    (window(r_ff_hot=math.nan), ["R nan GOhm under 1 GOhm at ff_hot"]),
])
def test_window_edges(results, missed):
    assert dc_path.misses(results) == missed


@pytest.mark.parametrize("corner", ["ss", "ff_hot"])
def test_window_without_a_corner_fails(corner):
    results = window()
    del results[corner]
    with pytest.raises(dc_path.DcPathError, match=corner):
        dc_path.misses(results)
