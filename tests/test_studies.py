import os
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))
import cm_settling  # noqa: E402
import cm_tail  # noqa: E402
import cmfb_mend  # noqa: E402
import aggressor_corners  # noqa: E402
import aggressor_hand  # noqa: E402
import bench_floors  # noqa: E402
import ci_time  # noqa: E402
import crossings  # noqa: E402
import margin_gap  # noqa: E402
import offset_attempts  # noqa: E402
import psrr_by_corner  # noqa: E402
import psrr_floor  # noqa: E402
import rc_every_row  # noqa: E402
import rc_wires  # noqa: E402
import rc_worst  # noqa: E402
import swing_attempts  # noqa: E402
import worst_by_corner  # noqa: E402

LINE = ("startup ff_hot_low_supply ramp=100n mismatch: op_ua=42.867..46.129(sigma 0.837), settled=1, "
        "settle_us=2.1856..2.2916(sigma 0.0295), offset=-1.5e-05..3e+02(sigma 1)")


def test_crossing_line_gives_ranges_and_single_values():
    values = crossings.parse("noise\n" + LINE + "\nNot a sign-off.", "startup", "ff_hot_low_supply")
    assert values["op_ua"] == (42.867, 46.129)
    assert values["settled"] == (1.0, 1.0)
    assert values["offset"] == (-1.5e-05, 300.0)


def test_crossing_without_its_line_fails():
    with pytest.raises(ValueError, match="no mismatch line"):
        crossings.parse(LINE, "startup", "ss_hot_low_passives")


def test_crossing_line_without_figures_fails():
    with pytest.raises(ValueError, match="no figure"):
        crossings.parse("op ss mismatch: nothing here", "op", "ss")


def values(gain, current):
    result = {}
    for corner in worst_by_corner.CORNERS:
        for row, _, _ in worst_by_corner.ROWS:
            result[row[0] if isinstance(row, tuple) else row, corner] = [50.0] * 30
        for row, _ in worst_by_corner.NOMINAL:
            result[row, corner] = [1.5]
        result["dc_gain", corner] = list(gain)
        result["total_current", corner] = list(current)
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_least_gain_and_greatest_current(order):
    gain = [45.0 + sample for sample in range(30)][::order]
    current = [30.0 + sample for sample in range(30)][::order]
    text = worst_by_corner.table(values(gain, current))
    assert "| dc_gain (dB) | 45 |" in text
    assert "| total_current (uA) | 59 |" in text


# The swing has its own row at the 1.08 V corners; a corner takes the first row that it has.
def test_swing_row_by_corner():
    table = values([50.0] * 30, [30.0] * 30)
    for corner in ("ss", "ss_cold"):
        del table["swing_margin", corner]
        table["swing_low_supply", corner] = [0.6] * 29 + [0.55]
    assert "| swing (Vppd, 40 dB) | 50 | 0.55 | 0.55 | 50 |" in worst_by_corner.table(table)


def test_nominal_row_with_two_values_fails():
    broken = values([50.0] * 30, [30.0] * 30)
    broken["input_noise", "tt"] = [1.0, 2.0]
    with pytest.raises(SystemExit, match="input_noise at tt has no single value"):
        worst_by_corner.table(broken)


def test_corner_short_of_samples_fails():
    broken = values([50.0] * 29, [30.0] * 30)
    with pytest.raises(SystemExit, match="29 samples"):
        worst_by_corner.table(broken)


@pytest.mark.parametrize("order", [(40, 46), (46, 40)])
def test_crossing_limit_is_the_tightest_row(order, tmp_path):
    included = tmp_path / "limits.toml"
    included.write_text(f'[[spec]]\nname = "a"\nfigure = "diff_loop.dc_gain_db"\nmin = {order[0]}\n'
                        '[[spec]]\nname = "c"\nfigure = "op.total_ua"\nmax = 60\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{included}"\n[[spec]]\nname = "b"\nfigure = "diff_loop.dc_gain_db"\n'
                      f'min = {order[1]}\n[[spec]]\nname = "d"\nfigure = "op.total_ua"\nmax = 54\n')
    bounds = crossings.limits(config)
    assert bounds["diff_loop", "dc_gain_db"] == (True, 46)
    assert bounds["op", "total_ua"] == (False, 54)


def test_crossing_limits_of_the_project_hold_the_design_margins():
    bounds = crossings.limits()
    assert bounds["diff_loop", "ugf_mhz"] == (True, 11)
    assert bounds["startup", "settled"] == (True, 1)


@pytest.mark.parametrize("wanted", ["ss_hot_low_passives,ff_hot_low_supply", "ff_hot_low_supply,ss_hot_low_passives"])
def test_crossings_chosen_keep_the_order_of_the_configuration(wanted):
    names = ["ff_hot_low_supply", "sf_cold_low_supply", "ss_hot_low_passives"]
    assert crossings.chosen(names, wanted) == ["ff_hot_low_supply", "ss_hot_low_passives"]
    assert crossings.chosen(names, None) == names


def test_unknown_crossing_fails():
    with pytest.raises(SystemExit, match="no crossing named ss_hot"):
        crossings.chosen(["ss_hot_low_passives"], "ss_hot_low_passives,ss_hot")


def test_crossing_header_names_the_run():
    start = crossings.datetime(2026, 12, 23, 10, 5, tzinfo=crossings.timezone.utc)
    clean = crossings.header(["--extracted", "-j", "2"], "abc1234", False, start)
    assert clean == "# Output of studies/crossings.py --extracted -j 2 at commit abc1234, started 2026-12-23 10:05 UTC"
    assert "abc1234 with uncommitted changes," in crossings.header([], "abc1234", True, start)


