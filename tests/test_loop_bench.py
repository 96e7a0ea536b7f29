import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import line_sweep  # noqa: E402
import loop_bench  # noqa: E402

# a band whose coarse sweep rises 5 ps a code from 1.1 ns, so 1.25 ns sits at code 30
COARSE_CODES = [0, 16, 32, 48, 63]
COARSE_NS = [1.1 + 0.005 * code for code in COARSE_CODES]


def test_model_codes_cover_acquisition_and_step():
    codes, above = loop_bench.model_codes(COARSE_CODES, COARSE_NS, 30)
    # 12 below the estimate; the 775 MHz period is 40.3 ps longer, 9 codes of 5 ps, then 4 more
    assert codes == list(range(18, 30 + 9 + 4 + 1))
    assert above == []


def test_model_codes_follow_the_smallest_step():
    # a step of 2.5 ps between codes 16 and 32 doubles the slew
    delays = [1.1, 1.18, 1.22, 1.30, 1.375]
    assert max(loop_bench.model_codes(COARSE_CODES, delays, 30)[0]) == 30 + 17 + 4


def test_model_codes_stay_in_the_band():
    assert loop_bench.model_codes(COARSE_CODES, COARSE_NS, 5)[0][0] == 0
    assert loop_bench.model_codes(COARSE_CODES, COARSE_NS, 58)[0][-1] == 63


def test_model_codes_reach_the_band_above():
    # from code 54 the slew of 9 codes and 4 more end 4 past code 63, so the band above is swept from
    # 4 below its restart code 15 to 4 past it plus the overflow
    codes, above = loop_bench.model_codes(COARSE_CODES, COARSE_NS, 54)
    assert codes == list(range(42, 64))
    assert above == list(range(11, 15 + 4 + 4 + 1))


def test_model_codes_refuse_a_falling_sweep():
    with pytest.raises(ValueError):
        loop_bench.model_codes(COARSE_CODES, COARSE_NS[::-1], 30)
    with pytest.raises(ValueError):
        loop_bench.model_codes([0], [1.1], 30)


def sweep(codes, band=3, ps_per_code=5.0, at_zero_ns=1.1):
    return {"band": [band] * len(codes), "code": list(codes),
            "delay_ns": [at_zero_ns + ps_per_code * 1e-3 * code for code in codes]}


def test_model_lock_code_is_nearest_1_25_ns():
    assert loop_bench.model_lock_code(sweep(range(18, 44)), 3) == 30
    assert loop_bench.model_lock_code(sweep(range(18, 44), at_zero_ns=1.1026), 3) == 29


def test_model_lock_code_needs_the_acquisition_codes():
    # 1.25 ns at code 30 needs codes 21 to 32 in the sweep
    with pytest.raises(ValueError, match="does not hold"):
        loop_bench.model_lock_code(sweep(range(22, 44)), 3)
    with pytest.raises(ValueError, match="does not hold"):
        loop_bench.model_lock_code(sweep(range(18, 32)), 3)
    with pytest.raises(ValueError, match="no code of the coarse band"):
        loop_bench.model_lock_code(sweep(range(18, 44)), 4)


def test_decks_start_where_asked():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": "1.8"}
    acquisition, step = loop_bench.decks(env, 3, 22, 31)
    assert (acquisition.band, acquisition.fine, acquisition.step_period) == (3, 22, 0.0)
    assert (step.band, step.fine, step.step_period) == (3, 31, loop_bench.STEP_PERIOD_S)
    assert not acquisition.bypass and not step.bypass
    with pytest.raises(ValueError):
        loop_bench.decks(env, 3, -1, 31)


# LOCK BANDS FROM THE COARSE SWEEP
TYPICAL = line_sweep.coarse_ends(line_sweep.read_table(ROOT / "tests" / "cases" / "coarse_table_tt.csv"))


def scaled(factor):
    return {band: (low * factor, high * factor) for band, (low, high) in TYPICAL.items()}


def test_lock_bands_hold_the_lock_delay_nearest_mid_range():
    assert loop_bench.lock_bands(TYPICAL) == [3, 4]
    # a drawn line 25% slower than the schematic: the name-scaled table at tt gave bands 3 and 2
    assert loop_bench.lock_bands(scaled(1.25)) == [1, 2]
    assert loop_bench.lock_bands(TYPICAL, lock_ns=2.5) == [7, 8]


def test_lock_bands_fail_where_no_band_reaches_the_lock():
    with pytest.raises(line_sweep.SweepError, match="1.25 ns"):
        loop_bench.lock_bands(scaled(1.6))
