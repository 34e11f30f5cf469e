import re
from pathlib import Path

import pytest

from keigm import layout
from keigm.layout import devices, floorplan, tcl
from keigm.layout.geometry import MagCell, Rect, Transform

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "layout_small.spice"


def small_devices():
    return devices.classify(devices.read_netlist(SMALL), {})


def fake_cell(device):
    """A stand-in for the generator's cell, shaped like what Magic writes."""
    cell = MagCell(device.instance)
    ring = [Rect(-250, -323, 250, -277), Rect(-250, 277, 250, 323)]
    cell.layers["metal1"] = ring
    cell.fixed_bbox = Rect(-250, -300, 250, 300)
    if device.kind == "resistor":
        cell.layers["xpolycontact"] = [Rect(-120, -17, -60, 17), Rect(60, -17, 120, 17)]
    else:
        contact = "pdiffc" if device.kind == "pmos" else "ndiffc"
        cell.layers[contact] = [Rect(-147, -200, -113, 200), Rect(113, -200, 147, 200)]
        gate = Rect(-40, -264, 40, -230) if device.kind == "pmos" else Rect(-40, 230, 40, 264)
        cell.layers["polycont"] = [gate]
    cell.layers["nwell" if device.kind == "pmos" else "pwell"] = [Rect(-300, -350, 300, 350)]
    return cell


def small_plan():
    footprints = [floorplan.footprint(device, fake_cell(device), Transform())
                  for device in small_devices()]
    return floorplan.plan(footprints)


def test_one_gencell_per_device():
    script = tcl.layout_script(small_plan(), "gmc_cell")
    placed = re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", script, re.MULTILINE)
    assert sorted(name for _, name in placed) == ["xn1", "xn2", "xp1", "xp2", "xr1"]
    assert dict((name, model) for model, name in placed)["xr1"] == "sky130_fd_pr__res_high_po_0p35"


def test_survey_places_every_device_apart():
    script = tcl.survey_script(small_devices(), "survey")
    boxes = re.findall(r"^box (\S+) \S+ \S+ \S+$", script, re.MULTILINE)
    assert script.count("magic::gencell") == 5
    assert len(set(boxes)) == 5


def test_every_port_labelled_in_order():
    script = tcl.layout_script(small_plan(), "gmc_cell")
    labels = re.findall(r"^label (\S+) c (\S+)\nport make (\d+)$", script, re.MULTILINE)
    assert [port for port, _, _ in labels] == list(devices.PORTS)
    assert [int(index) for _, _, index in labels] == list(range(1, 10))
    assert dict((port, layer) for port, layer, _ in labels)["VSSA"] == "metal2"


def test_finger_width_is_per_finger():
    records = [("xm3", ["fp", "bp", "VDDA", "VDDA"], "sky130_fd_pr__pfet_01v8_lvt", {"w": 40.0, "l": 1.0})]
    device, = devices.classify(records, {"m3": 4})
    assert device.parameters["w"] == 10
    assert device.parameters["nf"] == 4


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="netlist .* is missing"):
        layout.build(tmp_path / "gmc_cell")


def test_nmos_body_off_ground_fails():
    records = [("xn1", ["a", "b", "c", "VDDA"], "sky130_fd_pr__nfet_01v8_lvt", {"w": 1.0, "l": 1.0})]
    with pytest.raises(layout.LayoutError, match="body on VDDA"):
        devices.classify(records, {})