def test_crossing_header_leaves_out_the_run_folder():
    start = crossings.datetime(2026, 12, 23, 10, 5, tzinfo=crossings.timezone.utc)
    line = crossings.header(["--extracted", "--out", "/var/tmp/runs/c1", "-j", "4"], "abc1234", False, start)
    assert line.startswith("# Output of studies/crossings.py --extracted --out FOLDER -j 4 at commit abc1234,")
    assert "--out=FOLDER -j" in crossings.header(["--out=/var/tmp/runs/c1", "-j", "4"], "abc1234", False, start)


def test_crossing_cores_default_to_two():
    assert crossings.arguments(["--extracted"]).cores == 2
    assert crossings.arguments(["-j", "1"]).cores == 1
    with pytest.raises(SystemExit):
        crossings.arguments(["-j", "two"])


# PSRR BY CORNER

def psrr_folders(root, figures, corners=psrr_by_corner.CORNERS, samples=30):
    """Sample folders as signoff leaves them; figures(corner, sample) gives each printed value."""
    for corner in corners:
        for sample in range(1, samples + 1):
            folder = root / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            values = figures(corner, sample)
            (folder / "run.log").write_text("".join(f"{name} = {values[name]:.6e}\n" for name in values
                                                    if name not in ("vdd_diff_fft_db", "method_delta_db")))
            (folder / "post.log").write_text(f"vdd_diff_fft_db = {values['vdd_diff_fft_db']:.6g}\n"
                                             f"method_delta_db = {values['method_delta_db']:.6g}\n")
    return root


def psrr_figures(order):
    def figures(corner, sample):
        shift = sample if order > 0 else 31 - sample
        return {figure: 60.0 + shift for figure, _, _ in psrr_by_corner.FIGURES}
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_psrr_worst_is_least_rejection_and_greatest_difference(order, tmp_path):
    text = psrr_by_corner.table(psrr_by_corner.read(psrr_folders(tmp_path, psrr_figures(order))))
    least, greatest = (1, 30) if order > 0 else (30, 1)
    assert f"| VDDA to differential, .ac (dB) | 61.0 (#{least}) |" in text
    assert f"| difference of the two methods (dB) | 90 (#{greatest}) |" in text


def test_psrr_sample_without_a_figure_fails(tmp_path):
    root = psrr_folders(tmp_path, psrr_figures(1))
    log = root / "ss_sample_4" / "run.log"
    log.write_text(log.read_text().replace("vss_cm_db", "other"))
    with pytest.raises(ValueError, match="prints no vss_cm_db"):
        psrr_by_corner.read(root)


def test_psrr_garbled_value_and_missing_log_fail(tmp_path):
    root = psrr_folders(tmp_path, psrr_figures(1))
    (root / "tt_sample_2" / "post.log").write_text("method_delta_db = about\n")
    with pytest.raises(ValueError, match="unparsed value 'about'"):
        psrr_by_corner.read(root)
    (root / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(ValueError, match="post.log is missing"):
        psrr_by_corner.read(root)


def test_psrr_corner_short_of_samples_fails(tmp_path):
    root = psrr_folders(tmp_path, psrr_figures(1))
    __import__("shutil").rmtree(root / "ff_hot_sample_30")
    with pytest.raises(ValueError, match="ff_hot has 29 samples"):
        psrr_by_corner.read(root)


# COMMON-MODE TAIL

def cm_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},mV,extracted\n"
                                                             for row, where, value in rows))
    return path


@pytest.mark.parametrize("values", [[3.0, 15.01, 14.99, -0.0], [14.99, -0.0, 3.0, 15.01]])
def test_cm_tail_counts_just_past_the_limit_and_finds_the_worst(values):
    found = cm_tail.summary(values)
    assert (found["worst"], found["over"]) == (15.01, 1)
    assert found["worst_sample"] == values.index(15.01) + 1
    assert found["rms"] == pytest.approx((sum(value * value for value in values) / 4) ** 0.5)


def test_cm_tail_reads_one_row_by_sample(tmp_path):
    path = cm_values(tmp_path / "values.csv", [("cm_error", "ss sample 2", 4.0), ("total_current", "ss sample 1", 40),
                                              ("cm_error", "ss sample 1", 5.0)])
    assert cm_tail.read(path) == {"ss": [5.0, 4.0]}


@pytest.mark.parametrize("where, value", [("ss sample x", 4.0), ("ss sample 1", "nan"), ("ss sample 1", "")])
def test_cm_tail_garbled_line_fails(tmp_path, where, value):
    path = cm_values(tmp_path / "values.csv", [("cm_error", where, value)])
    with pytest.raises(ValueError, match="cannot read"):
        cm_tail.read(path)


