import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_bench  # noqa: E402


def test_model_codes_cover_acquisition_and_step():
    codes = loop_bench.model_codes(34)
    assert codes == sorted(codes) and len(set(codes)) == len(codes)
    assert {0, 63} <= set(codes)
    assert set(range(34 - 9, 34 + 17)) <= set(codes)
    assert len(codes) == 6 + 26


def test_model_codes_stay_in_the_band():
    for lock in (5, 58):
        codes = loop_bench.model_codes(lock)
        assert min(codes) == 0 and max(codes) == 63
        assert all(0 <= code <= 63 for code in codes)
