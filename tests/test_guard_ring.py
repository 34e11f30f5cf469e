import functools
import json
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# layer/datatype; coordinates in nm
TAP, LI1, PSDM, NSDM, LICON = "65/44", "67/20", "94/20", "93/44", "66/44"
MCON, MET1, VIA, MET2 = "67/44", "68/20", "68/44", "69/20"
DIFF, POLY, RPM, CAPM, NWELL = "65/20", "66/20", "86/20", "89/44", "64/20"
LI1_LABEL, MET1_LABEL, MET2_LABEL = "67/5", "68/5", "69/5"
RING = (-3000, -3000, 5000, 4000)  # centre lines of the substrate ring
TAP_WIDTH = 170
CUT = 170
PITCH = 340
INSET = 300  # first contact centre from a corner
IMPLANT = 125
# right side contact centres run from y = -2700 in steps of 340; without the 10th and 11th
# (360 and 700) the gap is 955 - 105 = 850 nm
TWO_MISSING = (360, 700)
THREE_MISSING = (360, 700, 1040)
GAP_CENTRE = 530

WRITER = """
import json, sys
import klayout.db as db
case = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
for name in case["others"]:
    layout.create_cell(name)
cell = layout.create_cell(case["top"])
for key, boxes in case["shapes"].items():
    region = db.Region([db.Box(*box) for box in boxes])
    region -= db.Region([db.Box(*box) for box in case["erase"].get(key, [])])
    cell.shapes(layout.layer(*map(int, key.split("/")))).insert(region)
for text, key, x, y in case["texts"]:
    cell.shapes(layout.layer(*map(int, key.split("/")))).insert(db.Text(text, x, y))
layout.write(sys.argv[1])
"""


@functools.cache
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set: it must name a Python that has the klayout module")
    try:
        found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE ({python}) does not run: {error}")
    if found.returncode != 0:
        pytest.fail(f"PYTHON_EXE ({python}) cannot import klayout.db: {found.stderr.strip()[-300:]}")
    return python


