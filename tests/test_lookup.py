import struct
import zipfile

import numpy as np
import pytest

from keigm import char, kit, lookup, spice

DEVICE = "nfet_01v8_lvt"
THERMAL = 0.02585  # volts at 27 C
SLOPE = 1.3
POINT = {"w": 2.0, "l": 1.0, "vds": 0.6, "vsb": 0.0}


def table_data(**changes):
    """The dict of char.table() for a made-up NMOS: exponential below 0.4 V, quadratic above."""
    axes = {"w": np.array([1.0, 2.0, 4.0]), "l": np.array([0.5, 1.0, 2.0]), "vsb": np.array([0.0, 0.3]),
            "vds": np.array([0.1, 0.6, 1.2]), "vgs": np.round(np.arange(0.0, 1.2001, 0.02), 6)}
    w, l, vsb, vds, vgs = np.meshgrid(*axes.values(), indexing="ij")
    vth = 0.4 + 0.1 * vsb
    overdrive = (vgs - vth) / (2 * SLOPE * THERMAL)
    soft = np.log1p(np.exp(overdrive))
    scale = 1e-6 * w / l
    # a leakage floor puts the gm/ID peak inside the sweep
    current = scale * soft ** 2 * (1 + 0.1 * vds) + 1e-11 * w
    gm = scale * soft / (1 + np.exp(-overdrive)) / (SLOPE * THERMAL) * (1 + 0.1 * vds)
    stored = {
        "id": current, "gm": gm, "gds": 0.1 * scale * soft ** 2, "gmbs": 0.2 * gm,
        "cgg": 5e-15 * w * l * (0.5 + 0.5 / (1 + np.exp(-overdrive))) + 0.3e-15 * w,
        "cgs": 5e-15 * w * l / 3 / (1 + np.exp(-overdrive)), "cgd": 0.1e-15 * w * l / (1 + np.exp(-overdrive)),
        "vth": vth, "vdsat": 0.05 + 0.5 * np.maximum(vgs - vth, 0),
    }
    data = {
        "format": char.FORMAT, "kit": "sky130", "device": DEVICE, "corner": "tt", "process": "tt",
        "vdd": 1.2, "temp": 27.0, "res": "nom", "cap": "nom", "sweep_vdd": 1.2, "l_mode": "range",
        "w_mode": "range", **axes,
        **{quantity: stored[quantity].astype(np.float32) for quantity in char.STORED},
        "cov": (0.3e-15 * w[..., 0, 0]).astype(np.float32),
    }
    data.update(changes)
    return data


def write(root, data):
    path = root / data["device"] / f"{data['corner']}.npz"
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **{key: np.asarray(value) for key, value in data.items()})
    return path


@pytest.fixture
def table(tmp_path):
    write(tmp_path, table_data())
    return lookup.load(DEVICE, "tt", root=tmp_path)


# edges of the table

@pytest.mark.parametrize("name, inside, outside", [
    ("w", 1.0, 0.999), ("w", 4.0, 4.001), ("l", 0.5, 0.499), ("l", 2.0, 2.001),
    ("vds", 0.1, 0.099), ("vds", 1.2, 1.201), ("vsb", 0.0, -0.001), ("vsb", 0.3, 0.301),
    ("vgs", 0.0, -0.001), ("vgs", 1.2, 1.201),
])
def test_axis_edges(table, name, inside, outside):
    # the edge itself is inside
    point = {**POINT, "vgs": 0.5}
    table.at(**{**point, name: inside})
    with pytest.raises(lookup.TableError, match=f"{name} = {outside:g} is outside"):
        table.at(**{**point, name: outside})


def test_current_edges(table):
    current = table.curves(**POINT)["id_w"]
    assert table.at(**POINT, id_w=current[0])["vgs"] == pytest.approx(0.0, abs=1e-9)
    assert table.at(**POINT, id_w=current[-1])["vgs"] == pytest.approx(1.2)
    for outside in (current[0] * 0.999, current[-1] * 1.001):
        with pytest.raises(lookup.TableError, match="ID/W"):
            table.at(**POINT, id_w=outside)


def test_gm_id_edges(table):
    gm_id = table.curves(**POINT)["gm_id"]
    peak, lowest = gm_id.max(), gm_id[-1]
    assert 0 < np.argmax(gm_id) < len(gm_id) - 1 and 20 < peak < 1 / (SLOPE * THERMAL)
    table.at(**POINT, gm_id=peak * 0.999)
    table.at(**POINT, gm_id=lowest * 1.001)
    for outside in (peak * 1.001, lowest * 0.999):
        with pytest.raises(lookup.TableError, match="gm/ID"):
            table.at(**POINT, gm_id=outside)


# sizes of a list table

@pytest.mark.parametrize("name, between, listed", [("l", 0.75, 1.0), ("w", 3.0, 2.0)])
def test_list_table_holds_only_its_sizes(tmp_path, name, between, listed):
    write(tmp_path, table_data(**{f"{name}_mode": "list"}))
    table = lookup.load(DEVICE, "tt", root=tmp_path)
    table.at(**{**POINT, name: listed}, vgs=0.5)
    with pytest.raises(lookup.TableError, match=f"only {name.upper()} = "):
        table.at(**{**POINT, name: between}, vgs=0.5)


# broken files

def test_garbled_file_is_refused(tmp_path):
    path = write(tmp_path, table_data())
    path.write_bytes(np.random.default_rng(0).bytes(4000))
    with pytest.raises(lookup.TableError, match="unreadable"):
        lookup.load(DEVICE, "tt", root=tmp_path)