def test_cm_tail_missing_file_and_no_samples_fail(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        cm_tail.read(tmp_path / "none.csv")
    with pytest.raises(ValueError, match="no samples"):
        cm_tail.summary([])


# PSRR FLOOR

FLOOR = "psrr ss_cold: diff_gain_db=-0.02, vdd_diff_db=235.71, vdd_diff_fft_db=210.06, method_delta_db=25.654\n"


def test_floor_line_gives_its_figures():
    found = psrr_floor.parse("noise\n" + FLOOR + "Not a sign-off.", "ss_cold")
    assert (found["vdd_diff_fft_db"], found["method_delta_db"]) == (210.06, 25.654)


@pytest.mark.parametrize("text, error", [
    (FLOOR, "no nominal psrr line at tt"),
    (FLOOR.replace("210.06", "high"), "unparsed figure"),
    (FLOOR.replace(", method_delta_db=25.654", ""), "no method_delta_db"),
])
def test_floor_line_missing_or_garbled_fails(text, error):
    corner = "tt" if "tt" in error else "ss_cold"
    with pytest.raises(ValueError, match=error):
        psrr_floor.parse(text, corner)


# studies/rc_worst.py: the least of each figure per corner over the run logs of one bench

def rc_logs(tmp_path, gains):
    for corner in rc_worst.CORNERS:
        for sample, gain in enumerate(gains, 1):
            folder = tmp_path / f"{corner}_sample_{sample}"
            folder.mkdir()
            (folder / "run.log").write_text(f"dc_gain_db = {gain}\nugf_mhz = 15\npm_deg = 70\n")
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_rc_worst_is_the_least(order, tmp_path):
    values = rc_worst.worst(rc_logs(tmp_path, [50.0 + sample for sample in range(30)][::order]))
    assert min(values["dc_gain_db"]["ss"]) == 50.0


def test_rc_worst_fails_on_a_missing_figure(tmp_path):
    folder = rc_logs(tmp_path, [50.0] * 30)
    (folder / "tt_sample_3" / "run.log").write_text("dc_gain_db = 50\nugf_mhz = 15\n")
    with pytest.raises(SystemExit, match="prints no pm_deg"):
        rc_worst.worst(folder)


def test_rc_worst_fails_short_of_samples(tmp_path):
    with pytest.raises(SystemExit, match="29 samples"):
        rc_worst.worst(rc_logs(tmp_path, [50.0] * 29))


# studies/aggressor_corners.py: the worst differential disturbance per corner, with the largest bounce and common mode

def aggressor_logs(tmp_path, disturbances):
    for corner in aggressor_corners.CORNERS:
        for sample, disturbance in enumerate(disturbances, 1):
            folder = tmp_path / f"{corner}_sample_{sample}"
            folder.mkdir()
            (folder / "run.log").write_text(f"bounce_peak_mv = {1 + sample / 100}\ndiff_peak_mv = {disturbance}\n"
                                            f"cm_peak_mv = {0.05 - sample / 1000}\n")
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_aggressor_worst_is_the_greatest(order, tmp_path):
    disturbances = [1e-3 + 1e-5 * sample for sample in range(30)][::order]
    table = aggressor_corners.worst(aggressor_corners.read(aggressor_logs(tmp_path, disturbances)))
    assert table["ff_hot"]["diff_uv"] == pytest.approx(1.29)
    assert table["ff_hot"]["sample"] == (30 if order == 1 else 1)
    assert table["ff_hot"]["bounce_mv"] == pytest.approx(1.3)
    assert table["ff_hot"]["cm_uv"] == pytest.approx(49)


def test_aggressor_missing_figure_fails(tmp_path):
    folder = aggressor_logs(tmp_path, [1e-3] * 30)
    (folder / "ss_sample_4" / "run.log").write_text("bounce_peak_mv = 1\ndiff_peak_mv = 0.001\n")
    with pytest.raises(ValueError, match="prints no cm_peak_mv"):
        aggressor_corners.read(folder)


def test_aggressor_short_of_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="29 samples"):
        aggressor_corners.read(aggressor_logs(tmp_path, [1e-3] * 29))


# studies/aggressor_hand.py: the bounce times the rejection at its strongest harmonic

def aggressor_waves(strongest, rejection):
    """A bounce of 1 mV at one harmonic of 50 MHz and 0.2 mV at another, after a quiet start, and the
    differential output that a flat rejection makes of it."""
    time = np.arange(0, 0.16e-6, 50e-12)
    other = 3 if strongest != 3 else 5
    running = time > 20e-9
    bounce = running * (1e-3 * np.sin(2 * np.pi * strongest * 50e6 * time)
                        + 0.2e-3 * np.sin(2 * np.pi * other * 50e6 * time))
    tran = np.column_stack([time, 1.2 + bounce, 2e-3 + rejection * bounce])
    frequencies = 50e6 * np.arange(1, 61)
    ac = np.column_stack([frequencies, np.where(frequencies == strongest * 50e6, rejection, rejection / 10)])
    return tran, ac


@pytest.mark.parametrize("strongest", [2, 20])
def test_aggressor_hand_takes_the_strongest_harmonic(strongest):
    tran, ac = aggressor_waves(strongest, 1e-3)
    figures = aggressor_hand.analyse(tran, ac, rejection_1meg=1e-4)
    assert figures["harmonic_mhz"] == pytest.approx(50 * strongest)
    assert figures["rejection_db"] == pytest.approx(60)
    assert figures["diff_peak_uv"] == pytest.approx(figures["hand_uv"], rel=1e-3)
    assert figures["rejection_1meg_db"] == pytest.approx(80)


def test_aggressor_hand_rejects_a_rejection_file_off_the_harmonics():
    tran, ac = aggressor_waves(2, 1e-3)
    ac[:, 0] *= 1.5
    with pytest.raises(ValueError, match="where harmonic 2 should be"):
        aggressor_hand.analyse(tran, ac, rejection_1meg=1e-4)


def test_aggressor_hand_needs_the_quiet_start():
    tran, ac = aggressor_waves(2, 1e-3)
    with pytest.raises(ValueError, match="quiet interval"):
        aggressor_hand.analyse(tran[tran[:, 0] > 40e-9], ac, rejection_1meg=1e-4)


def test_aggressor_hand_patch_needs_its_supply_line():
    with pytest.raises(ValueError, match="one vsupply line"):
        aggressor_hand.patch("* deck\nvdd vdda 0 1.2\n.control\n.endc\n.end\n")


# studies/rc_every_row.py: every row on the samples that the C and RC runs share

