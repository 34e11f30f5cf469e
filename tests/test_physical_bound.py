import csv

import numpy as np
import pytest

from keigm import char, kit, lookup

DEVICE = "nfet_01v8_lvt"
# kT/q at 300.15 K and 233.15 K, written out rather than taken from keigm
THERMAL = {27.0: 0.0258649, -40.0: 0.0200913}
CORNER = {27.0: "tt", -40.0: "ss_cold"}
POINT = {"w": 2.0, "l": 1.0, "vds": 0.6, "vsb": 0.0}
PLANTED = (1, 1, 0, 1, 10)  # W = 2, L = 1, Vsb = 0, Vds = 0.6, Vgs = 0.2


def table_data(temp=27.0, slope=1.3, **changes):
    """A made-up NMOS in the EKV form, whose gm/ID rises towards 1/(slope UT) in weak inversion."""
    axes = {"w": np.array([1.0, 2.0, 4.0]), "l": np.array([0.5, 1.0, 2.0]), "vsb": np.array([0.0, 0.3]),
            "vds": np.array([0.1, 0.6, 1.2]), "vgs": np.round(np.arange(0.0, 1.2001, 0.02), 6)}
    w, l, vsb, vds, vgs = np.meshgrid(*axes.values(), indexing="ij")
    thermal = THERMAL[temp]
    vth = 0.4 + 0.1 * vsb
    half = (vgs - vth) / (2 * slope * thermal)
    soft = np.log1p(np.exp(half))
    current = 1e-6 * w / l * soft ** 2 * (1 + 0.1 * vds)
    gm = current / (slope * thermal) / (1 + np.exp(-half)) / soft
    stored = {
        "id": current, "gm": gm, "gds": 0.1 * current, "gmbs": 0.2 * gm,
        "cgg": 5e-15 * w * l * (0.5 + 0.5 / (1 + np.exp(-half))) + 0.3e-15 * w,
        "cgs": 5e-15 * w * l / 3 / (1 + np.exp(-half)), "cgd": 0.1e-15 * w * l / (1 + np.exp(-half)),
        "vth": vth, "vdsat": 0.05 + 0.5 * np.maximum(vgs - vth, 0),
    }
    data = {
        "format": char.FORMAT, "kit": "sky130", "device": DEVICE, "corner": CORNER[temp], "process": "tt",
        "vdd": 1.2, "temp": temp, "res": "nom", "cap": "nom", "sweep_vdd": 1.2, "l_mode": "range",
        "w_mode": "range", **axes,
        **{quantity: stored[quantity].astype(np.float32) for quantity in char.STORED},
        "cov": (0.3e-15 * w[..., 0, 0]).astype(np.float32),
    }
    data.update(changes)
    return data


def planted(temp=27.0, over=1.01):
    """A physical table with one point whose gm/ID is over times 1/UT."""
    data = table_data(temp)
    gm = data["gm"].copy()
    gm[PLANTED] = data["id"][PLANTED] * over / THERMAL[temp]
    data["gm"] = gm
    return data


def write(root, data):
    path = root / data["device"] / f"{data['corner']}.npz"
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **{key: np.asarray(value) for key, value in data.items()})
    return path


def load(root, data):
    write(root, data)
    return lookup.load(DEVICE, data["corner"], root=root)


# kT/q

@pytest.mark.parametrize("temp", [27.0, -40.0])
def test_thermal_voltage(temp):
    assert char.thermal_voltage(temp) == pytest.approx(THERMAL[temp], rel=1e-5)


@pytest.mark.parametrize("temp", [-273.15, -300.0, float("nan"), "warm"])
def test_thermal_voltage_of_an_impossible_temperature_fails(temp):
    with pytest.raises(char.CharError, match="temperature"):
        char.thermal_voltage(temp)


# just below and just above 1/UT, at two temperatures

@pytest.mark.parametrize("temp", [27.0, -40.0])
def test_just_below_the_bound_is_accepted(tmp_path, temp):
    table = load(tmp_path, table_data(temp, slope=1.002))
    assert not table.marked.any()
    target = 0.997 / THERMAL[temp]
    assert table.at(**POINT, gm_id=target)["gm_id"] == pytest.approx(target)
    assert table.at(**POINT, vgs=0.0)["gm_id"] > 0.995 / THERMAL[temp]


@pytest.mark.parametrize("temp", [27.0, -40.0])
def test_just_above_the_bound_is_refused(tmp_path, temp):
    table = load(tmp_path, table_data(temp, slope=0.998))
    assert table.marked.any()
    bound = f"1/UT = {1 / THERMAL[temp]:.2f} /V at {temp:g} C"
    target = 1.001 / THERMAL[temp]
    # inside the table's own range, so only the bound refuses it
    assert table.curves(**POINT, marked=True)["gm_id"].max() > target
    with pytest.raises(lookup.TableError, match=f"{DEVICE} at {CORNER[temp]}, .*gm/ID = {target:g} /V passes "
                                                f"the physical bound {bound}"):
        table.at(**POINT, gm_id=target)
    with pytest.raises(lookup.TableError, match=f"over the physical bound, gm/ID = .* against {bound}"):
        table.at(**POINT, vgs=0.0)


# grid points that a lookup draws on

