import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_bench  # noqa: E402


def test_model_codes_cover_acquisition_and_step():
    low, high = loop_bench.model_codes(34)
    codes = low + high
    assert codes == sorted(codes) and len(set(codes)) == len(codes)
    assert {0, 63} <= set(codes)
    assert set(range(34 - 9, 34 + 17)) <= set(codes)
    assert abs(len(low) - len(high)) <= 1


def test_model_codes_stay_in_the_band():
    for lock in (5, 58):
        low, high = loop_bench.model_codes(lock)
        assert min(low) == 0 and max(high) == 63
        assert all(0 <= code <= 63 for code in low + high)