def row_logs(spec, bench, folders_and_values, name="gain_db", log="run.log"):
    for folder, value in folders_and_values:
        path = spec / bench / folder
        path.mkdir(parents=True)
        (path / log).write_text(f"{name} = {value}\n")
    return spec


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("bound", ["min", "max"])
def test_rc_row_worst_both_orders(order, bound, tmp_path):
    values = [50.0 + sample for sample in range(5)][::order]
    spec = row_logs(tmp_path, "loop", [(f"tt_sample_{sample}", value) for sample, value in enumerate(values, 1)])
    row = {"name": "gain", "figure": "loop.gain_db", bound: 40, "samples": 30, "corners": ["tt"]}
    value, where = rc_every_row.worst(row, spec, ["tt"])
    assert value == (50.0 if bound == "min" else 54.0)
    assert where == f"tt_sample_{values.index(value) + 1}"


def test_rc_row_reads_conditions_and_post_logs(tmp_path):
    folders = [(f"ss_ramp_{ramp}_sample_{sample}", sample + (10 if ramp == "10u" else 0))
               for ramp in ("100n", "10u") for sample in range(1, 6)]
    spec = row_logs(tmp_path, "startup", folders, name="settle_us", log="post.log")
    row = {"name": "time", "figure": "startup.settle_us", "max": 20, "samples": 30, "at": {"ramp": ["100n", "10u"]}}
    assert rc_every_row.worst(row, spec, ["ss"]) == (15.0, "ss_ramp_10u_sample_5")


def test_rc_row_sigma_of_the_shared_samples(tmp_path):
    spec = row_logs(tmp_path, "offset", [(f"tt_sample_{sample}", value) for sample, value in enumerate([1, 2, 3, 4, 5], 1)])
    row = {"name": "sigma", "figure": "offset.gain_db", "max": 2, "samples": 30, "statistic": "sigma"}
    value, where = rc_every_row.worst(row, spec, ["tt"])
    assert value == pytest.approx(1.5811, rel=1e-4)
    assert where == "tt, sigma of 5"


def test_rc_row_missing_sample_or_figure_fails(tmp_path):
    spec = row_logs(tmp_path, "loop", [(f"tt_sample_{sample}", 50) for sample in range(1, 5)])
    row = {"name": "gain", "figure": "loop.gain_db", "min": 40, "samples": 30}
    with pytest.raises(ValueError, match="tt_sample_5 prints no gain_db"):
        rc_every_row.worst(row, spec, ["tt"])
    (spec / "loop" / "tt_sample_5").mkdir()
    (spec / "loop" / "tt_sample_5" / "run.log").write_text("gain_db = garbled\n")
    with pytest.raises(ValueError):
        rc_every_row.worst(row, spec, ["tt"])


# studies/margin_gap.py: each sizing row's margin from the gap between the nominal schematic and the worst extracted sample

NOMINAL_LOG = """diff_loop tt: dc_gain_db=61.6, ugf_mhz=17.6, pm_deg=78.3
diff_loop ss: dc_gain_db=56.8, ugf_mhz=14.7, pm_deg=78.7
cmfb_loop tt: dc_gain_db=88.9, ugf_mhz=3.3, pm_deg=86.9
cmfb_loop ss: dc_gain_db=77.0, ugf_mhz=2.4, pm_deg=89.8
op tt: total_ua=38.7, cm_error_mv=0.03
op ss: total_ua=37.6, cm_error_mv=0.14
row dc_gain, met: 56.8 dB (at least 40) at ss
"""


def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,layout\n"
                                                                  for row, where, value in rows))
    return path


@pytest.mark.parametrize("sense, order, expected", [("min", 1, 50.0), ("min", -1, 50.0), ("max", 1, 52.0),
                                                      ("max", -1, 52.0)])
def test_margin_gap_worst_sample_both_orders(tmp_path, sense, order, expected):
    rows = [("gain", f"tt sample {n}", value) for n, value in enumerate([50.0, 51.0, 52.0][::order], 1)]
    value, where = margin_gap.worst_sample(values_csv(tmp_path, rows), "gain", sense)
    assert value == expected


def test_margin_gap_reads_only_the_sizing_corners():
    found = margin_gap.nominal(NOMINAL_LOG, ["ss"])
    assert found["diff_loop.ugf_mhz", "ss"] == 14.7
    assert ("diff_loop.ugf_mhz", "tt") not in found


def test_margin_gap_hand_point(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text('corners = ["tt", "ss"]\n')
    csv_path = values_csv(tmp_path, [("dc_gain", "ss sample 1", 56.0), ("unity_gain_frequency", "ss sample 2", 13.0),
                                     ("phase_margin", "tt sample 3", 70.0), ("cmfb_phase_margin", "ss sample 4", 60.0),
                                     ("total_current", "tt sample 5", 40.7)])
    table = {entry["row"]: entry for entry in margin_gap.gaps(NOMINAL_LOG, csv_path, spec)}
    # gain: 56.8 nominal at ss less 56.0 extracted, 1.2 x 0.8 over the project bar 46, which is 6 over 40
    assert table["dc_gain"]["margin"] == pytest.approx(6 + 1.2 * 0.8)
    # current: 40.7 extracted over 38.7 nominal, 1.2 x 2 under the project bar 54, which is 6 under 60
    assert table["total_current"]["gap"] == pytest.approx(2.0)
    assert table["total_current"]["margin"] == pytest.approx(6 + 1.2 * 2.0)
    # phase margin has no project row: 78.3 at tt less 70
    assert table["phase_margin"]["margin"] == pytest.approx(1.2 * 8.3)


def test_margin_gap_missing_row_or_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no values of row gain"):
        margin_gap.worst_sample(values_csv(tmp_path, [("other", "tt sample 1", 1.0)]), "gain", "min")
    spec = tmp_path / "spec.toml"
    spec.write_text('corners = ["tt", "ff"]\n')
    with pytest.raises(ValueError, match="lacks diff_loop.dc_gain_db"):
        margin_gap.gaps(NOMINAL_LOG, values_csv(tmp_path, [("dc_gain", "tt sample 1", 50.0)]), spec)


def test_rc_row_bench_absent_from_the_rc_run_is_printed_as_not_run(tmp_path):
    c_spec = row_logs(tmp_path / "c", "loop", [(f"tt_sample_{sample}", 50) for sample in range(1, 6)])
    (tmp_path / "rc").mkdir()
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[bench]]\nname = "loop"\n\n'
                      '[[spec]]\nname = "gain"\nfigure = "loop.gain_db"\nmin = 40\nsamples = 30\n')
    (name, limit, c_value, c_where, rc_value, rc_where), = rc_every_row.compare(config, c_spec, tmp_path / "rc")
    assert (c_value, rc_value, rc_where) == (50.0, None, "loop not run with RC")


