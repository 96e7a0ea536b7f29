import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import harmonic_check  # noqa: E402

CASES = ROOT / "tests" / "cases"


def cell(low_offset, high_offset, alternation=0.0, third=True, stuck=None):
    """run() of a cell that reads 1 for s + low_offset < delay <= T + s + high_offset, and again above
    2T + s + high_offset when third is set. The earlier read's window starts alternation later."""
    def run(points, name):
        reads = []
        for point in points:
            period, delay = point["period_ps"], point["delay_ps"]
            high = point["duty"] * period
            rows = []
            for shift in (alternation, 0.0):
                one = high + low_offset + shift < delay <= period + high + high_offset
                one |= third and delay > 2 * period + high + high_offset
                rows.append(float(one) if stuck is None else stuck)
            reads.append(rows)
        return np.array(reads), np.ones(len(points))
    return run


def cases():
    return [dict(period_ps=period, duty=duty) for period in (1250.0, 2500.0) for duty in (0.4, 0.5, 0.6)]


# SEARCH

def test_search_finds_both_changes_of_every_case():
    result = harmonic_check.search(cases(), cell(17.3, -8.1))
    assert len(result["cases"]) == 6
    for case in result["cases"]:
        high = case["duty"] * case["period_ps"]
        assert case["low_ps"] == pytest.approx(high + 17.3, abs=1.3)
        assert case["high_ps"] == pytest.approx(case["period_ps"] + high - 8.1, abs=1.3)
        assert case["held_high"]


def test_search_without_a_third_edge_in_the_sweep():
    result = harmonic_check.search(cases(), cell(-30.0, 25.0, third=False))
    for case in result["cases"]:
        high = case["duty"] * case["period_ps"]
        assert case["low_ps"] == pytest.approx(high - 30.0, abs=1.3)
        assert case["high_ps"] == pytest.approx(case["period_ps"] + high + 25.0, abs=1.3)


def test_alternating_reads_count_as_zero():
    result = harmonic_check.search(cases(), cell(0.0, 0.0, alternation=40.0))
    for case in result["cases"]:
        high = case["duty"] * case["period_ps"]
        assert case["low_ps"] == pytest.approx(high + 40.0, abs=1.3)


@pytest.mark.parametrize("level, pattern", [(0.0, "0" * 11), (1.0, "1" * 11), (0.5, "x" * 11)])
def test_flat_cell_gives_no_window(level, pattern):
    for case in harmonic_check.search(cases(), cell(0.0, 0.0, stuck=level))["cases"]:
        assert case["low_ps"] is None and case["high_ps"] is None
        assert case["pattern"] == pattern


def test_one_returning_too_soon_gives_no_window():
    # a 1 that comes back half a period after the window is not the third edge
    delays = list(np.linspace(250.0, 3375.0, 11))
    reads = [[float(mark)] * 2 for mark in "00111101111"]
    assert harmonic_check.shape(delays, reads, 1250.0)[:2] == (None, None)


def test_shape_brackets():
    delays = list(np.linspace(250.0, 3375.0, 11))
    reads = [[1.0, 1.0] if mark == "1" else [0.0, 1.0] if mark == "x" else [0.0, 0.0] for mark in "0x111100001"]
    low, high, pattern = harmonic_check.shape(delays, reads, 1250.0)
    assert pattern == "0x111100001"
    assert low == (delays[1], delays[2]) and high == (delays[5], delays[6])


def test_narrow_takes_the_first_change_in_both_orders():
    inside = [10.0, 20.0, 30.0]
    assert harmonic_check.narrow((0.0, 40.0, False), inside, [[0, 0], [1, 1], [0, 0]]) == (10.0, 20.0, False)
    assert harmonic_check.narrow((0.0, 40.0, True), inside, [[1, 1], [0, 0], [1, 1]]) == (10.0, 20.0, True)


def test_clear_that_does_not_hold_is_reported():
    def run(points, name):
        reads, held = cell(0.0, 0.0)(points, name)
        return reads, np.where(np.arange(len(points)) == 3, 0.1, 1.0)
    result = harmonic_check.search(cases(), run)
    assert [case["held_high"] for case in result["cases"]] == [False] + [True] * 5


# STIMULUS

@pytest.mark.parametrize("period, duty", [(1250.0, 0.4), (2500.0, 0.6)])
def test_every_read_sees_the_steady_count(period, duty):
    high = duty * period
    delays = list(np.linspace(0.2 * period, 2.7 * period, 41)) + [period + high - 1, period + high + 1]
    segments, _ = harmonic_check.schedule([dict(period_ps=period, duty=duty, delay_ps=d) for d in delays])
    for segment in segments:
        due = max(0, math.ceil((segment["delay_ps"] - high) / period))
        for read in segment["reads"]:
            sample = max(fall for _, fall in segment["first"] if fall < read)
            launched = sum(rise < sample for rise, _ in segment["first"])
            arrived = sum(rise < sample for rise, _ in segment["last"])
            assert launched - arrived == due

    # clr rises after the reads and falls with the line empty
    for before, after in zip(segments, segments[1:]):
        assert after["clear"][0] > before["reads"][-1]
        assert after["clear"][1] > max(fall for _, fall in before["last"]) + harmonic_check.EDGE_PS


# INPUTS

@pytest.mark.parametrize("name", ["harmonic_garbled.txt", "harmonic_no_output.txt", "harmonic_absent.txt"])
def test_bad_output_file_raises(name):
    with pytest.raises(harmonic_check.HarmonicError):
        harmonic_check.read_wave(CASES / name)


def test_output_that_ends_early_raises():
    segments, _ = harmonic_check.schedule([dict(period_ps=1250.0, duty=0.5, delay_ps=600.0)])
    time = np.linspace(0, 1e-9, 11)
    wave = {"time": time, "v(one_period)": np.zeros_like(time), "v(clr)": np.full_like(time, 1.8)}
    with pytest.raises(harmonic_check.HarmonicError):
        harmonic_check.readings(wave, segments)


# TRANSISTORS

@pytest.fixture(scope="module")
def tt_header(tmp_path_factory):
    """Typical-corner header with the kit's tt section written out, since a .lib call costs about
    10 s in every deck and the search runs four."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = library.read_text().splitlines()
    section = lines[lines.index(".lib tt") + 1:lines.index(".endl tt")]
    folder = tmp_path_factory.mktemp("harmonic")
    body = [f".include {library.parent / line.split()[1]}" if line.startswith(".include") else line
            for line in section]
    (folder / "header.spice").write_text("\n".join(body + [".temp 27", ".param vdd=1.8"]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    return folder / "header.spice"


def test_missing_subcircuit_fails(tt_header, tmp_path):
    wrong = CASES / "harmonic_wrong_name.spice"
    with pytest.raises(harmonic_check.HarmonicError):
        harmonic_check.window(tt_header, wrong, tmp_path, "tt", cell_path=wrong, periods_ps=(1250.0,), duties=(0.5,))


def test_missing_header_fails(tmp_path):
    with pytest.raises(harmonic_check.HarmonicError):
        harmonic_check.window(tmp_path / "absent.spice", harmonic_check.CELL_PATH, tmp_path, "tt")


def test_window_at_typical(tt_header, tmp_path):
    result = harmonic_check.window(tt_header, harmonic_check.CELL_PATH, tmp_path, "tt", periods_ps=(1250.0,),
                                   duties=(0.5,))
    case, = result["cases"]
    assert case["pattern"] == "00111100001"
    assert case["low_ps"] == pytest.approx(625.0, abs=60.0)
    assert case["high_ps"] == pytest.approx(1875.0, abs=60.0)
    assert case["held_high"]
