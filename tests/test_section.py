import math

import pytest

from keigm import lookup, netlist, section
from keigm.views import model

TOLERANCE = 0.10
AC_LOG = """out_cm_mv = 499.995
gate_cm_mv = 499.992
vod_mv = 0.00205145
points = 1101
gain_100k_db = -0.0184276
delay_100k_ns = 18.7946
bw_hz = 1.58377E+07
hp_hz = 0.837792
"""


@pytest.fixture(scope="module")
def rendered():
    return section.render()


@pytest.fixture(scope="module")
def tt_cell():
    return section.cell_from_params(model.read_params(section.ROOT / "views/gmc_cell_params.spice")["tt"])


@pytest.fixture(scope="module")
def tt_ac(rendered, tmp_path_factory):
    return section.ac(section.corners()["tt"], tmp_path_factory.mktemp("section_ac"), rendered[1])


def mim(sizes, key, tables, corner="tt"):
    # tables of the test session (conftest's tt_tables), since a clean clone runs the tests before make char-ci
    size = sizes["device"][key]
    return lookup.load_passives(corner, tables).capacitance(size["w"], size["l"])


# THE SECTION

def test_section_holds_the_cell_four_mim_and_two_dc_paths_and_nothing_ideal(rendered, tt_tables):
    sizes, text = rendered
    body = text[text.index(".subckt section "):text.index(".ends section")]
    found = netlist.devices(body)
    models = sorted(model_name for _, _, model_name, _ in found)
    assert models == ["dc_path", "dc_path", "gmc_cell", *["sky130_fd_pr__cap_mim_m3_1"] * 4]
    nodes = {name: words for name, words, _, _ in found}
    assert nodes["xcell"] == ["gp", "gn", "OUTP", "OUTN", "OUTP", "OUTN", "VCM", "VDDA", "VSSA"]
    assert nodes["xcfp"] == ["OUTN", "gp"] and nodes["xcfn"] == ["OUTP", "gn"]
    assert nodes["xdcp"] == ["gp", "OUTN"] and nodes["xdcn"] == ["gn", "OUTP"]
    assert " m=" not in text
    assert not any(line[:1].lower() in "rclvieg" and line.strip() for line in body.splitlines()[1:]
                   if not line.startswith("*"))
    assert math.isclose(mim(sizes, "cin", tt_tables), 0.5e-12, rel_tol=0.01)
    assert sizes["device"]["cin"] == sizes["device"]["cf"]


def test_section_sizes_of_another_topology_are_refused(tmp_path):
    wrong = tmp_path / "wrong.toml"
    wrong.write_text((section.ROOT / "design/delay_line/dc_path.toml").read_text())
    with pytest.raises(section.SectionError):
        section.render(sizes=wrong)


# HAND AGAINST .AC

def test_hand_model_holds_the_ac_at_tt(rendered, tt_cell, tt_ac, tt_tables):
    c = mim(rendered[0], "cin", tt_tables)
    figures = section.hand(tt_cell, c, mim(rendered[0], "cf", tt_tables), 379e9)
    assert section.misses(figures, tt_ac, TOLERANCE) == []
    assert 0.43 < figures["beta"] < 0.47
    assert math.isclose(figures["hp_hz"], tt_ac["hp_hz"], rel_tol=0.2)
    assert abs(tt_ac["out_cm_mv"] - 500) < 5 and abs(tt_ac["gate_cm_mv"] - 500) < 5


@pytest.mark.parametrize("change", [{"gm": 0.5}, {"c_dev": 2.0}, {"c_f": 2.0}, {"c_f": 0.5}])
def test_a_factor_of_two_misses(rendered, tt_cell, change, tt_tables):
    measured = section.ac_figures(AC_LOG)
    c = mim(rendered[0], "cin", tt_tables)
    cell = tt_cell
    c_f = c * change.get("c_f", 1.0)
    if "gm" in change:
        cell = section.Cell(cell.gm * change["gm"], cell.c_dev, cell.c_gate, cell.fp2)
    if "c_dev" in change:
        cell = section.Cell(cell.gm, cell.c_dev * change["c_dev"], cell.c_gate, cell.fp2)
    assert section.misses(section.hand(tt_cell, c, c, 379e9), measured, TOLERANCE) == []
    assert section.misses(section.hand(cell, c, c_f, 379e9), measured, TOLERANCE) != []


