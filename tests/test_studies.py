import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))
import crossings  # noqa: E402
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
            result[row, corner] = [50.0] * 30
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
