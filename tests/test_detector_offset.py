import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector_offset  # noqa: E402


def rows(skews, pattern):
    value = {"1": True, "0": False, "x": None}
    return [{"tap_skew_ps": skew, "det_skew_ps": skew, "early": value[mark]} for skew, mark in zip(skews, pattern)]


def test_flip_brackets_the_edge():
    last_early, first_late, unresolved = detector_offset._flip(rows([-2, -1, 0, 1, 2], "11000"), 1.0)
    assert (last_early, first_late, unresolved) == (-1, 0, 0)


def test_flip_moves_with_the_offset():
    # a flip 20 ps later must read 20 ps later, not at the ramp's middle
    assert detector_offset._flip(rows([18, 19, 20, 21, 22], "11100"), 1.0)[:2] == (20, 21)
    assert detector_offset._flip(rows([-22, -21, -20, -19, -18], "11100"), 1.0)[:2] == (-20, -19)


def test_flip_with_chatter_in_both_orders():
    assert detector_offset._flip(rows([-2, -1, 0, 1, 2], "10100"), 1.0)[:2] == (0, -1)
    assert detector_offset._flip(rows([-2, -1, 0, 1, 2], "11010"), 1.0)[:2] == (1, 0)


def test_flip_counts_unresolved_at_the_edge():
    assert detector_offset._flip(rows([-2, -1, 0, 1, 2], "11x00"), 1.0)[2] == 1


def test_flip_refuses_a_reversed_ramp():
    with pytest.raises(RuntimeError):
        detector_offset._flip(rows([-2, -1, 0, 1, 2], "00111"), 1.0)


def test_flip_refuses_unresolved_far_from_the_edge():
    with pytest.raises(RuntimeError):
        detector_offset._flip(rows([-4, -3, -2, -1, 0, 1, 2, 3], "1x110000"), 0.5)


def test_missing_measure_fails():
    with pytest.raises(RuntimeError):
        detector_offset._require({"tap0_0": 1e-9}, "tap360_0", "log")


# HISTORY CHECK
def point(skew, early, late):
    value = {"1": True, "0": False, "x": None}
    return skew, [value[mark] for mark in early], [value[mark] for mark in late]


def test_history_band_is_zero_without_memory():
    points = [point(-0.25, "1111", "1111"), point(0.0, "0000", "0000"), point(0.25, "0000", "0000")]
    assert detector_offset.history_band(points, 0.125) == 0.0


def test_history_band_spans_alternating_and_held_points():
    points = [point(-1.0, "1111", "1111"), point(-0.75, "0101", "1010"), point(-0.5, "0000", "1111"),
              point(-0.25, "0101", "0101"), point(0.0, "0000", "0000")]
    assert detector_offset.history_band(points, 0.25) == pytest.approx(0.75)
    assert detector_offset.history_band(points[::-1], 0.25) == pytest.approx(0.75)


def test_history_band_of_one_point_is_one_step():
    points = [point(-0.5, "1111", "1111"), point(-0.375, "0000", "1111"), point(-0.25, "0000", "0000")]
    assert detector_offset.history_band(points, 0.125) == pytest.approx(0.125)


def test_history_band_counts_unresolved_decisions():
    points = [point(-0.5, "1111", "1111"), point(-0.25, "11x1", "1111"), point(0.0, "0000", "0000")]
    assert detector_offset.history_band(points, 0.25) == pytest.approx(0.25)


def test_history_band_refuses_missing_decisions():
    with pytest.raises(RuntimeError):
        detector_offset.history_band([], 0.25)
    with pytest.raises(RuntimeError):
        detector_offset.history_band([point(0.0, "", "0000")], 0.25)