@pytest.mark.parametrize("changes, refused", [
    ({}, True), ({"vgs": 0.21}, True), ({"vgs": 0.22}, False), ({"vgs": 0.18}, False),
    ({"w": 3.0}, True), ({"w": 1.0}, False), ({"w": 4.0}, False),
    ({"l": 0.7}, True), ({"l": 1.5}, True), ({"l": 0.5}, False), ({"l": 2.0}, False),
    ({"vds": 0.4}, True), ({"vds": 0.9}, True), ({"vds": 0.1}, False), ({"vds": 1.2}, False),
    ({"vsb": 0.1}, True), ({"vsb": 0.3}, False),
])
def test_lookup_near_a_marked_point(tmp_path, changes, refused):
    table = load(tmp_path, planted())
    point = {**POINT, "vgs": 0.2, **changes}
    if refused:
        with pytest.raises(lookup.TableError, match=r"over the physical bound, gm/ID = 39\.0\d /V against "
                                                    r"1/UT = 38\.66 /V at 27 C \(W = 2 um, L = 1 um, Vsb = 0 V, "
                                                    r"Vds = 0\.6 V, Vgs = 0\.2 V\)"):
            table.at(**point)
    else:
        assert table.at(**point)["gm_id"] < 30


def test_current_lookup_near_a_marked_point(tmp_path):
    table = load(tmp_path, planted())
    current = table.curves(**POINT, marked=True)["id_w"]
    with pytest.raises(lookup.TableError, match="over the physical bound"):
        table.at(**POINT, id_w=current[10])
    with pytest.raises(lookup.TableError, match="over the physical bound"):
        table.at(**POINT, id_w=np.sqrt(current[10] * current[11]))
    assert table.at(**POINT, id_w=np.sqrt(current[11] * current[12]))["vgs"] == pytest.approx(0.23, abs=0.01)


def test_gm_id_under_the_bound_drawn_from_a_marked_point_is_refused(tmp_path):
    # the planted point is the curve's peak, so the bracket of 0.999 / UT reaches it
    table = load(tmp_path, planted())
    with pytest.raises(lookup.TableError, match="over the physical bound"):
        table.at(**POINT, gm_id=0.999 / THERMAL[27.0])
    table.at(**{**POINT, "w": 4.0}, gm_id=25)


def test_curves_refuse_a_marked_point_unless_asked(tmp_path):
    table = load(tmp_path, planted())
    with pytest.raises(lookup.TableError, match="Vgs = 0.2 V"):
        table.curves(**POINT)
    over = table.curves(**POINT, marked=True)["nonphysical"]
    assert list(np.flatnonzero(over)) == [10]
    assert not table.curves(**{**POINT, "w": 4.0})["gm_id"].max() > 1 / THERMAL[27.0]


# stored and missing marks

def test_table_without_the_mark_gets_it_from_gm_id(tmp_path):
    table = load(tmp_path, planted())
    assert not table.marks_stored
    assert list(zip(*np.nonzero(table.marked))) == [PLANTED]


def test_table_with_the_mark_of_keigm_char(tmp_path):
    data = planted()
    data["nonphysical"] = char.over_bound(data["id"], data["gm"], data["temp"])
    table = load(tmp_path, data)
    assert table.marks_stored and int(table.marked.sum()) == 1


@pytest.mark.parametrize("mark, match", [
    (lambda data: np.zeros(data["id"].shape, dtype=bool), "disagrees .* at 1 points"),
    (lambda data: np.zeros(data["id"].shape, dtype=np.int8), "not bool"),
    (lambda data: np.zeros(data["id"].shape[:-1], dtype=bool), "not bool"),
])
def test_wrong_mark_is_refused(tmp_path, mark, match):
    data = planted()
    data["nonphysical"] = mark(data)
    with pytest.raises(lookup.TableError, match=f"{match}.*rebuild the tables"):
        load(tmp_path, data)


def test_table_without_temperature_fails(tmp_path):
    data = planted()
    del data["temp"]
    with pytest.raises(lookup.TableError, match="lacks its temperature 'temp'.*rebuild the tables"):
        load(tmp_path, data)


@pytest.mark.parametrize("temp", [float("nan"), -300.0])
def test_table_with_impossible_temperature_fails(tmp_path, temp):
    data = planted()
    data["temp"] = temp
    with pytest.raises(lookup.TableError, match="garbled temperature"):
        load(tmp_path, data)


# keigm char's mark, count and CSV column

def test_char_table_marks_and_counts(tmp_path):
    source = planted()
    # a second point inside the chart slice of the CSV: widest W, Vsb = 0, Vds = 0.6
    source["gm"][2, 0, 0, 1, 5] = source["id"][2, 0, 0, 1, 5] * 1.01 / THERMAL[27.0]
    corner = kit.Corner("tt", "tt", 1.2, 27.0)
    axes = {name: source[name] for name in lookup.AXES}
    arrays = {quantity: source[quantity] for quantity in (*char.STORED, "cov")}
    data = char.table(DEVICE, corner, list(axes["l"]), "range", list(axes["w"]), "range", axes["vgs"],
                      axes["vds"], 1.2, arrays)
    data["vsb"] = axes["vsb"]  # two of the sweep's six
    assert data["nonphysical"].dtype == bool and int(data["nonphysical"].sum()) == 2
    assert char.bound_line(data) == f"{DEVICE} tt: 2 of {data['id'].size} points over 1/UT (38.7 /V at 27 C)"

    char.write(data, tmp_path)
    table = lookup.load(DEVICE, "tt", root=tmp_path)
    assert table.marks_stored and int(table.marked.sum()) == 2
    with open(tmp_path / DEVICE / "tt.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows[1][-1] == "nonphysical"
    flagged = [(row[0], row[1]) for row in rows[2:] if row[-1] == "1"]
    assert flagged == [("0.5", "0.100")]
    assert all(row[-1] in ("0", "1") for row in rows[2:])


def test_count_line_at_the_cold_corner():
    data = {"device": "nfet_03v3_nvt", "corner": "ss_cold", "temp": -40.0,
            "nonphysical": np.array([[True, False], [True, True]])}
    assert char.bound_line(data) == "nfet_03v3_nvt ss_cold: 3 of 4 points over 1/UT (49.8 /V at -40 C)"
