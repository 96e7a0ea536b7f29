import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_deck  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["dfine_0", "dfine_1", "dfine_2"]


# VCD
def test_vcd_times_and_values():
    vcd = loop_deck.read_vcd(CASES / "codes_small.vcd", NAMES)
    times, values = vcd["dfine_1"]
    assert times.tolist() == pytest.approx([0.0, 10e-9])
    assert values.tolist() == [0.0, 1.0]


def test_vcd_unknown_reads_nan():
    times, values = loop_deck.read_vcd(CASES / "codes_small.vcd", NAMES)["dfine_2"]
    assert times[-1] == pytest.approx(40e-9) and np.isnan(values[-1])


def test_vcd_missing_file_and_wire():
    with pytest.raises(ValueError):
        loop_deck.read_vcd(CASES / "absent.vcd", NAMES)
    with pytest.raises(ValueError):
        loop_deck.read_vcd(CASES / "codes_small.vcd", NAMES + ["dfine_3"])


def test_vcd_without_timescale(tmp_path):
    text = (CASES / "codes_small.vcd").read_text().replace("$timescale 1 fs $end\n", "")
    (tmp_path / "bad.vcd").write_text(text)
    with pytest.raises(ValueError):
        loop_deck.read_vcd(tmp_path / "bad.vcd", NAMES)


# THERMOMETER CODES
def test_thermometer_counts_each_sample():
    vcd = loop_deck.read_vcd(CASES / "codes_small.vcd", NAMES)
    codes = loop_deck.thermometer(vcd, "fine", 3, np.array([5e-9, 15e-9, 25e-9, 35e-9]))
    assert codes.tolist() == [1, 2, 3, 2]


def test_thermometer_refuses_unknown_and_gaps():
    vcd = loop_deck.read_vcd(CASES / "codes_small.vcd", NAMES)
    with pytest.raises(ValueError):
        loop_deck.thermometer(vcd, "fine", 3, np.array([45e-9]))
    gap = {"dfine_0": (np.array([0.0]), np.array([0.0])), "dfine_1": (np.array([0.0]), np.array([1.0])),
           "dfine_2": (np.array([0.0]), np.array([0.0]))}
    with pytest.raises(ValueError):
        loop_deck.thermometer(gap, "fine", 3, np.array([1e-9]))


def test_thermometer_before_first_change():
    vcd = {"dfine_0": (np.array([5e-9]), np.array([1.0]))}
    with pytest.raises(ValueError):
        loop_deck.thermometer(vcd, "fine", 1, np.array([1e-9]))


# LOCK POINT
def table(first_band_delays, second_band_delays):
    bands, codes, delays = [], [], []
    for band, (low, high) in enumerate((first_band_delays, second_band_delays)):
        for code in (0, 21, 42, 63):
            bands.append(band)
            codes.append(code)
            delays.append(low + (high - low) * code / 63)
    return bands, codes, delays


def test_lock_point_interpolates_the_code():
    band, code = loop_deck.lock_point(*table((1.0, 1.3), (1.4, 1.8)), 1.16)
    assert (band, code) == (0, 34)


def test_lock_point_prefers_mid_range_in_both_orders():
    # 1.25 ns sits at code 53 of the first band and code 10 of the second
    assert loop_deck.lock_point(*table((1.0, 1.3), (1.2, 1.5)), 1.25)[0] == 0
    # and at code 7 of the first band and code 32 of the second
    assert loop_deck.lock_point(*table((1.2, 1.6), (1.1, 1.4)), 1.25)[0] == 1


def test_lock_point_out_of_reach():
    with pytest.raises(ValueError):
        loop_deck.lock_point(*table((1.0, 1.2), (1.3, 1.5)), 1.6)


# DITHER WINDOW
def walk(lock_code=36, cycles=24):
    """Codes from 8 below lock, rising one a cycle, then dithering between lock_code - 1 and lock_code."""
    codes = list(range(lock_code - 8, lock_code + 1))
    while len(codes) < cycles:
        codes.append(lock_code - 1 if codes[-1] == lock_code else lock_code)
    return np.array(codes[:cycles])


EDGES = 61e-9 + 10e-9 * np.arange(26)


def test_dither_window_lock_and_span():
    lock, dither, start, stop = loop_deck.dither_window(walk(), EDGES, 126e-9, 1.25e-9)
    # the final code is 35, so the lock cycle is the one at code 34
    assert (lock, dither) == (6, 2)
    assert (start, stop) == (pytest.approx(EDGES[7]), pytest.approx(EDGES[19]))


def test_dither_window_counts_three_codes():
    codes = walk()
    codes[12] = 34
    assert loop_deck.dither_window(codes, EDGES, 126e-9, 1.25e-9)[1] == 3


def test_dither_window_before_the_fine_steps():
    with pytest.raises(ValueError, match="before the"):
        loop_deck.dither_window(walk(), EDGES, 131e-9, 1.25e-9)


def test_dither_window_past_the_run():
    with pytest.raises(ValueError):
        loop_deck.dither_window(walk(), EDGES[:19], 126e-9, 1.25e-9)
    with pytest.raises(ValueError):
        loop_deck.dither_window(walk(cycles=18), EDGES, 126e-9, 1.25e-9)


# PERIOD STEP
def test_read_step(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("launch 1.05775E-07 rise 1.06562E-07 finish 1.68498E-07\n")
    assert loop_deck.read_step(path) == pytest.approx({"launch": 105.775e-9, "rise": 106.562e-9, "finish": 168.498e-9})


@pytest.mark.parametrize("text, message", [
    (None, "no step.txt"),
    ("no decrease in 6 divided cycles after the release\n", "not launched"),
    ("launch 1.0E-07 rise\n", "garbled"),
    ("launch 1.0E-07 rise x finish 2E-07\n", "garbled"),
    ("launch 1.1E-07 rise 1.0E-07 finish 2E-07\n", "out of order"),
])
def test_read_step_bad(tmp_path, text, message):
    path = tmp_path / "step.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        loop_deck.read_step(path)


def test_step_deck_lines():
    deck = loop_deck.Deck(header="h.spice", netlist="n.spice", vdd=1.8, period=1.25e-9, band=2, fine=20,
                          step_period=1 / 775e6, step_cycles=18)
    text = deck.text("ctrl.vvp")
    assert "v(decision)" in text.split("save ", 1)[1].splitlines()[0]
    assert "alter @vsrcp[pulse] = [ 0.7 1.1 $&rise 5e-11 5e-11 5.95161e-10 1.29032e-09 ]" in text
    assert "alter @vsrcn[pulse] = [ 1.1 0.7 $&rise" in text
    assert "let finish = rise + 1.85806e-07" in text
    # worst case: every try used, then the step cycles
    assert deck.stop == pytest.approx(56e-9 + (6 + 2) * 10e-9 + 18 * 8 / 775e6, rel=1e-9)


def test_settled_windows_cover_counts_three_to_seven():
    windows = loop_deck.settled_windows([10e-9, 20e-9], 1.25e-9)
    assert windows == pytest.approx(np.array([[13.125e-9, 19.375e-9], [23.125e-9, 29.375e-9]]))
    # the tap0 edges of counts 3 to 7 of a cycle whose count 0 edge is 0.1 ns before clk_div
    edges = 10e-9 - 0.1e-9 + 1.25e-9 * np.arange(8)
    inside = (edges >= windows[0, 0]) & (edges < windows[0, 1])
    assert list(np.flatnonzero(inside)) == [3, 4, 5, 6, 7]
