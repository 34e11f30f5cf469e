import re
import tomllib
from pathlib import Path

import pytest

from keigm import netlist

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
ADOPTED = ROOT / "design/gmc_cell/sizes.toml"


def adopted():
    return tomllib.loads(ADOPTED.read_text())


def test_adopted_sizes_render(tmp_path):
    target = netlist.write(ADOPTED, tmp_path)
    text = target.read_text()
    assert ".subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA" in text
    assert "xm1_1 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9" in text
    assert "xm1_4 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9" in text
    assert "xm1_5 " not in text
    assert " m=" not in text


def test_every_device_is_a_kit_device(tmp_path):
    text = netlist.write(ADOPTED, tmp_path).read_text()
    found = netlist.devices(text)
    expected = sum(size.get("nf", 1) for size in adopted()["device"].values())
    assert len(found) == expected
    assert all(model.startswith("sky130_fd_pr__") for _, _, model, _ in found)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(netlist.SizesError, match="missing"):
        netlist.read_sizes(tmp_path / "sizes.toml")


def test_garbled_sizes_file_fails():
    with pytest.raises(netlist.SizesError, match="not valid TOML"):
        netlist.read_sizes(CASES / "sizes_garbled.toml")


def test_sizes_without_devices_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('cell = "gmc_cell"\ntopology = "folded-cascode"\n')
    with pytest.raises(netlist.SizesError, match="no 'device'"):
        netlist.read_sizes(path)


def test_missing_device_fails():
    data = adopted()
    del data["device"]["m9"]
    with pytest.raises(netlist.SizesError, match="no device 'm9'"):
        netlist.render(data)


def test_unknown_device_fails():
    data = adopted()
    data["device"]["m99"] = {"w": 1.0, "l": 1.0}
    with pytest.raises(netlist.SizesError, match="m99"):
        netlist.render(data)


def test_negative_width_fails(tmp_path):
    text = re.sub(r"^m9 = \{ w = ", "m9 = { w = -", ADOPTED.read_text(), flags=re.M)
    assert "m9 = { w = -" in text
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(netlist.SizesError, match="m9.w must be a positive number"):
        netlist.read_sizes(path)


def test_native_outside_its_bin_is_refused():
    data = adopted()
    data["device"]["m1"]["l"] = 0.5
    with pytest.raises(netlist.SizesError, match="xm1"):
        netlist.render(data)


def test_native_just_inside_its_bin_is_accepted():
    data = adopted()
    data["device"]["m1"]["l"] = 0.6
    assert "xm1_1 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6" in netlist.render(data)


def test_native_just_past_its_bin_is_refused():
    data = adopted()
    data["device"]["m1"]["l"] = 0.908
    with pytest.raises(netlist.SizesError, match="outside 0.6 to 0.905"):
        netlist.render(data)


def test_too_many_fingers_is_refused():
    data = adopted()
    data["device"]["m7"]["nf"] = 20
    with pytest.raises(netlist.SizesError, match="W per finger"):
        netlist.render(data)


def test_unknown_topology_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(ADOPTED.read_text().replace('topology = "folded-cascode"', 'topology = "telescopic"'))
    with pytest.raises(netlist.SizesError, match="unknown topology"):
        netlist.read_sizes(path)