def test_truncated_file_is_refused(tmp_path):
    path = write(tmp_path, table_data())
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(lookup.TableError, match="unreadable"):
        lookup.load(DEVICE, "tt", root=tmp_path)


def test_damaged_compressed_data_is_refused(tmp_path):
    path = write(tmp_path, table_data())
    blob = bytearray(path.read_bytes())
    entry = zipfile.ZipFile(path).getinfo("gm.npy")
    name_length, extra_length = struct.unpack("<HH", blob[entry.header_offset + 26:entry.header_offset + 30])
    blob[entry.header_offset + 30 + name_length + extra_length] ^= 0xFF
    path.write_bytes(bytes(blob))
    with pytest.raises(lookup.TableError, match="unreadable"):
        lookup.load(DEVICE, "tt", root=tmp_path)


def test_missing_key_is_refused(tmp_path):
    data = table_data()
    del data["cgg"]
    write(tmp_path, data)
    with pytest.raises(lookup.TableError, match="lacks 'cgg'"):
        lookup.load(DEVICE, "tt", root=tmp_path)


def test_wrong_shape_is_refused(tmp_path):
    data = table_data()
    write(tmp_path, {**data, "gm": data["gm"][..., :-1]})
    with pytest.raises(lookup.TableError, match="gm has shape"):
        lookup.load(DEVICE, "tt", root=tmp_path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(lookup.TableError, match="no table"):
        lookup.load(DEVICE, "tt", root=tmp_path)


# kit and keys

def test_unknown_kit_is_refused(tmp_path):
    write(tmp_path, table_data())
    with pytest.raises(lookup.TableError, match="unknown kit 'nokit'"):
        lookup.load(DEVICE, "tt", root=tmp_path, kit_name="nokit")


def test_table_of_unknown_kit_is_refused(tmp_path):
    write(tmp_path, table_data(kit="nokit"))
    with pytest.raises(lookup.TableError, match="unknown kit 'nokit'"):
        lookup.load(DEVICE, "tt", root=tmp_path)


def test_exactly_one_key(table):
    with pytest.raises(lookup.TableError, match="exactly one"):
        table.at(**POINT, gm_id=15, vgs=0.5)
    with pytest.raises(lookup.TableError, match="not none"):
        table.at(**POINT)


# real tables

def test_nfet_and_pfet_tables_differ(tt_tables):
    nfet = lookup.load("nfet_01v8_lvt", "tt", root=tt_tables).at(4, 1, 0.4, 0.0, gm_id=15)
    pfet = lookup.load("pfet_01v8_lvt", "tt", root=tt_tables).at(4, 1, 0.4, 0.0, gm_id=15)
    assert nfet["gm_id"] == pytest.approx(15) and pfet["gm_id"] == pytest.approx(15)
    assert nfet["id_w"] > 2 * pfet["id_w"]


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """gm, gds and ID from an operating point and cgg from the AC gate current of one nfet."""
    corner = kit.corners()["tt"]
    device = "m.xn.msky130_fd_pr__nfet_01v8_lvt"
    lines = [
        "* nfet_01v8_lvt w=4 l=1 at tt", *corner.library_lines(), f".temp {corner.temp}",
        *[f".param {key}={value}" for key, value in corner.params.items()],
        "vg g 0 dc 0.6 ac 1", "vd d 0 dc 0.4", "xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1",
        ".control", "save all", "ac lin 1 1e6 1e6", "let cgg = abs(imag(i(vg)))/(2*pi*1e6)", "op",
        *[f"echo {name} = $&@{device}[{name}]" for name in ("gm", "gds", "id")],
        "echo cgg = $&ac1.cgg", ".endc", ".end",
    ]
    run = spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("direct"))
    return run.figures(["gm", "gds", "id", "cgg"])


@pytest.fixture(scope="module")
def looked_up(tt_tables):
    point = lookup.load("nfet_01v8_lvt", "tt", root=tt_tables).at(4, 1, 0.4, 0.0, vgs=0.6)
    current = point["id_w"] * 4
    return {"id": current, "gm": point["gm_id"] * current, "gds": point["gds_w"] * 4, "cgg": point["cgg_w"] * 4}


def test_lookup_matches_an_operating_point(direct, looked_up):
    # W, L, Vgs and Vds are grid points of the table, so only the float32 storage and the
    # interpolation of the stored logarithm stand between the two
    assert looked_up["id"] == pytest.approx(direct["id"], rel=0.01)
    assert looked_up["gm"] == pytest.approx(direct["gm"], rel=0.01)
    assert looked_up["gds"] == pytest.approx(direct["gds"], rel=0.05)


def test_gate_capacitance_includes_overlap(direct, looked_up):
    # BSIM4's own cgg lacks the overlap, about a tenth of the total at L = 1 um
    assert looked_up["cgg"] == pytest.approx(direct["cgg"], rel=0.03)


def test_unknown_size_mode_is_refused(tmp_path):
    write(tmp_path, table_data(l_mode="grid"))
    with pytest.raises(lookup.TableError, match="neither range nor list"):
        lookup.load(DEVICE, "tt", root=tmp_path)


def test_missing_temperature_is_refused(tmp_path):
    data = table_data()
    del data["temp"]
    write(tmp_path, data)
    with pytest.raises(lookup.TableError, match="lacks its temperature 'temp', which the bound 1/UT needs"):
        lookup.load(DEVICE, "tt", root=tmp_path)


def test_table_without_the_mark_of_points_over_the_bound_loads(table):
    # tables of keigm char before the mark existed
    assert not table.marks_stored and not table.marked.any()
    assert table.bound == pytest.approx(1 / 0.0258649, rel=1e-5)