# studies/rc_wires.py: the RC netlist with the wire resistors of chosen nets shorted

RC_NETLIST = """.subckt gmc_cell VDDA VSSA X
Rw0 VDDA VDDA__label1xn0 12.5
Rw1 VSSA__label2xn0 VSSA__label2xn1 3.25
Rw2 x__n1 x__n2 40
Rw3 x.t1 x 2
C0 x VSSA 1f
.ends
"""


@pytest.mark.parametrize("group, shorted_names", [(("VDDA",), ["Rw0"]), (("VSSA",), ["Rw1"]),
                                                  (None, ["Rw2", "Rw3"]), ((), [])])
def test_rc_wires_shorts_only_the_chosen_nets(group, shorted_names):
    text, count = rc_wires.shorted(RC_NETLIST, group)
    values = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("Rw")}
    assert count == len(shorted_names)
    assert sorted(name for name, value in values.items() if float(value) == rc_wires.SHORT_OHM) == shorted_names
    assert "C0 x VSSA 1f" in text


def test_rc_wires_refuses_a_resistor_across_two_nets():
    with pytest.raises(ValueError, match="joins two nets"):
        rc_wires.shorted("Rw9 VDDA__a VSSA__b 5\n", ("VDDA",))


def test_rc_row_with_only_nominal_rc_runs_is_not_run_and_a_partial_one_fails(tmp_path):
    c_spec = row_logs(tmp_path / "c", "loop", [(f"tt_sample_{sample}", 50) for sample in range(1, 6)])
    rc_spec = row_logs(tmp_path / "rc", "loop", [("tt", 49)])
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[bench]]\nname = "loop"\n\n'
                      '[[spec]]\nname = "gain"\nfigure = "loop.gain_db"\nmin = 40\nsamples = 30\n')
    (*_, rc_value, rc_where), = rc_every_row.compare(config, c_spec, rc_spec)
    assert (rc_value, rc_where) == (None, "loop not run with RC")
    row_logs(rc_spec, "loop", [("tt_sample_1", 49)])
    with pytest.raises(ValueError, match="tt_sample_2 prints no gain_db"):
        rc_every_row.compare(config, c_spec, rc_spec)


# CM SETTLING

ATTEMPT = Path(__file__).parent.parent / "studies/search_attempts/pymoo_seed11/trials.csv"


def test_settling_takes_the_seed_and_the_trials_on_target():
    found = cm_settling.on_target(ATTEMPT)
    assert 0 in found and 160 in found and found[160][2] == "on target"
    assert len(found) == 76  # 75 on target and the seed, which is off target in this attempt
    assert found[160][1] == pytest.approx(87.0876)


@pytest.mark.parametrize("edit", ["missing", "column", "value", "no_seed"])
def test_settling_trials_missing_or_garbled_fail(edit, tmp_path):
    lines = ATTEMPT.read_text().splitlines()
    path = tmp_path / "trials.csv"
    if edit == "column":
        lines[0] = lines[0].replace("worst_cmfb_pm_deg", "cmfb_pm")
    elif edit == "value":
        index = next(k for k, line in enumerate(lines) if line.startswith("160,"))
        lines[index] = lines[index].replace(",0.964151,", ",low,")
    elif edit == "no_seed":
        lines = [line for line in lines if not line.startswith("0,")]
    if edit != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cm_settling.StudyError):
        cm_settling.on_target(path)


@pytest.mark.parametrize("sigma", [-1.5e6, 1.5e6])
def test_settling_fit_finds_a_damped_or_growing_sine(sigma):
    times = np.arange(0, 4e-6, 5e-9)
    values = 0.5 + 1e-5 * np.exp(sigma * times) * np.cos(2 * np.pi * 10.9e6 * times + 0.3)
    frequency, found, _, residual = cm_settling.fit_mode(times, values, 0.5e-6, 3.5e-6)
    assert frequency == pytest.approx(10.9e6, rel=1e-3)
    assert found == pytest.approx(sigma, rel=1e-2)
    assert residual < 1e-3


@pytest.mark.parametrize("values, start", [(np.full(800, 0.5), 0.5e-6), (None, 3.9e-6)], ids=["flat", "short"])
def test_settling_fit_refuses_a_flat_or_short_record(values, start):
    times = np.arange(0, 4e-6, 5e-9)
    values = np.sin(2 * np.pi * 1e7 * times) if values is None else values
    with pytest.raises(cm_settling.StudyError):
        cm_settling.fit_mode(times, values, start, 4e-6)


# studies/bench_floors.py: the cut benches against their decks before the cut

