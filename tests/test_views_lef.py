import functools
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from keigm import layout
from keigm.views import lef, symbol

CASES = Path(__file__).parent / "cases"
ADOPTED_SCRIPT = CASES / "gmc_cell_layout.tcl"  # written by tests/cases/make_layout_fixture.py
IMPLANTS = ((93, 44), (94, 20))  # nsdm and psdm, which Magic grows past the cell's edge in the GDS
PIN_LAYERS = {"li1", "met1", "met2", "met3", "met4", "met5"}
USES = {"VDDA": "POWER", "VSSA": "GROUND"}
DIRECTIONS = {"VINP": "INPUT", "VINN": "INPUT", "VOUTP": "OUTPUT", "VOUTN": "OUTPUT", "CMSENSEP": "INPUT",
              "CMSENSEN": "INPUT", "VCM": "INPUT", "VDDA": "INOUT", "VSSA": "INOUT"}

BBOX_SCRIPT = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
skip = {tuple(pair) for pair in json.loads(sys.argv[2])}
box = db.DBox()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in skip:
        box += top.dbbox_per_layer(index)
whole = top.dbbox()
print(json.dumps([[box.left, box.bottom, box.right, box.top], [whole.left, whole.bottom, whole.right, whole.top]]))
"""


@functools.cache
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set: it must name a Python that has the klayout module")
    found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode != 0:
        pytest.fail(f"PYTHON_EXE ({python}) cannot import klayout.db: {found.stderr.strip()[-300:]}")
    return python


@pytest.fixture(scope="module")
def build_dir(tmp_path_factory, adopted_netlist):
    """The adopted layout drawn by Magic from the stored script, beside its netlist."""
    folder = tmp_path_factory.mktemp("lef") / "gmc_cell"
    folder.mkdir()
    shutil.copyfile(adopted_netlist, folder / "gmc_cell.spice")
    shutil.copyfile(ADOPTED_SCRIPT, folder / "gmc_cell.tcl")
    layout.run_magic(folder / "gmc_cell.tcl")
    return folder


@pytest.fixture(scope="module")
def lef_file(build_dir, tmp_path_factory):
    return lef.write_lef(build_dir, tmp_path_factory.mktemp("lef_out") / "gmc_cell.lef")


def pins(text):
    return {name: body for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S)}


def copy_of(build_dir, tmp_path):
    folder = tmp_path / "gmc_cell"
    folder.mkdir()
    for path in build_dir.iterdir():
        if path.suffix in (".mag", ".spice"):
            shutil.copyfile(path, folder / path.name)
    return folder


def test_lef_names_its_generator_and_holds_the_macro(lef_file):
    lines = lef_file.read_text().splitlines()
    assert lines[0].startswith("# ") and "keigm/views/lef.py" in lines[0]
    assert lines[1].startswith("VERSION ")
    assert "MACRO gmc_cell" in lines and "END gmc_cell" in lines and lines[-1] == "END LIBRARY"


def test_size_is_the_gds_bounding_box(build_dir, lef_file):
    text = lef_file.read_text()
    origin = [float(value) for value in re.search(r"^  ORIGIN (\S+) (\S+) ;$", text, re.M).groups()]
    size = [float(value) for value in re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M).groups()]
    found = subprocess.run([klayout_python(), "-c", BBOX_SCRIPT, str(build_dir / "gmc_cell.gds"),
                            json.dumps(IMPLANTS)], capture_output=True, text=True)
    assert found.returncode == 0, found.stderr[-500:]
    drawn, whole = json.loads(found.stdout)
    macro = [-origin[0], -origin[1], size[0] - origin[0], size[1] - origin[1]]
    assert macro == pytest.approx(drawn, abs=0.001)
    # only the implants reach past the macro, and by less than their enclosure of 0.125 um
    assert all(abs(a - b) < 0.125 for a, b in zip(macro, whole))


def test_one_pin_per_port_with_direction_and_use(lef_file, adopted_netlist):
    found = pins(lef_file.read_text())
    assert list(found) == symbol.subckt_ports(adopted_netlist)
    for name, body in found.items():
        assert f"DIRECTION {DIRECTIONS[name]} ;" in body
        assert f"USE {USES.get(name, 'SIGNAL')} ;" in body
        assert PIN_LAYERS & set(re.findall(r"LAYER (\S+) ;", body)), name


def test_other_metal_is_under_obs(lef_file):
    text = lef_file.read_text()
    obs = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    assert obs
    assert {"li1", "met1", "met2"} <= set(re.findall(r"LAYER (\S+) ;", obs[1]))


def test_rebuild_is_identical_and_leaves_the_build_alone(build_dir, lef_file, tmp_path):
    before = {path.name: path.stat().st_mtime_ns for path in build_dir.iterdir()}
    again = lef.write_lef(build_dir, tmp_path / "gmc_cell.lef")
    assert again.read_bytes() == lef_file.read_bytes()
    assert {path.name: path.stat().st_mtime_ns for path in build_dir.iterdir()} == before


def test_missing_mag_fails(adopted_netlist, tmp_path):
    folder = tmp_path / "gmc_cell"
    folder.mkdir()
    shutil.copyfile(adopted_netlist, folder / "gmc_cell.spice")
    with pytest.raises(symbol.ViewError, match=r"gmc_cell.mag is missing \(make layout"):
        lef.write_lef(folder, tmp_path / "gmc_cell.lef")
    assert not (tmp_path / "gmc_cell.lef").exists()


def test_port_label_that_is_no_port_fails(build_dir, tmp_path):
    folder = copy_of(build_dir, tmp_path)
    mag = folder / "gmc_cell.mag"
    mag.write_text(re.sub(r"(rlabel \S+ [-\d ]+ VCM\n)port \d+ \S+\n", r"\1", mag.read_text()))
    with pytest.raises(symbol.ViewError, match="no port label for VCM"):
        lef.write_lef(folder, tmp_path / "gmc_cell.lef")


def test_port_the_netlist_lacks_fails(build_dir, tmp_path):
    folder = copy_of(build_dir, tmp_path)
    mag = folder / "gmc_cell.mag"
    mag.write_text(mag.read_text().replace(" VCM\n", " VBIAS\n"))
    with pytest.raises(symbol.ViewError, match="no port label for VCM"):
        lef.write_lef(folder, tmp_path / "gmc_cell.lef")
    netlist = folder / "gmc_cell.spice"
    netlist.write_text(netlist.read_text().replace("VCM VDDA", "VBIAS VCM VDDA", 1))
    with pytest.raises(symbol.ViewError, match="no pin in keigm/views/symbol.py: VBIAS"):
        lef.write_lef(folder, tmp_path / "gmc_cell.lef")


def test_port_that_magic_cannot_find_fails(build_dir, tmp_path):
    # the labels are read in Python first, so Magic's own check is driven directly
    folder = copy_of(build_dir, tmp_path)
    mag = folder / "gmc_cell.mag"
    mag.write_text(mag.read_text().replace(" VCM\n", " VBIAS\n"))
    script = folder / "lef.tcl"
    script.write_text(lef.lef_script("gmc_cell", symbol.subckt_ports(folder / "gmc_cell.spice")))
    with pytest.raises(symbol.ViewError, match="magic finds no port VCM"):
        lef._run_magic(folder, script)
