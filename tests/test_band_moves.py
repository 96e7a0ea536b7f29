import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import band_moves  # noqa: E402


def table(starts_ns, step_ns=0.004):
    """Codes 0 and 63 of bands whose code 0 sits at the given delays, rising step_ns a code."""
    out = {"band": [], "code": [], "delay_ns": []}
    for band, start in enumerate(starts_ns):
        for code in (0, 63):
            out["band"].append(band)
            out["code"].append(code)
            out["delay_ns"].append(start + step_ns * code)
    return out


# bands 0.9, 1.07, 1.24, 1.41 ns at code 0, each 0.252 ns long
LINE = table([0.90, 1.07, 1.24, 1.41])


def test_start_points_put_the_period_just_past_the_start_bands_end():
    points = band_moves.start_points(LINE)
    # band 3 code 0 is 1.41 ns, so the move down runs at 1.395 ns into band 2 (1.24 to 1.492 ns);
    # band 1 code 63 is 1.322 ns, so the move up runs at 1.337 ns into band 2
    assert points["down"][:2] == (3, 2) and points["down"][2] == pytest.approx(1.395)
    assert points["up"][:2] == (1, 61) and points["up"][2] == pytest.approx(1.337)


def test_start_points_skip_a_period_below_the_range():
    # band 0 ends at 1.152 ns, so its move up would run at 1.167 ns, faster than 800 MHz
    points = band_moves.start_points(table([0.90, 1.07, 1.24, 1.41]), margin_ns=0.015)
    assert points["up"][0] != 0


def test_start_points_need_a_band_that_reaches_the_period():
    # the bands do not overlap, so no move lands in a band that reaches its period
    assert band_moves.start_points(table([1.3, 1.7, 2.1], step_ns=0.003)) == {}


def test_equal_delay_code_known_answer_and_out_of_band():
    # band 2 code 0 at 1.24 ns, 4 ps a code: band 1 code 63 (1.322 ns) matches code 20.5
    assert band_moves.equal_delay_code(LINE, 2, 1.07 + 0.004 * 63) == pytest.approx(20.5)
    assert band_moves.equal_delay_code(LINE, 2, 2.0) is None


def test_move_figures_refuse_a_run_folder_without_waveforms(tmp_path):
    result = {"folder": tmp_path, "release_after": 1e-9, "fine_from": 1e-9, "start": (3, 2), "vdd": 1.8,
              "period": 1.395e-9, "stop": 40e-9}
    with pytest.raises(ValueError):
        band_moves.move_figures(result, 1.395e-9, 1.8, LINE, "down")