@pytest.mark.parametrize("bench", bench_floors.BENCHES)
def test_every_variant_rewrites_the_committed_deck(bench):
    text = bench_floors.body(bench)
    assert not any(line.startswith(".include") and "libs.ref" in line for line in text.splitlines())
    assert not text.rstrip().lower().endswith(".end")
    for rewrites in bench_floors.BENCHES[bench]["variants"].values():
        bench_floors.rewritten(text, rewrites)


def test_rewrite_that_stands_elsewhere_fails():
    with pytest.raises(ValueError, match="2 times"):
        bench_floors.rewritten("tran 1n 1u\ntran 1n 1u\n", [("tran 1n 1u", "tran 1n 2u", 1)])


def test_deck_keeps_the_run_models_and_parameters():
    run = "* run at tt\n.include models.spice\n.option seed=3\n.include cells.spice\nold body\n.control\nop\n.endc\n.param vdd=1.2\n.end\n"
    text = bench_floors.deck(run, "new body\n.control\ntran 1n 1u\n.endc\n")
    assert text.startswith("* run at tt\n.include models.spice\n.option seed=3\n.include cells.spice\nnew body\n")
    assert "old body" not in text and "rusage all\n.endc" in text
    assert text.endswith(".endc\n.param vdd=1.2\n.end\n")


def test_deck_without_cells_fails():
    with pytest.raises(ValueError, match="cells.spice"):
        bench_floors.deck("* run\n.control\n.endc\n.end\n", "body\n.control\n.endc\n")


# studies/ci_time.py: ngspice seconds per bench from the wrapper's files, or from the files' times

