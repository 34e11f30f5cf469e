import re
import tomllib
from pathlib import Path

import pytest

from keigm import kit, netlist, spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
# the hand sizes of the second pass, frozen, so that the figures below do not follow adoption
ADOPTED = CASES / "sizes_hand.toml"
LIVE = ROOT / "design/gmc_cell/sizes.toml"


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


def test_live_adopted_sizes_render(tmp_path):
    text = netlist.write(LIVE, tmp_path).read_text()
    assert " m=" not in text and ".ends gmc_cell" in text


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


# PARAMETRIC NETLIST

def test_parametric_render_has_one_instance_per_device():
    params, text = netlist.render_parametric(adopted())
    assert "xm1 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w={w_m1} l={l_m1} m={nf_m1}" in text
    assert "xrb rs VSSA VSSA sky130_fd_pr__res_high_po_0p35 w={w_rb} l={l_rb}" in text
    assert "xm1_1 " not in text
    assert (params["w_m1"], params["l_m1"], params["nf_m1"]) == (5.0, 0.9, 4)
    assert (params["w_rb"], params["l_rb"]) == (0.35, 43.0) and "nf_rb" not in params
    assert sum(line.startswith("x") for line in text.splitlines()) == len(adopted()["device"])


def test_parametric_render_keeps_the_kit_checks():
    data = adopted()
    data["device"]["m1"]["l"] = 0.5
    with pytest.raises(netlist.SizesError, match="xm1"):
        netlist.render_parametric(data)


def test_param_lines():
    lines = netlist.param_lines({"w_m1": 5.0, "nf_m1": 4, "l_m1": 0.9})
    assert lines == ".param w_m1=5\n.param nf_m1=4\n.param l_m1=0.9"


@pytest.mark.parametrize("params, message", [
    ({"w m1": 5.0}, "'w m1' is not a parameter name"),
    ({"w_m1": "5u"}, "w_m1 is not a number"),
])
def test_garbled_params_are_refused(params, message):
    with pytest.raises(netlist.SizesError, match=message):
        netlist.param_lines(params)


def test_parametric_render_gives_the_figures_of_the_render(tmp_path):
    corner = kit.corners()["tt"]
    bench = (ROOT / "benches/op.sp").read_text()
    params, parametric = netlist.render_parametric(adopted())
    figures = {}
    for name, lines in (("rendered", [netlist.render(adopted())]),
                        ("parametric", [netlist.param_lines(params), parametric])):
        deck = "\n".join(["* op at tt", *corner.library_lines(), f".temp {corner.temp:g}", *lines, bench])
        figures[name] = spice.run(deck, tmp_path / name).figures(["total_ua", "cm_error_mv"])
    for figure, value in figures["rendered"].items():
        assert figures["parametric"][figure] == pytest.approx(value, rel=1e-6), figure
