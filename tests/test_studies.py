import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))
import cm_tail  # noqa: E402
import crossings  # noqa: E402
import psrr_by_corner  # noqa: E402
import psrr_floor  # noqa: E402
import rc_worst  # noqa: E402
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
