import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line_sweep  # noqa: E402
import trim_sweep  # noqa: E402

# One stage's trim curve: 1 ps a unit, with the carry into the 16-unit bit 1.5 ps short
UNIT_PS = 1.0
CARRY_PS = -0.5


def curve(trims=trim_sweep.TRIMS, carry_ps=CARRY_PS):
    delays = []
    for trim in trims:
        delay = 1.25 + UNIT_PS * 1e-3 * trim
        if trim >= 16:
            delay += (carry_ps - UNIT_PS) * 1e-3
        delays.append(delay)
    return list(trims), delays


# FIGURES
def test_known_steps():
    figures = trim_sweep.trim_figures(*curve())
    assert figures["trim_step_min_ps"] == pytest.approx(CARRY_PS, abs=1e-6)
    assert figures["trim_step_max_ps"] == pytest.approx(UNIT_PS, abs=1e-6)
    assert figures["trim_range_ps"] == pytest.approx(31 * UNIT_PS + CARRY_PS - UNIT_PS, abs=1e-6)
    assert [trim for trim, _ in figures["steps"]] == [7, 15, 16]


def test_monotonic_curve_reads_its_unit():
    figures = trim_sweep.trim_figures(*curve(carry_ps=UNIT_PS))
    assert figures["trim_step_min_ps"] == pytest.approx(UNIT_PS, abs=1e-6)


@pytest.mark.parametrize("order", [list(range(7)), list(reversed(range(7))), [3, 0, 6, 1, 5, 2, 4]])
def test_smallest_step_in_any_order(order):
    trims, delays = curve()
    figures = trim_sweep.trim_figures([trims[i] for i in order], [delays[i] for i in order])
    assert figures["trim_step_min_ps"] == pytest.approx(CARRY_PS, abs=1e-6)


@pytest.mark.parametrize("low, high", [(7, 15), (15, 7)])
def test_smallest_of_two_short_steps(low, high):
    # steps 7 to 8 and 15 to 16 shortened to 0.2 and 0.4 ps, in either place
    trims, delays = curve(carry_ps=UNIT_PS)
    shorten = {low: 0.8, high: 0.6}
    for i, trim in enumerate(trims):
        delays[i] -= sum(cut for start, cut in shorten.items() if trim > start) * 1e-3
    assert trim_sweep.trim_figures(trims, delays)["trim_step_min_ps"] == pytest.approx(0.2, abs=1e-6)


def test_missing_trim_fails():
    trims, delays = curve()
    with pytest.raises(ValueError, match="16"):
        trim_sweep.trim_figures(trims[:4] + trims[5:], delays[:4] + delays[5:])


@pytest.mark.parametrize("trims, delays, message", [
    ([0, 7, 8, 15, 16, 17, 31, 16], curve()[1] + [1.3], "twice"),
    ([0, 7, 8, 15, 16.5, 17, 31], curve()[1], "whole numbers"),
    ([0, 7, 8, 15, 16, 17, 32], curve()[1], "whole numbers"),
    (curve()[0], curve()[1][:-1] + [numpy.nan], "NaN"),
    (curve()[0], curve()[1][:-1], "equal length"),
    (curve()[0], curve()[1][:-1] + ["1.3 ns"], "numeric"),
    (curve()[0], curve()[1][:-1] + [-1.3], "positive"),
])
def test_garbled_input_fails(trims, delays, message):
    with pytest.raises(ValueError, match=message):
        trim_sweep.trim_figures(trims, delays)


# BAND AND DECK
@pytest.mark.parametrize("corner, band", [("tt", 2), ("ss", 0), ("ff", 4)])
def test_locking_band_is_the_loop_bench_choice(corner, band):
    nearest = sorted(line_sweep.BANDS, key=lambda b: abs(line_sweep.plan(b, corner)["expected"] - 1.25))[0]
    assert trim_sweep.locking_band(corner) == nearest == band


def test_binary_weights():
    assert trim_sweep.binary(16) == [0, 0, 0, 0, 1]
    assert trim_sweep.binary(15) == [1, 1, 1, 1, 0]
    assert trim_sweep.binary(7) == [1, 1, 1, 0, 0]


def level_at(source_line, time_ns):
    """Level of a PWL code source (in supplies) at a time, from its corner points."""
    points = source_line.split("pwl(")[1].rstrip(")").split()
    level = None
    for when, value in zip(points[::2], points[1::2]):
        if float(when.rstrip("n")) <= time_ns:
            level = int(value.strip("{}").split("*")[1])
    return level


def test_deck_drives_one_stage_through_every_trim(tmp_path):
    timing = line_sweep.plan(2, "tt", hold=trim_sweep.HOLD)
    text, changes, pulses = trim_sweep.deck("header.spice", "cells.spice", "line.spice", 2, timing, tmp_path / "x.txt")
    assert pulses == trim_sweep.HOLD * len(trim_sweep.TRIMS) + trim_sweep.FIRST_EXTRA
    lines = text.splitlines()
    stage1 = {bit: next(line for line in lines if line.startswith("vtrim0_%d " % bit)) for bit in range(5)}
    for trim, change in zip(trim_sweep.TRIMS, changes):
        middle = change + 0.5 * timing["period"]
        assert [level_at(stage1[bit], middle) for bit in range(5)] == trim_sweep.binary(trim)
    for stage in (1, 2, 3):
        assert "vtrim%d_4 trim%d_4 0 {vdd*1}" % (stage, stage) in lines
        assert "vtrim%d_3 trim%d_3 0 {vdd*0}" % (stage, stage) in lines
    assert "vfine31 fine_31 0 {vdd*1}" in lines and "vfine32 fine_32 0 {vdd*0}" in lines
    assert "tran %.4fp" % trim_sweep.STEP_PS in text and "bypass=0" in text


def test_missing_input_fails(tmp_path):
    with pytest.raises(trim_sweep.TrimError, match="missing input"):
        trim_sweep.sweep(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", "tt")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        trim_sweep.main()
