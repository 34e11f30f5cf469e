import re
import subprocess
import tomllib
from pathlib import Path

import pytest
import tomli_w

from keigm import char, kit, lookup

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/corner_point.toml"
BENCH = "point"
CORNER = "ss_cold"
NOMINAL = "ss_cold_nominal_passives"
FET = "nfet_01v8_lvt"
RESISTOR = "res_high_po_0p35"
WIDTH, LENGTH = 4.0, 1.0
RESISTOR_WIDTH, RESISTOR_LENGTH = 0.35, 43.0
VGS, VDS, VSB = 0.6, 0.4, 0.0
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def signoff_point():
    done = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    # one line per run, such as "point ss_cold: id_ua=3.4108, r_kohm=46.826"
    line = re.search(rf"^{BENCH} {CORNER}: (.+)$", done.stdout, re.M)
    assert line, done.stdout + done.stderr
    return {name.strip(): float(value) for name, value in (item.split("=") for item in line.group(1).split(","))}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("corner_char")
    char.characterise([FET, char.PASSIVES], [CORNER], {FET: "1"}, {FET: "4"}, out_dir=out, plots=False)
    return out


def table_current_ua(root, corner=CORNER):
    point = lookup.load(FET, corner, root).at(w=WIDTH, l=LENGTH, vds=VDS, vsb=VSB, vgs=VGS)
    return point["id_w"] * WIDTH * 1e6


def resistance_kohm(passives):
    return passives.resistance(RESISTOR, RESISTOR_WIDTH, RESISTOR_LENGTH) / 1e3


def test_config_takes_the_locked_corners():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    assert config["include"] == "signoff/gmc_cell.limits.toml"
    assert "corner" not in config


def test_fet_current_matches_signoff(tables, signoff_point):
    assert table_current_ua(tables) == pytest.approx(signoff_point["id_ua"], rel=TOLERANCE)


def test_resistance_matches_signoff(tables, signoff_point):
    passives = lookup.load_passives(CORNER, tables)
    assert resistance_kohm(passives) == pytest.approx(signoff_point["r_kohm"], rel=TOLERANCE)


# The kit's own ss section pairs the ss FETs with nominal passives. Its FET current still
# agrees, so only the resistor notices: 41.14 kohm, 12.1 % below signoff's 46.83 at ss_cold.
def test_nominal_passives_are_caught(tmp_path, signoff_point):
    locked = kit.corners()[CORNER]
    limits = tmp_path / "limits.toml"
    limits.write_text(tomli_w.dumps({"kind": "analog", "kit": "sky130", "corner": [
        {"name": NOMINAL, "process": locked.process, "vdd": locked.vdd, "temp": locked.temp}]}))
    assert kit.corners(limits)[NOMINAL].library_lines() == list(kit._section(kit.library_path(), locked.process))

    out = tmp_path / "char"
    char.characterise([FET, char.PASSIVES], [NOMINAL], {FET: "1"}, {FET: "4"}, out_dir=out, plots=False,
                      limits_file=limits)
    resistance = resistance_kohm(lookup.load_passives(NOMINAL, out))
    assert abs(resistance / signoff_point["r_kohm"] - 1) > TOLERANCE
    assert table_current_ua(out, NOMINAL) == pytest.approx(signoff_point["id_ua"], rel=TOLERANCE)