class Case:
    def __init__(self):
        self.top = "gmc_cell"
        self.others = []
        self.shapes = defaultdict(list)
        self.erase = defaultdict(list)
        self.texts = []

    def add(self, layer, *boxes):
        self.shapes[layer] += [list(box) for box in boxes]
        return self

    def cut(self, layers, box):
        for layer in layers:
            self.erase[layer].append(list(box))
        return self

    def label(self, text, layer, x, y):
        self.texts.append((text, layer, x, y))
        return self

    def write(self, path):
        case = {"top": self.top, "others": self.others, "shapes": self.shapes, "erase": self.erase,
                "texts": self.texts}
        done = subprocess.run([klayout_python(), "-c", WRITER, str(path)], input=json.dumps(case),
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        return path


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def square(x, y, size=CUT):
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def contact_centres(missing=()):
    x0, y0, x1, y1 = RING
    centres = []
    for y in (y0, y1):
        centres += [(x, y) for x in range(x0 + INSET, x1 - INSET + 1, PITCH)]
    for x in (x0, x1):
        centres += [(x, y) for y in range(y0 + INSET, y1 - INSET + 1, PITCH)]
    return [(x, y) for x, y in centres if not (x == x1 and y in missing)]


def ring(case, contacts=True, implant=PSDM, missing=()):
    x0, y0, x1, y1 = RING
    half = TAP_WIDTH // 2
    sides = [(x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
             (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)]
    case.add(TAP, *sides).add(LI1, *sides).add(implant, *(grow(side, IMPLANT) for side in sides))
    centres = contact_centres(missing)
    if contacts:
        case.add(LICON, *(square(x, y) for x, y in centres))
    return case.add(MET1, *(grow(side, 30) for side in sides)).add(MCON, *(square(x, y) for x, y in centres))


def transistor(case, x=0, y=0):
    return case.add(DIFF, (x, y, x + 2000, y + 1000)).add(POLY, (x + 900, y - 200, x + 1100, y + 1200))


def good(**options):
    case = transistor(ring(Case(), **options))
    return case.label("VSSA", MET1_LABEL, RING[0], 0)


def break_right(case, width, layers=(TAP, LI1, PSDM, MET1)):
    x1 = RING[2]
    return case.cut(layers, (x1 - 400, GAP_CENTRE - width // 2, x1 + 400, GAP_CENTRE + width // 2))


def check(path, *arguments):
    done = subprocess.run([klayout_python(), "-m", "keigm.checks.guard_ring", str(path), *arguments],
                          capture_output=True, text=True, cwd=ROOT)
    lines = done.stdout.strip().splitlines()
    assert lines, done.stderr
    return done.returncode, lines[-1]


def passes(path, *arguments):
    code, line = check(path, *arguments)
    assert code == 0 and line.startswith("guard ring: PASS"), line
    return line


def fails(path, *arguments, code=1):
    found, line = check(path, *arguments)
    assert found == code and line.startswith("guard ring: FAIL"), line
    return line


# PASSING RINGS

def test_ring_around_a_transistor_passes(tmp_path):
    line = passes(good().write(tmp_path / "good.gds"))
    assert "tied to VSSA" in line and "(gates 1, resistors 0, MiM capacitors 0)" in line
    # the corner of the right side and the top row is the widest gap: 3915 - 3505
    assert "largest gap 0.410 um, limit 1.00 um" in line


@pytest.mark.parametrize("layer", [LI1_LABEL, MET1_LABEL, MET2_LABEL])
def test_label_on_li1_metal1_or_metal2_ties_the_ring(tmp_path, layer):
    case = transistor(ring(Case()))
    x0 = RING[0]
    if layer == MET2_LABEL:
        case.add(MET2, (x0 - 2000, -200, x0 + 200, 200)).add(VIA, square(x0, 0, 150))
    case.label("VSSA", layer, x0 - 1500 if layer == MET2_LABEL else x0, 0)
    passes(case.write(tmp_path / "label.gds"))


def test_resistor_and_capacitor_inside_are_counted(tmp_path):
    case = good().add(POLY, (0, 2000, 3000, 2350)).add(RPM, (-200, 1800, 3200, 2550))
    case.add(CAPM, (500, 2800, 2500, 3500))
    line = passes(case.write(tmp_path / "devices.gds"))
    assert "(gates 1, resistors 1, MiM capacitors 1)" in line


def test_top_cell_is_chosen_by_name(tmp_path):
    case = good()
    case.others = ["spare"]
    path = case.write(tmp_path / "two_tops.gds")
    assert "2 top cells" in fails(path, code=2)
    passes(path, "--top", "gmc_cell")
    assert "no cell other" in fails(path, "--top", "other", code=2)


# GAPS

def test_one_side_deleted_fails(tmp_path):
    case = good()
    x1 = RING[2]
    case.cut((TAP, LI1, PSDM, MET1), (x1 - 400, RING[1] + 200, x1 + 400, RING[3] - 200))
    line = fails(case.write(tmp_path / "open.gds"))
    assert "does not close around the devices" in line


def test_two_missing_contacts_pass_and_three_fail_at_the_default_limit(tmp_path):
    line = passes(good(missing=TWO_MISSING).write(tmp_path / "two.gds"))
    assert "largest gap 0.850 um" in line
    line = fails(good(missing=THREE_MISSING).write(tmp_path / "three.gds"))
    assert "contacts leave a gap wider than 1.00 um near (5.00, 0.70)" in line


@pytest.mark.parametrize("limit, passing", [("0.84", False), ("0.85", True), ("0.86", True)])
def test_gap_of_850_nm_against_limits_either_side(tmp_path, limit, passing):
    path = good(missing=TWO_MISSING).write(tmp_path / "gap.gds")
    if passing:
        assert "largest gap 0.850 um" in passes(path, "--max-gap", limit)
    else:
        assert f"gap wider than {limit} um" in fails(path, "--max-gap", limit)


def test_break_in_tap_and_li1_within_the_limit_passes(tmp_path):
    # the contacts on either side stay 850 nm apart, so the loop closes over the 500 nm break
    case = break_right(good(missing=TWO_MISSING), 500)
    assert "largest gap 0.850 um" in passes(case.write(tmp_path / "short_break.gds"))


def test_break_in_tap_and_li1_past_the_limit_fails(tmp_path):
    case = break_right(good(missing=THREE_MISSING), 1050)
    line = fails(case.write(tmp_path / "long_break.gds"))
    assert "break in tap or li1 is wider than 1.00 um" in line


def test_break_in_li1_alone_fails(tmp_path):
    # the contacts under the break connect to no li1, so they do not count
    case = break_right(good(), 1200, layers=(LI1, MET1))
    assert "break in tap or li1" in fails(case.write(tmp_path / "li1_break.gds"))


def test_ring_without_contacts_fails(tmp_path):
    line = fails(good(contacts=False).write(tmp_path / "bare.gds"))
    assert "has no licon contacts" in line


# RING MATERIAL

def test_n_plus_ring_is_no_substrate_ring(tmp_path):
    line = fails(good(implant=NSDM).write(tmp_path / "ntap.gds"))
    assert "no p+ substrate tap" in line


def test_ring_inside_an_n_well_is_no_substrate_ring(tmp_path):
    case = good().add(NWELL, grow(RING, 1000))
    assert "no p+ substrate tap" in fails(case.write(tmp_path / "in_well.gds"))


# DEVICES OUTSIDE

@pytest.mark.parametrize("kind", ["transistor", "resistor", "capacitor"])
def test_device_outside_the_ring_fails(tmp_path, kind):
    case = good()
    if kind == "transistor":
        transistor(case, 7000, 0)
    elif kind == "resistor":
        case.add(POLY, (7000, 0, 7350, 3000)).add(RPM, (6800, -200, 7550, 3200))
    else:
        case.add(CAPM, (7000, 0, 9000, 2000))
    line = fails(case.write(tmp_path / "outside.gds"))
    assert "1 device shape lies outside the ring, the first at (" in line


def test_device_across_the_ring_fails(tmp_path):
    case = good().add(DIFF, (RING[2] - 1000, 2000, RING[2] + 1000, 2500))
    assert "outside the ring" in fails(case.write(tmp_path / "across.gds"))


def test_cell_without_devices_fails(tmp_path):
    case = ring(Case()).label("VSSA", MET1_LABEL, RING[0], 0)
    assert "holds no device" in fails(case.write(tmp_path / "empty.gds"))


# TIE TO VSSA

def test_ring_without_a_vssa_label_fails(tmp_path):
    case = transistor(ring(Case())).label("VDDA", MET1_LABEL, RING[0], 0)
    assert "no VSSA label" in fails(case.write(tmp_path / "unlabelled.gds"))


def test_vssa_label_on_separate_metal_fails(tmp_path):
    case = transistor(ring(Case())).add(MET1, (-8000, 0, -6000, 400)).label("VSSA", MET1_LABEL, -7000, 200)
    assert "not tied to VSSA" in fails(case.write(tmp_path / "separate.gds"))


def test_vssa_label_on_metal2_without_a_via_fails(tmp_path):
    x0 = RING[0]
    case = transistor(ring(Case())).add(MET2, (x0 - 2000, -200, x0 + 200, 200))
    case.label("VSSA", MET2_LABEL, x0 - 1500, 0)
    assert "not tied to VSSA" in fails(case.write(tmp_path / "no_via.gds"))


def test_half_ring_off_vssa_fails(tmp_path):
    # both sides broken within the limit: the loop closes, but the upper half reaches no label
    x0, _, x1, _ = RING
    case = transistor(ring(Case(), missing=TWO_MISSING))
    for layer in (LICON, MCON):
        case.shapes[layer] = [box for box in case.shapes[layer]
                              if not (box[0] < x0 < box[2] and (box[1] + box[3]) // 2 in TWO_MISSING)]
    for x in (x0, x1):
        case.cut((TAP, LI1, PSDM, MET1), (x - 400, GAP_CENTRE - 250, x + 400, GAP_CENTRE + 250))
    case.label("VSSA", MET1_LABEL, 0, RING[1])
    line = fails(case.write(tmp_path / "half.gds"))
    assert "ring contacts are not tied to VSSA" in line


# INPUT

def test_missing_gds_fails(tmp_path):
    assert "is missing" in fails(tmp_path / "none.gds", code=2)


@pytest.mark.parametrize("content", [b"", b"gmc_cell layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert "GDS file" in fails(path, code=2)


def test_check_without_klayout_fails(tmp_path):
    path = good().write(tmp_path / "good.gds")
    code = ("import sys; sys.modules['klayout'] = None; sys.modules['klayout.db'] = None; "
            "from keigm.checks import guard_ring; sys.exit(guard_ring.main(sys.argv[1:]))")
    done = subprocess.run([sys.executable, "-c", code, str(path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert done.stdout.strip().splitlines()[-1].startswith("guard ring: FAIL the klayout module is missing")
