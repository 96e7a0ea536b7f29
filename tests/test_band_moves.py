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


# bands 0.9, 1.07, 1.24, 1.41 ns at code 0, each 0.252 ns long, so 1.25 ns lies in bands 1 and 2
LINE = table([0.90, 1.07, 1.24, 1.41])


def test_start_points_one_band_off_lock_on_either_side():
    points = band_moves.start_points(LINE)
    # band 3 starts 160 ps long and band 2 reaches 1.25 ns; band 0 ends 98 ps short and band 1 reaches it
    assert points == {"down": (3, 2), "up": (0, 61)}


def test_start_points_skip_a_band_that_still_reaches_the_lock():
    # band 2 starts at 1.27 ns, inside the margin, so the move down starts one band higher
    points = band_moves.start_points(table([0.90, 1.07, 1.27, 1.44, 1.61]))
    assert points["down"] == (3, 2)


def test_start_points_missing_when_no_band_is_long_enough():
    assert "down" not in band_moves.start_points(table([0.90, 1.07]))


def test_equal_delay_code_known_answer_and_out_of_band():
    # band 2 code 0 at 1.24 ns, 4 ps a code: band 1 code 63 (1.322 ns) matches code 20.5
    assert band_moves.equal_delay_code(LINE, 2, 1.07 + 0.004 * 63) == pytest.approx(20.5)
    assert band_moves.equal_delay_code(LINE, 2, 2.0) is None


def test_move_figures_refuse_a_run_folder_without_waveforms(tmp_path):
    result = {"folder": tmp_path, "release_after": 1e-9, "fine_from": 1e-9, "start": (3, 2), "vdd": 1.8,
              "period": 1.25e-9, "stop": 40e-9}
    with pytest.raises(ValueError):
        band_moves.move_figures(result, 1.25e-9, 1.8, LINE, "down")