def timed_run(folder, cpu=None, times=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("x = 1\n")
    if cpu is not None:
        (folder / ci_time.CPU_FILE).write_text(cpu)
    if times is not None:
        os.utime(folder / "run.sp", (times[0], times[0]))
        os.utime(folder / "run.log", (times[1], times[1]))
    return folder


def test_cpu_is_user_and_system_of_every_line(tmp_path):
    folder = timed_run(tmp_path / "a", cpu="1.5 0.25 9\n0.5 0 1\n")
    assert ci_time.cpu_seconds(folder) == (pytest.approx(2.25), "cpu")


def test_without_the_wrapper_the_run_counts_from_deck_to_log(tmp_path):
    folder = timed_run(tmp_path / "a", times=(1000.0, 1003.5))
    assert ci_time.cpu_seconds(folder) == (pytest.approx(3.5), "elapsed")


@pytest.mark.parametrize("text", ["", "1.0 2.0\n", "1.0 0.1 x 4\n"])
def test_garbled_cpu_file_fails(text, tmp_path):
    folder = timed_run(tmp_path / "a", cpu=text)
    with pytest.raises(ValueError):
        ci_time.cpu_seconds(folder)


def test_bench_totals(tmp_path):
    timed_run(tmp_path / "psrr" / "tt_sample_1", cpu="2 0 2\n")
    timed_run(tmp_path / "psrr" / "tt_sample_2", cpu="3 1 4\n")
    timed_run(tmp_path / "op" / "tt", cpu="0.5 0 1\n")
    table = ci_time.benches(tmp_path)
    assert table["psrr"]["runs"] == 2 and table["psrr"]["total"] == pytest.approx(6)
    assert table["psrr"]["largest"] == pytest.approx(4) and table["op"]["measured"] == "cpu"


# studies/cmfb_mend.py: the CMFB cascodes and sinks found by their nodes, and their headroom

MEND_RENDERED = """xna xd bnc na VSSA nfet_01v8_lvt w=1.55 l=1.13
xnb x bnc nb VSSA nfet_01v8_lvt w=1.55 l=1.13
xsa_1 na xd VSSA VSSA nfet_01v8_lvt w=2 l=10
xsb_1 nb xd VSSA VSSA nfet_01v8_lvt w=2 l=10
xcca VOUTP nb cap_mim_m3_1 w=13 l=13
"""
MEND_EXTRACTED = """X6 VSSA xd na VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.58 w=2 l=10
X27 na bnc xd VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.4495 w=1.55 l=1.13
X10 VOUTP nb sky130_fd_pr__cap_mim_m3_1 l=13 w=13
X35 VSSA xd nb VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.58 w=2 l=10
X81 nb bnc x VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.4495 w=1.55 l=1.13
"""


def test_mend_finds_devices_either_way_round():
    assert cmfb_mend.find_devices(MEND_RENDERED) == {
        "na": ("xna", "nfet_01v8_lvt"), "nb": ("xnb", "nfet_01v8_lvt"),
        "sa": ("xsa_1", "nfet_01v8_lvt"), "sb": ("xsb_1", "nfet_01v8_lvt")}
    assert cmfb_mend.find_devices(MEND_EXTRACTED) == {
        "na": ("x27", "nfet_01v8_lvt"), "nb": ("x81", "nfet_01v8_lvt"),
        "sa": ("x6", "nfet_01v8_lvt"), "sb": ("x35", "nfet_01v8_lvt")}


def test_mend_netlist_without_a_cascode_fails():
    text = MEND_EXTRACTED.replace("X81 nb bnc x", "X81 nb bnc xd")
    with pytest.raises(ValueError, match="no device for nb"):
        cmfb_mend.find_devices(text)


def mend_figures(na_vds):
    figures = {}
    for role in cmfb_mend.ROLES:
        figures.update({f"{role}_vds": 0.3, f"{role}_vdsat": 0.12, f"{role}_id": 1e-6})
    figures["na_vds"] = na_vds
    return figures


@pytest.mark.parametrize("na_vds, short", [(0.2201, []), (0.2199, ["na"]), (-0.2201, []), (-0.2199, ["na"])])
def test_mend_headroom_just_either_side_of_the_limit(na_vds, short):
    found = cmfb_mend.headrooms(mend_figures(na_vds))
    assert found["na"][2] == pytest.approx(abs(na_vds) - 0.12)
    assert cmfb_mend.short_of(found) == short


def test_mend_headroom_missing_or_garbled_fails():
    figures = mend_figures(0.25)
    del figures["sb_vdsat"]
    with pytest.raises(ValueError, match="no Vds or Vdsat for sb"):
        cmfb_mend.headrooms(figures)
    with pytest.raises(ValueError, match="no saturation voltage"):
        cmfb_mend.headrooms({**mend_figures(0.25), "nb_vdsat": 0.0})


def test_mend_design_of_an_unknown_device_fails():
    with pytest.raises(ValueError, match="no device sz"):
        cmfb_mend.design({"device": {"sa": {"w": 1.0}}}, {"sz": {"w": 2.0}})
    assert cmfb_mend.design({"device": {"sa": {"w": 1.0, "l": 6.0}}}, {"sa": {"w": 2.0}}) == {
        "device": {"sa": {"w": 2.0, "l": 6.0}}}


def test_mend_steps_run_from_before_to_after_one_pair_at_a_time():
    designs = list(cmfb_mend.steps().items())
    assert designs[0] == ("before", cmfb_mend.BEFORE)
    assert designs[-1] == ("after", cmfb_mend.AFTER)
    for (_, earlier), (_, later) in zip(designs, designs[1:]):
        assert len([key for key in later if later[key] != earlier[key]]) == 2

# studies/swing_attempts.py: sizes and bench variants, the hand output window, the row verdicts

SIZES_TEXT = "cell = \"gmc_cell\"\n[device]\nm9 = { w = 4.74, l = 3.66, nf = 3 }\nmnc = { w = 0.56, l = 16.0, nf = 1 }\n"


def test_sizes_variant_changes_only_the_named_keys():
    text = swing_attempts.sizes_variant(SIZES_TEXT, {"mnc": {"w": 0.7}})
    assert "mnc = { w = 0.7, l = 16.0, nf = 1 }" in text
    assert "m9 = { w = 4.74, l = 3.66, nf = 3 }" in text


@pytest.mark.parametrize("changes", [{"m99": {"w": 1.0}}, {"m9": {"x": 1.0}}])
def test_sizes_variant_with_an_unknown_device_or_key_fails(changes):
    with pytest.raises(swing_attempts.StudyError):
        swing_attempts.sizes_variant(SIZES_TEXT, changes)


DECK = "vcm vcm 0 0.5\n.nodeset v(outp)=0.5 v(outn)=0.5 v(xdut.ca)=0.8\n"


def test_bench_variant_moves_source_and_nodesets():
    text = swing_attempts.bench_variant(DECK, 0.45)
    assert "vcm vcm 0 0.45\n" in text
    assert ".nodeset v(outp)=0.45 v(outn)=0.45 v(xdut.ca)=0.8" in text


@pytest.mark.parametrize("deck", [DECK.replace("0 0.5", "0 {vcm}"), DECK.replace("v(outn)=0.5 ", ""), DECK + DECK])
def test_bench_variant_without_exactly_its_lines_fails(deck):
    with pytest.raises(swing_attempts.StudyError):
        swing_attempts.bench_variant(deck, 0.45)


def test_vcm_config_runs_every_bench_at_the_new_vcm(tmp_path):
    path = swing_attempts.write_config("trial", vcm=0.45, cell="build/other/gmc_cell", out=tmp_path)
    config = tomllib.loads(path.read_text())
    decks = [Path(bench["deck"]) for bench in config["bench"]]
    assert decks and all(deck.parent == tmp_path / "benches_trial" for deck in decks)
    assert all("vcm vcm 0 0.45\n" in deck.read_text() for deck in decks)
    assert config["cell"][0]["schematic"] == "build/other/gmc_cell/gmc_cell.spice"
    assert config["include"] == "signoff/gmc_cell.limits.toml"


OP = {"sn": 0.243, "fp": 0.757, "vdsat_m7": 0.151, "vdsat_m5": 0.091, "vdsat_m9": 0.156}


@pytest.mark.parametrize("vcm, binding", [(0.5, 0.106), (0.6, 0.066)])
def test_window_takes_the_nearer_edge(vcm, binding):
    figures = swing_attempts.window(OP, vcm)
    assert figures["low_v"] == pytest.approx(0.394)
    assert figures["high_v"] == pytest.approx(0.666)
    assert figures["hand_vppd"] == pytest.approx(4 * binding)


def test_window_without_room_fails():
    with pytest.raises(swing_attempts.StudyError):
        swing_attempts.window({**OP, "fp": 0.48}, 0.5)


def test_operating_point_printout_missing_a_device_fails():
    out = "v(xdut.sn) = 2.4e-01\nv(xdut.fp) = 7.5e-01\nv(xdut.bnc) = 8.8e-01\nv(xdut.x) = 5.7e-01\n"
    out += "".join(f"@m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[{q}] = {v}\n"
                   for q, v in (("vds", 0.25), ("vdsat", 0.15), ("gm", 3.6e-5), ("gds", 9e-7)))
    assert swing_attempts.parse_op(out, [("xm7", "xm7")])["vdsat_m7"] == pytest.approx(0.15)
    with pytest.raises(swing_attempts.StudyError, match="vds_m9"):
        swing_attempts.parse_op(out, [("xm7", "xm7"), ("xm9", "xm9_1")])
    with pytest.raises(swing_attempts.StudyError, match="v\\(sn\\)|sn"):
        swing_attempts.parse_op(out.replace("v(xdut.sn)", "v(xdut.sm)"), [("xm7", "xm7")])


def test_stacks_count_every_finger():
    op = {"gm_m7": 4e-5, "gds_m7": 1e-6, "gds_m9": 2e-7, "nf_m9": 3,
          "gm_m5": 1e-5, "gds_m5": 2e-7, "nf_m5": 5, "gds_m3": 6e-7, "nf_m3": 3, "gds_m1": 3e-6, "nf_m1": 4}
    figures = swing_attempts.stacks(op)
    assert figures["r_nmos_mohm"] == pytest.approx(4e-5 / (1e-6 * 6e-7) / 1e6)
    assert figures["r_pmos_mohm"] == pytest.approx(5e-5 / (1e-6 * (1.8e-6 + 1.2e-5)) / 1e6)


PRINTOUT = """swing ss: peak_gain_db=56.828, swing_vppd=0.69145
row dc_gain, met on the schematic: 56.11331 dB (at least 40) at ss sample 10009; 210 values from 56.113 to 63.909
row startup_settled, met on the schematic: 1 (at least 1) at tt ramp=100n sample 10001; 420 values from 1 to 1
row swing, missed: 0.691429 V (at least 0.8) at ss
"""


def test_rows_read_verdicts_with_and_without_units():
    found = swing_attempts.rows(PRINTOUT)
    assert found["dc_gain"] == (True, 56.11331, "ss sample 10009")
    assert found["startup_settled"] == (True, 1.0, "tt ramp=100n sample 10001")
    assert found["swing"] == (False, 0.691429, "ss")


def test_rows_table_marks_misses_and_fails_on_a_missing_or_empty_printout(tmp_path):
    (tmp_path / "a.log").write_text(PRINTOUT)
    table = swing_attempts.table([tmp_path / "a.log"])
    assert "| swing | 0.6914 (missed) at ss |" in table
    with pytest.raises(swing_attempts.StudyError, match="missing"):
        swing_attempts.table([tmp_path / "b.log"])
    (tmp_path / "c.log").write_text("swing ss: swing_vppd=0.69\n")
    with pytest.raises(swing_attempts.StudyError, match="no row verdict"):
        swing_attempts.table([tmp_path / "c.log"])


def test_swing_table_takes_the_nominal_lines_only(tmp_path):
    (tmp_path / "a.log").write_text(PRINTOUT + "swing ss mismatch: peak_gain_db=56.1..57.3(sigma 0.28), "
                                               "swing_vppd=0.64..0.737(sigma 0.024)\n")
    (tmp_path / "b.log").write_text("swing tt: swing_vppd=1.19\nswing ss: swing_vppd=0.85\n")
    table = swing_attempts.swing_table([tmp_path / "a.log", tmp_path / "b.log"])
    assert "| ss | 0.691 | 0.850 |" in table
    assert "| tt |  | 1.190 |" in table
    (tmp_path / "c.log").write_text("row swing, missed: 0.69 V (at least 0.8) at ss\n")
    with pytest.raises(swing_attempts.StudyError, match="no nominal swing"):
        swing_attempts.swing_table([tmp_path / "c.log"])


# studies/offset_attempts.py: the budget's split and the hand model's printout

class Term:
    def __init__(self, instance, sigma, slope):
        self.instance, self.sigma_vth_mv, self.slopes = instance, sigma, {"offset_mv": slope}


def test_offset_split_sums_fingers_into_groups():
    terms = [Term("xm1_1", 1.0, 1.0), Term("xm1_2", 1.0, 1.0), Term("xm2_1", 1.0, -1.0), Term("xm2_2", 1.0, -1.0),
             Term("xm9_1", 1.0, 0.5), Term("xm3_1", 1.0, 0.5), Term("xca1_1", 1.0, 0.5)]
    sigma, shares = offset_attempts.split(terms)
    assert sigma == pytest.approx(4.75 ** 0.5)
    assert shares["pair"] == pytest.approx(4 / 4.75)
    assert shares["sinks"] == shares["sources"] == shares["rest"] == pytest.approx(0.25 / 4.75)


HAND_TEXT = "hand model of gmc_cell at tt (1.2 V, 27 C)\n" + "\n".join(
    f"{name} = {k + 1}.5" for k, name in enumerate(offset_attempts.HAND)) + "\nheadroom (Vds - Vdsat):\n  m1  0.4 V\n"


def test_hand_figures_by_corner():
    figures = offset_attempts.hand_figures(HAND_TEXT + HAND_TEXT.replace(" at tt ", " at ff_hot "))
    assert list(figures) == ["tt", "ff_hot"]
    assert figures["ff_hot"]["total_ua"] == 1.5 and figures["tt"]["cmfb_gm_db"] == len(offset_attempts.HAND) + 0.5


@pytest.mark.parametrize("text", ["", HAND_TEXT.replace("pm_deg = ", "pm = ")])
def test_hand_figures_missing_fail(text):
    with pytest.raises(offset_attempts.StudyError):
        offset_attempts.hand_figures(text)


def test_offset_variant_changes_only_the_pair(tmp_path):
    base = tmp_path / "sizes.toml"
    base.write_text(SIZES_TEXT.replace("[device]\n", "[device]\nm1 = { w = 41.12, l = 0.89, nf = 4 }\n"
                                       "m2 = { w = 41.12, l = 0.89, nf = 4 }\n"))
    sizes, config = offset_attempts.write_variant("pair_2x_long", base, tmp_path)
    devices = tomllib.loads(sizes.read_text())["device"]
    assert devices["m1"] == devices["m2"] == {"w": 82.24, "l": 0.905, "nf": 8}
    assert devices["m9"] == {"w": 4.74, "l": 3.66, "nf": 3}
    assert tomllib.loads(config.read_text())["cell"][0]["schematic"] == "build/offset/pair_2x_long/gmc_cell/gmc_cell.spice"
