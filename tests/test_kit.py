from pathlib import Path

import pytest

from keigm import kit

CASES = Path(__file__).parent / "cases"


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.check_kit("nokit")


def test_limits_file_of_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corners(CASES / "limits_nokit.toml")


def test_missing_limits_file_fails():
    with pytest.raises(kit.KitError, match="missing"):
        kit.corners(CASES / "no_such_file.toml")


def test_unknown_device_is_refused():
    with pytest.raises(kit.KitError, match="not in the sky130 catalogue"):
        kit.check_size("sky130_fd_pr__nfet_01v8_hvx", 1.0, 1.0)


@pytest.mark.parametrize("l", [0.6, 0.9, 0.905])
def test_native_inside_its_bins_is_accepted(l):
    assert kit.check_size("sky130_fd_pr__nfet_03v3_nvt", 4.0, l).name == "nfet_03v3_nvt"


@pytest.mark.parametrize("l", [0.599, 0.908, 0.5])
def test_native_just_past_its_bins_is_refused(l):
    with pytest.raises(kit.KitError, match="outside 0.6 to 0.905"):
        kit.check_size("nfet_03v3_nvt", 4.0, l)


def test_nfet_length_edge():
    kit.check_size("nfet_01v8_lvt", 0.42, 0.15)
    with pytest.raises(kit.KitError, match="L = 0.149"):
        kit.check_size("nfet_01v8_lvt", 0.42, 0.149)


def test_nfet_width_edge():
    kit.check_size("nfet_01v8_lvt", 0.42, 1.0)
    with pytest.raises(kit.KitError, match="W per finger = 0.41"):
        kit.check_size("nfet_01v8_lvt", 0.41, 1.0)


def test_pfet_length_edge():
    kit.check_size("pfet_01v8_lvt", 1.0, 0.35)
    with pytest.raises(kit.KitError, match="L = 0.349"):
        kit.check_size("pfet_01v8_lvt", 1.0, 0.349)


def test_fingers_divide_the_width():
    kit.check_size("pfet_01v8_lvt", 1.68, 1.0, fingers=4)
    with pytest.raises(kit.KitError, match="W per finger"):
        kit.check_size("pfet_01v8_lvt", 1.6, 1.0, fingers=4)


def test_fingers_must_be_whole():
    with pytest.raises(kit.KitError, match="whole number"):
        kit.check_size("pfet_01v8_lvt", 4.0, 1.0, fingers=1.5)


def test_locked_corners_are_read():
    corners = kit.corners()
    assert sorted(corners) == ["ff", "ff_hot", "fs", "sf", "ss", "ss_cold", "tt"]
    cold = corners["ss_cold"]
    assert (cold.process, cold.vdd, cold.temp, cold.res, cold.cap) == ("ss", 1.08, -40.0, "high", "high")
    hot = corners["ff_hot"]
    assert (hot.process, hot.vdd, hot.temp, hot.res, hot.cap) == ("ff", 1.32, 85.0, "low", "low")


def test_corner_swaps_passive_files():
    lines = kit.corners()["ss_cold"].library_lines()
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert "res_nom" not in text and "res_typical" not in text


def test_typical_corner_keeps_nominal_passives():
    text = "\n".join(kit.corners()["tt"].library_lines())
    assert "parameters_res_nom.spice" in text and "parameters_fet_tt.spice" in text


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no sky130A"):
        kit.library_path()
