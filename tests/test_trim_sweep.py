import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tap_fixture  # noqa: E402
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


# DECK AND EDGES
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


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "analog" / "tap_load.spice").read_text())
    return path


def test_deck_drives_the_tap_load_through_every_trim(netlist, tmp_path):
    text = trim_sweep.deck("header.spice", netlist, "trim.txt")
    changes, measured, pulses = trim_sweep.schedule()
    assert pulses == trim_sweep.HOLD * len(trim_sweep.TRIMS) + trim_sweep.FIRST_EXTRA
    lines = text.splitlines()
    sources = {bit: next(line for line in lines if line.startswith("vtrim_%d " % bit)) for bit in range(5)}
    period = tap_fixture.PERIOD_NS
    for trim, edge in zip(trim_sweep.TRIMS, measured):
        # the source edge that the window measures, and the one before it, see this trim
        for rise in (edge - 1, edge):
            at = tap_fixture.START_NS + rise * period
            assert [level_at(sources[bit], at) for bit in range(5)] == trim_sweep.binary(trim)
    assert len([line for line in lines if " renquad_tap_load" in line]) == 1
    assert "bypass=0" in text and "tran 0.5p" in text


def test_deck_refuses_a_tap_load_without_trim(tmp_path):
    old = tmp_path / "old.spice"
    old.write_text(".subckt renquad_tap_load tap out det aux vdd vss\n.ends renquad_tap_load\n")
    with pytest.raises(trim_sweep.TrimError, match="no trim ports"):
        trim_sweep.deck("header.spice", old, "trim.txt")


def square_wave(edges_ns, stop_ns, vdd=1.8, edge_ps=20.0, step_ps=1.0):
    """Rising edges at the given times (50% point), each high for half a period."""
    time = numpy.arange(0.0, stop_ns, step_ps * 1e-3)
    level = numpy.zeros_like(time)
    ramp = edge_ps * 1e-3
    for edge in edges_ns:
        level = numpy.maximum(level, numpy.clip((time - edge) / ramp + 0.5, 0, 1)
                              * (time < edge + 0.5 * tap_fixture.PERIOD_NS))
    return time * 1e-9, level * vdd


def sweep_wave(delays_ps):
    _, measured, pulses = trim_sweep.schedule()
    taps = [tap_fixture.START_NS + 0.1 + n * tap_fixture.PERIOD_NS for n in range(pulses)]
    outs = list(numpy.array(taps) + 0.05)
    for edge, delay in zip(measured, delays_ps):
        outs[edge] = taps[edge] + delay * 1e-3
    stop = taps[-1] + tap_fixture.PERIOD_NS
    time, tap = square_wave(taps, stop)
    _, out = square_wave(outs, stop)
    return {"time": time, "v(supply)": numpy.full_like(time, 1.8), "v(tap)": tap, "v(out_dut)": out}


def test_delays_read_each_window_last_edge():
    known = [40.0, 50.5, 52.0, 62.5, 64.0, 65.5, 87.0]
    found = trim_sweep.delays(sweep_wave(known))
    assert [value * 1e3 for value in found] == pytest.approx(known, abs=0.05)


def test_a_missing_out_edge_fails():
    wave = sweep_wave([40.0] * 7)
    wave["v(out_dut)"][wave["time"] > 10e-9] = 0.0
    with pytest.raises(trim_sweep.TrimError, match="rising edges"):
        trim_sweep.delays(wave)


def test_an_out_edge_ahead_of_its_tap_fails():
    with pytest.raises(trim_sweep.TrimError, match="outside"):
        trim_sweep.delays(sweep_wave([40.0, 50.0, -30.0, 60.0, 62.0, 64.0, 80.0]))


def test_reach_around_the_middle_code():
    trims, delays = curve(carry_ps=UNIT_PS)
    figures = trim_sweep.trim_figures(trims, delays)
    assert figures["trim_below_mid_ps"] == pytest.approx(16 * UNIT_PS, abs=1e-6)
    assert figures["trim_above_mid_ps"] == pytest.approx(15 * UNIT_PS, abs=1e-6)
    assert figures["trim_step_mean_ps"] == pytest.approx(UNIT_PS, abs=1e-6)


def test_missing_input_fails(tmp_path):
    with pytest.raises(trim_sweep.TrimError, match="missing input"):
        trim_sweep.sweep(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        trim_sweep.main()
