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
