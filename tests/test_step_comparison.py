import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import step_comparison  # noqa: E402

CODES = [[2, 26], [2, 27], [2, 28], [2, 27]]
ERRORS = [-30.0, -20.0, -2.5, -2.8]


def test_agreement_of_equal_runs():
    assert step_comparison.agreement(CODES, CODES, ERRORS, ERRORS) == (True, 0.0)


def test_agreement_largest_difference_in_both_orders():
    shifted = [-30.2, -21.5, -2.5, -2.8]
    assert step_comparison.agreement(CODES, CODES, ERRORS, shifted)[1] == pytest.approx(1.5)
    assert step_comparison.agreement(CODES, CODES, shifted, ERRORS)[1] == pytest.approx(1.5)


def test_agreement_sees_one_other_code_and_a_short_run():
    other = [row[:] for row in CODES]
    other[2][1] = 27
    assert step_comparison.agreement(CODES, other, ERRORS, ERRORS)[0] is False
    assert step_comparison.agreement(CODES, CODES[:3], ERRORS, ERRORS[:3])[0] is False


def test_agreement_refuses_missing_errors():
    with pytest.raises(ValueError):
        step_comparison.agreement(CODES, CODES, ERRORS[:3], ERRORS)
    with pytest.raises(ValueError):
        step_comparison.agreement([], [], [], [])
