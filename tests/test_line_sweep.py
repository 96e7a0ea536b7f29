import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line_sweep  # noqa: E402


@pytest.mark.parametrize("band", line_sweep.BANDS)
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_one_period_holds_a_whole_code_window(band, corner):
    timing = line_sweep.plan(band, corner)
    assert timing["hold"] == 1
    assert timing["period"] >= timing["longest"] + line_sweep.CODE_SETTLE_NS + 2 * timing["guard"]
    assert timing["period"] >= line_sweep.PERIOD_MIN_NS


def test_retry_holds_one_more_period():
    assert line_sweep.plan(3, "tt", extra_hold=1)["hold"] == 2


def test_unknown_corner_takes_the_slowest_scale():
    assert line_sweep.plan(9, "nokit")["expected"] == pytest.approx(line_sweep.plan(9, "ss")["expected"])


def test_codes_change_ahead_of_their_tap0_edge(tmp_path):
    timing = line_sweep.plan(5, "tt")
    _, changes, pulses = line_sweep.deck("header.spice", "cells.spice", "line.spice", 5, timing, tmp_path / "x.txt")
    assert pulses == len(line_sweep.CODES) + sum(line_sweep.WARMUP.values())
    start = 0.5
    holds = [1 + line_sweep.WARMUP.get(code, 0) for code in line_sweep.CODES]
    for i in range(1, len(line_sweep.CODES)):
        edge = start + sum(holds[:i]) * timing["period"] + timing["launch"]
        previous_arrival = edge - timing["period"] + timing["longest"]
        assert previous_arrival < changes[i] < edge - line_sweep.CODE_SETTLE_NS