@pytest.mark.parametrize("log", [
    AC_LOG.replace("bw_hz = 1.58377E+07\n", ""),
    AC_LOG.replace("delay_100k_ns = 18.7946", "delay_100k_ns = nan"),
    AC_LOG.replace("gain_100k_db = -0.0184276", "gain_100k_db = -0.01x"),
    AC_LOG.replace("points = 1101", "points = 551"),
    AC_LOG.replace("hp_hz = 0.837792", "hp_hz = 2e5"),
    ""])
def test_missing_or_garbled_ac_log_fails(log):
    with pytest.raises(section.SectionError):
        section.ac_figures(log)


@pytest.mark.parametrize("card", [{}, {"gm": 1e-4, "cout": 4e-13, "cin": 5e-14}, {"gm": -1e-4, "cout": 4e-13, "cin": 5e-14, "fp2": 8e7},
                                  {"gm": "1e-4", "cout": 4e-13, "cin": 5e-14, "fp2": 8e7}])
def test_missing_or_garbled_cell_parameters_fail(card):
    with pytest.raises(section.SectionError):
        section.cell_from_params(card)


def test_hand_refuses_a_missing_capacitor(tt_cell):
    with pytest.raises(section.SectionError):
        section.hand(tt_cell, 0.5e-12, 0.0, 379e9)
    with pytest.raises(section.SectionError):
        section.hand(tt_cell, 0.5e-12, 0.5e-12, None)


# THD

def record(frequency=100e3, periods=4, points=200, harmonic=3, level=None, extra=0.0):
    steps = periods * points
    times = [k / (frequency * points) * (1 + extra) for k in range(steps + 1)]
    values = [0.25 * math.sin(2 * math.pi * frequency * t) for t in times]
    if level is not None:
        values = [v + 0.25 * level * math.sin(2 * math.pi * harmonic * frequency * t + 0.3)
                  for v, t in zip(values, times)]
    return times, values


@pytest.mark.parametrize("harmonic", [2, 3, 16])
def test_thd_reads_a_known_harmonic(harmonic):
    level = 10 ** (-70 / 20)
    found = section.thd(*record(level=level, harmonic=harmonic), 100e3)
    assert found["thd_db"] == pytest.approx(-70, abs=0.01)
    assert found["amplitude"] == pytest.approx(0.25, rel=1e-6)


def test_thd_just_past_a_limit_is_seen_past_it():
    found = section.thd(*record(level=10 ** (-69.9 / 20)), 100e3)
    assert found["thd_db"] > -70
    found = section.thd(*record(level=10 ** (-70.1 / 20)), 100e3)
    assert found["thd_db"] < -70


def test_thd_leaves_out_harmonic_17_and_the_fundamental():
    found = section.thd(*record(level=0.1, harmonic=17), 100e3)
    assert found["thd_db"] < -200


def test_thd_refuses_a_window_of_no_whole_number_of_periods():
    with pytest.raises(section.SectionError):
        section.thd(*record(extra=0.05), 100e3)
    times, values = record()
    with pytest.raises(section.SectionError):
        section.thd(times[:-50], values[:-50], 100e3)


def test_thd_refuses_a_record_too_short_or_coarse():
    with pytest.raises(section.SectionError):
        section.thd(*record(points=20), 100e3)
    with pytest.raises(section.SectionError):
        section.thd([0.0], [0.0], 100e3)


@pytest.mark.parametrize("text", ["", "0 0.1 0 0.2\n1e-6 abc 1e-6 0.2\n", "0 0.1\n1e-6 0.2\n"])
def test_missing_or_garbled_waveform_fails(tmp_path, text):
    if text:
        (tmp_path / section.THD_WAVEFORM).write_text(text)
    with pytest.raises(section.SectionError):
        section.thd_figures(tmp_path, 100e3)


def test_thd_figures_from_a_written_waveform(tmp_path):
    times, values = record(level=10 ** (-60 / 20))
    lines = [f"{t:.12e} {0.5 + v / 2:.12e} {t:.12e} {0.5 - v / 2:.12e}" for t, v in zip(times, values)]
    (tmp_path / section.THD_WAVEFORM).write_text("\n".join(lines) + "\n")
    found = section.thd_figures(tmp_path, 100e3)
    assert found["thd_db"] == pytest.approx(-60, abs=0.01)
    assert found["vppd"] == pytest.approx(0.5, rel=1e-6)
    assert found["out_cm_mv"] == pytest.approx(500, abs=1e-3)
