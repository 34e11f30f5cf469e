import re
from pathlib import Path

import numpy as np
import pytest

from keigm import char, cli, lookup, netlist


def test_length_range_is_geometric_with_both_ends():
    values, mode = char.lengths("0.15:8", "nfet_01v8_lvt")
    assert mode == "range" and values[0] == 0.15 and values[-1] == 8.0
    ratios = [high / low for low, high in zip(values, values[1:])]
    assert max(ratios) <= char.L_RATIO + 1e-3 and min(ratios) > 1.2


def test_width_range_takes_the_bins_inside_it():
    assert char.widths("0.8:6", "pfet_01v8_lvt") == ([0.8, 1.0, 2.0, 3.0, 5.0, 6.0], "range")


def test_lists_are_sorted_and_kept_as_lists():
    assert char.lengths("2,1,2", "nfet_01v8_lvt") == ([1.0, 2.0], "list")
    assert char.widths("4,0.42", "nfet_01v8_lvt") == ([0.42, 4.0], "list")


@pytest.mark.parametrize("spec, match", [
    ("0.149", "L = 0.149"), ("0.149:1", "L = 0.149"), ("1:x", "expected A:B"), ("2:1", "must rise"),
    ("a,b", "expected A:B"), (",", "no value"),
])
def test_bad_lengths_fail(spec, match):
    with pytest.raises(char.CharError, match=match):
        char.lengths(spec, "nfet_01v8_lvt")


@pytest.mark.parametrize("spec", ["0.41", "0.41:2"])
def test_width_just_under_the_bins_fails(spec):
    with pytest.raises(char.CharError, match="W per finger = 0.41"):
        char.widths(spec, "nfet_01v8_lvt")


def test_native_width_and_length_edges():
    assert char.lengths("0.6,0.905", "nfet_03v3_nvt")[0] == [0.6, 0.905]
    with pytest.raises(char.CharError, match="outside 0.6 to 0.905"):
        char.lengths("0.6:0.908", "nfet_03v3_nvt")


def test_resistor_is_not_a_swept_device():
    with pytest.raises(char.CharError, match="not a swept device"):
        char.lengths("1", "res_high_po_0p35")


def test_sizes_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(char.CharError, match="make netlist"):
        char.sizes_in_netlist(tmp_path / "none.spice", "nfet_01v8_lvt")


def test_sizes_in_netlist(tmp_path):
    # the hand design of the second pass, frozen in tests/cases
    path = netlist.write(Path(__file__).parent / "cases/sizes_hand.toml", tmp_path)
    assert char.sizes_in_netlist(path, "pfet_01v8_lvt") == ("1,4,7,20", "0.42,1.25,4,12,18,28.8")


# points over 1/UT

def test_char_prints_the_count_over_the_bound(tmp_path, capsys):
    # the narrowest long native finger, where BSIM's gm/ID passes 1/UT below about 1 pA
    assert cli.main(["char", "--device", "nfet_03v3_nvt", "--L", "0.905", "--W", "0.42", "--corners", "tt,ss_cold",
                     "--no-plots", "--workers", "1", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for corner, bound in (("tt", "38.7 /V at 27 C"), ("ss_cold", "49.8 /V at -40 C")):
        found = re.search(rf"^nfet_03v3_nvt {corner}: (\d+) of (\d+) points over 1/UT \({re.escape(bound)}\)$",
                          printed, re.M)
        assert found, printed
        with np.load(tmp_path / "nfet_03v3_nvt" / f"{corner}.npz") as data:
            marked = data["nonphysical"]
            assert int(found[1]) == int(marked.sum()) > 0 and int(found[2]) == marked.size
            assert marked.size == 6 * len(data["vds"]) * len(data["vgs"])
        assert lookup.load("nfet_03v3_nvt", corner, root=tmp_path).marks_stored
