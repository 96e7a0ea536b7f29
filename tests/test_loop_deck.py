import subprocess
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
    assert (start, stop) == (pytest.approx(EDGES[7]), pytest.approx(EDGES[15]))


def test_dither_window_counts_three_codes():
    codes = walk()
    codes[12] = 34
    assert loop_deck.dither_window(codes, EDGES, 126e-9, 1.25e-9)[1] == 3


def test_dither_window_before_the_fine_steps():
    with pytest.raises(ValueError, match="before the"):
        loop_deck.dither_window(walk(), EDGES, 131e-9, 1.25e-9)


def test_dither_window_past_the_run():
    with pytest.raises(ValueError):
        loop_deck.dither_window(walk(), EDGES[:15], 126e-9, 1.25e-9)
    with pytest.raises(ValueError):
        loop_deck.dither_window(walk(cycles=14), EDGES, 126e-9, 1.25e-9)


# PERIOD STEP AND FIRST REVERSAL
def test_read_marks(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("launch = 1.057750000000e-07\nrise = 1.065620000000e-07\n")
    assert loop_deck.read_marks(path, ("launch", "rise"), "the step") == pytest.approx(
        {"launch": 105.775e-9, "rise": 106.562e-9})


@pytest.mark.parametrize("text, message", [
    (None, "no step.txt"),
    ("no decrease in 6 divided cycles after the release\n", "not reached"),
    ("launch = 1.0e-07\n", "lacks rise"),
    ("launch = 1.0e-07\nrise = x\n", "garbled"),
    ("launch 1.0e-07\nrise = 2e-07\n", "garbled"),
    ("launch = 1.1e-07\nrise = 1.0e-07\n", "out of order"),
    ("launch = -1.1e-07\nrise = 1.0e-07\n", "not positive"),
])
def test_read_marks_bad(tmp_path, text, message):
    path = tmp_path / "step.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        loop_deck.read_marks(path, ("launch", "rise"), "the step")


def test_step_deck_lines():
    deck = loop_deck.Deck(header="h.spice", netlist="n.spice", vdd=1.8, period=1.25e-9, band=2, fine=20,
                          step_period=1 / 775e6)
    text = deck.text("ctrl.vvp")
    assert "v(decision)" in text.split("save ", 1)[1].splitlines()[0]
    assert "alter @vsrcp[pulse] = [ 0.7 1.1 $&rise 5e-11 5e-11 5.95161e-10 1.29032e-09 ]" in text
    assert "alter @vsrcn[pulse] = [ 1.1 0.7 $&rise" in text
    assert ".option method=trap klu bypass=0" in text
    # nine whole cycles of 8 new periods after the reversal's edge, and a sixteenth of one
    assert f"let finish = turn + {10 * 8 / 775e6 + 0.5 / 775e6:.6g}" in text
    assert text.index("print launch rise > step.txt") < text.index("print turn finish cycles > reversal.txt")
    # worst case: every try used, then the slew limit and the cycles after the reversal
    assert deck.stop == pytest.approx(56e-9 + (6 + 2) * 10e-9 + (24 + 9 + 2) * 8 / 775e6, rel=1e-9)


def test_reference_pauses_at_the_release():
    for throughout in (False, True):
        deck = loop_deck.Deck(header="h.spice", netlist="n.spice", vdd=1.8, period=1.25e-9, band=2, fine=20,
                              step_period=1 / 775e6, fine_throughout=throughout)
        _, commands = deck.transient()
        assert commands[commands.index("run") - 1] == "stop when time > 5.6e-08"
        assert ("set nostepsizelimit" in commands) is not throughout


@pytest.mark.parametrize("period, first", [(1.25e-9, 26e-9), (2.5e-9, 46e-9)])
def test_writes_follow_the_input_period(period, first):
    deck = loop_deck.Deck(header="h.spice", netlist="n.spice", vdd=1.8, period=period, band=2, fine=20)
    assert deck.write_start == pytest.approx(first)
    assert deck.release_after == pytest.approx(first + 3 * 8 * period)
    reg_we = next(line for line in deck.register_sources() if line.startswith("vreg_we"))
    assert f"{first:.6g} 0" in reg_we


def code_sources(codes, cycle=10e-9, first_rise=5e-9):
    """Sources for a reversal test: clk_div and thermometer code nets that take codes[k] 1 ns after rise k."""
    lines = [f"vclk clk_div 0 pulse(0 1.8 {first_rise:g} 0.1n 0.1n {cycle / 2 - 0.1e-9:g} {cycle:g})"]
    for bit in range(63):
        level = [1.8 if bit < code % 64 else 0.0 for code in codes]
        points = [f"0 {level[0]}"]
        for k in range(1, len(codes)):
            if level[k] != level[k - 1]:
                when = first_rise + k * cycle + 1e-9
                points.append(f"{when:g} {level[k - 1]} {when + 0.1e-9:g} {level[k]}")
        lines.append(f"vfine{bit} fine_{bit} 0 pwl({' '.join(points)})")
    for bit in range(9):
        lines.append(f"vband{bit} band_{bit} 0 {1.8 if bit < codes[0] // 64 else 0.0}")
    return lines


def run_reversal(tmp_path, codes, limit=12, after=3):
    deck = ["* first reversal", *code_sources(codes), ".tran 0.05n 400n", ".control", "stop when time > 2n", "run",
            "delete all", *loop_deck.reversal_lines(0.9, limit, after, 10e-9, "reversal.txt"),
            "wrdata end.txt v(clk_div)", "quit", ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "reversal.txt"


@pytest.mark.parametrize("codes, turn", [
    # acquisition: up from 20, first step down at cycle 6
    ([20, 20, 21, 22, 23, 24, 23, 24, 23, 24, 23, 24, 23, 24, 24, 24], 6),
    # period step: a "decrease" first, which is not the reversal, then up and back at cycle 5
    ([30, 29, 29, 30, 31, 30, 31, 30, 31, 30, 31, 30, 31, 30, 31, 30], 5),
    # band and fine together: band 1 code 2 is above band 0 code 63
    ([63, 64 + 1, 64 + 2, 64 + 1, 64 + 2, 64 + 1, 64 + 2, 64 + 1, 64 + 2, 64 + 1, 64 + 2, 64 + 1, 64 + 2, 64, 64, 64], 3),
])
def test_reversal_ends_the_run(tmp_path, codes, turn):
    marks = loop_deck.read_marks(run_reversal(tmp_path, codes), ("turn", "finish", "cycles"), "the reversal")
    rise = 5e-9 + turn * 10e-9
    assert rise < marks["turn"] < rise + 0.2e-9
    assert marks["finish"] == pytest.approx(marks["turn"] + 4 * 10e-9 + 10e-9 / 16)
    assert marks["cycles"] == turn + 1
    end = np.loadtxt(tmp_path / "end.txt")[-1, 0]
    assert end == pytest.approx(marks["finish"], abs=0.1e-9)


def test_no_reversal_within_the_limit(tmp_path):
    path = run_reversal(tmp_path, list(range(20, 36)), limit=10)
    with pytest.raises(ValueError, match="no reversal in 10 divided cycles"):
        loop_deck.read_marks(path, ("turn", "finish", "cycles"), "the reversal")


def test_settled_windows_cover_counts_three_to_seven():
    windows = loop_deck.settled_windows([10e-9, 20e-9], 1.25e-9)
    assert windows == pytest.approx(np.array([[13.125e-9, 19.375e-9], [23.125e-9, 29.375e-9]]))
    # the tap0 edges of counts 3 to 7 of a cycle whose count 0 edge is 0.1 ns before clk_div
    edges = 10e-9 - 0.1e-9 + 1.25e-9 * np.arange(8)
    inside = (edges >= windows[0, 0]) & (edges < windows[0, 1])
    assert list(np.flatnonzero(inside)) == [3, 4, 5, 6, 7]
