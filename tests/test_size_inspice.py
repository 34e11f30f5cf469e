import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))
import size_inspice  # noqa: E402

TOLERANCE = size_inspice.TOLERANCE


def trials(*values):
    return [{"tt": {"op.total_ua": value, "diff_loop.ugf_mhz": 20.0}} for value in values]


def test_difference_just_past_tolerance_counts():
    count, largest = size_inspice.compare(trials(40.0), trials(40.0 * (1 + 1.01 * TOLERANCE)))
    assert count == 1
    assert largest[1:4] == (0, "tt", "op.total_ua")


def test_difference_just_under_tolerance_does_not_count():
    count, largest = size_inspice.compare(trials(40.0), trials(40.0 * (1 + 0.99 * TOLERANCE)))
    assert count == 0
    assert 0 < largest[0] < TOLERANCE


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_whichever_side_is_greater(order):
    reference, other = trials(40.0, 40.0, 40.0), trials(40.0, 40.001, 39.9)
    if order < 0:
        reference, other = other, reference
    count, largest = size_inspice.compare(reference, other)
    assert count == 2
    assert largest[1] == 2
    assert largest[0] == pytest.approx(0.1 / 40.0)


def test_missing_figure_fails():
    other = trials(40.0)
    del other[0]["tt"]["diff_loop.ugf_mhz"]
    with pytest.raises(size_inspice.StudyError, match="diff_loop.ugf_mhz"):
        size_inspice.compare(trials(40.0), other)


def test_missing_corner_or_trial_fails():
    with pytest.raises(size_inspice.StudyError, match="corners"):
        size_inspice.compare(trials(40.0), [{"ss": trials(40.0)[0]["tt"]}])
    with pytest.raises(size_inspice.StudyError, match="trials"):
        size_inspice.compare(trials(40.0, 41.0), trials(40.0))


def test_value_that_is_not_finite_counts():
    count, largest = size_inspice.compare(trials(40.0), trials(float("nan")))
    assert count == 1
    assert largest[0] == float("inf")

