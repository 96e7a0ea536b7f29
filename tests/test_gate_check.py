import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gate_check  # noqa: E402
import line_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 1.25e-9
EDGE = 20e-12
ASSERT = 0.55e-9
RELEASE = 4.55e-9
FIRST_EDGE = RELEASE + 0.2e-9
S0_DELAY = 0.3e-9
TIME = np.arange(0, 15e-9, 2e-12)


def trapezoids(rises, widths, low=0.0, high=VDD):
    """Pulses between low and high, each rising at one of rises and wide by one of widths at mid-swing."""
    wave = np.zeros_like(TIME)
    for rise, width in zip(rises, widths):
        up = np.clip((TIME - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((TIME - rise - width) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, up - down)
    return low + (high - low) * wave


def edge(number):
    return FIRST_EDGE + (number - 1) * PERIOD


def case(open_edge=5, widths=None, extra=(), div_rst_edge=2, rx_en_drop=False, div_rst_dip=False):
    """A reset case with the sequencer's clock running from FIRST_EDGE, clk_out passing from edge
    open_edge on with the given widths, and tap0 following clk_out after S0_DELAY. extra holds
    (rise, width, height) pulses added to both outputs."""
    edges = [edge(k) for k in range(1, 10)]
    rises = [edge(k) + 0.02e-9 for k in range(open_edge, 10)]
    widths = list(widths or []) + [0.5 * PERIOD] * (len(rises) - len(widths or []))
    wave = {"time": TIME,
            "rst_n": VDD - trapezoids([ASSERT], [RELEASE - ASSERT]),
            "ck": trapezoids(edges, [0.5 * PERIOD] * len(edges)),
            "div_rst": trapezoids([0.8e-9], [edge(div_rst_edge) + 0.2e-9 - 0.8e-9]),
            "rx_en": np.full_like(TIME, VDD)}
    clk_out = trapezoids(rises, widths)
    tap0 = trapezoids([rise + S0_DELAY for rise in rises], widths)
    for rise, width, height in extra:
        clk_out = np.maximum(clk_out, trapezoids([rise], [width], high=height))
        tap0 = np.maximum(tap0, trapezoids([rise + S0_DELAY], [width], high=height))
    wave["clk_out"], wave["tap0"] = clk_out, tap0
    if rx_en_drop:
        wave["rx_en"] = VDD - trapezoids([6e-9], [0.3e-9])
    if div_rst_dip:
        wave["div_rst"] = np.minimum(wave["div_rst"], VDD - trapezoids([3e-9], [0.2e-9]))
    return wave


def figures(wave):
    return gate_check.reset_figures(wave, VDD, PERIOD)


# INTERVALS AND EXCURSIONS
def test_intervals_measure_the_high_time_not_the_low_time():
    wave = trapezoids([1e-9, 1e-9 + PERIOD], [0.3 * PERIOD] * 2)
    stretches = gate_check.intervals(TIME, wave, VDD / 2)
    assert [end - start for start, end in stretches] == pytest.approx([0.3 * PERIOD] * 2, abs=2e-12)
    assert stretches[0][0] == pytest.approx(1e-9, abs=2e-12)


def test_intervals_open_at_both_ends():
    wave = VDD - trapezoids([2e-9], [10e-9])
    stretches = gate_check.intervals(TIME, wave, VDD / 2)
    assert stretches[0][0] == 0.0 and stretches[0][1] == pytest.approx(2e-9, abs=2e-12)
    assert stretches[1][1] is None


def test_excursions_count_runts_and_dips_only():
    wave = trapezoids([1e-9, 3e-9], [0.6e-9, 0.3e-9])                 # two whole pulses
    wave = np.maximum(wave, trapezoids([5e-9], [0.2e-9], high=0.6))     # a runt from the low rail
    wave = np.maximum(wave, trapezoids([7e-9], [3e-9]))                 # high from 7 to 10 ns
    wave = np.minimum(wave, VDD - trapezoids([8e-9], [0.2e-9], high=0.5))  # a dip to 1.3 V
    found = gate_check.excursions(TIME, wave, VDD)
    assert len(found) == 2
    assert 4.9e-9 < found[0] < 5.1e-9 and 7.9e-9 < found[1] < 8.1e-9


def test_intervals_refuse_a_garbled_wave():
    with pytest.raises(ValueError):
        gate_check.intervals(TIME, np.full(TIME.size - 1, 0.0), VDD / 2)
    with pytest.raises(ValueError):
        gate_check.intervals(TIME, np.full(TIME.size, np.nan), VDD / 2)


# RESET CASES
def test_clean_release():
    result = figures(case())
    assert result["runts"] == 0 and result["errors"] == []
    assert (result["open_edge"], result["div_rst_edge"]) == (5, 2)
    assert result["tap0_first_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("widths", [[0.35 * PERIOD], [0.5 * PERIOD, 0.5 * PERIOD, 0.3 * PERIOD]])
def test_a_narrow_pulse_first_or_later_is_caught(widths):
    result = figures(case(widths=widths))
    assert (result["clk_out_bad"], result["tap0_bad"], result["runts"]) == (1, 1, 2)


def test_a_stretched_first_pulse_is_caught():
    result = figures(case(widths=[0.7 * PERIOD]))
    assert result["runts"] == 2


def test_a_runt_that_never_crosses_half_supply():
    after = figures(case(extra=[(edge(6) + 0.7 * PERIOD, 0.1e-9, 0.7)]))
    assert (after["clk_out_bad"], after["tap0_bad"]) == (1, 1)
    during = figures(case(extra=[(3e-9, 0.1e-9, 0.7)]))
    assert (during["clk_out_early"], during["tap0_early"]) == (1, 1)


def test_a_pulse_during_reset_is_early():
    result = figures(case(extra=[(2.5e-9, 0.5 * PERIOD, VDD)]))
    assert (result["clk_out_early"], result["tap0_early"], result["runts"]) == (1, 1, 2)
    assert result["errors"] == []


def test_a_pulse_cut_at_the_assertion_is_allowed():
    result = figures(case(extra=[(0.0, ASSERT + 0.3e-9, VDD)]))
    assert result["runts"] == 0


def test_opening_one_edge_early_or_late():
    early = figures(case(open_edge=4))
    assert (early["clk_out_early"], early["tap0_early"]) == (1, 1)
    late = figures(case(open_edge=6))
    assert late["runts"] == 0 and late["errors"] == ["first clk_out pulse on edge 6"]


def test_div_rst_and_rx_en():
    assert "div_rst falls after edge 1" in figures(case(div_rst_edge=1))["errors"]
    assert figures(case(div_rst_edge=3))["errors"] == ["div_rst falls after edge 3"]
    assert figures(case(div_rst_dip=True))["errors"] == ["div_rst low during reset"]
    assert figures(case(rx_en_drop=True))["errors"] == ["rx_en low"]


def test_rst_n_out_of_order_fails():
    wave = case()
    wave["rst_n"] = VDD - wave["rst_n"]
    with pytest.raises(gate_check.GateError):
        figures(wave)
    wave["rst_n"] = np.full_like(TIME, VDD)
    with pytest.raises(gate_check.GateError):
        figures(wave)


def test_too_few_pulses_after_the_opening_fails():
    wave = case()
    late = TIME > edge(6) + 0.6 * PERIOD
    wave["clk_out"][late] = 0.0
    with pytest.raises(gate_check.GateError, match="whole pulses"):
        figures(wave)


def test_too_few_clock_edges_fails():
    wave = case()
    wave["ck"][TIME > edge(5) + 0.6 * PERIOD] = 0.0
    with pytest.raises(gate_check.GateError, match="edges"):
        figures(wave)


# WAVEFORM FILES
def test_read_wave_of_a_small_file():
    wave = gate_check.read_wave(CASES / "gate_reset_small.txt", gate_check.RESET_VECTORS, gate_check.RESET_NAMES)
    assert wave["time"].size == 4 and wave["tap0"][-1] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["gate_reset_garbled.txt", "gate_reset_no_tap0.txt", "absent.txt"])
def test_read_wave_refuses_bad_files(name):
    with pytest.raises(gate_check.GateError):
        gate_check.read_wave(CASES / name, gate_check.RESET_VECTORS, gate_check.RESET_NAMES)


# RESTART RUN
RESTART_TIME = np.arange(0, 40e-9, 2e-12)


def levels(times, start_level, end=RESTART_TIME):
    """A rail-to-rail signal that starts at start_level and toggles at each of times (20 ps edges)."""
    level = float(start_level)
    wave = np.full_like(end, level)
    for when in times:
        step = np.clip((end - when) / EDGE + 0.5, 0, 1)
        wave = wave + (1 - 2 * level) * step
        level = 1 - level
    return VDD * wave


def restart_case(last=2, rise=11, fall=2, first=5, final_read=1, last_width=0.5, one_low_read=False):
    """Gate clk edges every period from 1 ns; restart rises 0.3 periods after edge e5 (so q1 rises
    after e6, edge 1), the last clk_out pulse is on edge `last`, div_rst rises after edge `rise`,
    restart falls 0.3 ns later (q1 falls after the next edge, release edge 1), div_rst falls after
    release edge `fall` and the first pulse passes on release edge `first`."""
    t = RESTART_TIME
    edges = 1e-9 + PERIOD * np.arange(30)
    q1_rise = edges[6] + 0.1e-9
    div_rst_rise = edges[6 + rise - 1] + 0.1e-9
    release = 6 + rise                      # index of release edge 1
    passed = [k for k in range(30) if k < 6 + last or k >= release + first - 1]
    widths = [0.5 * PERIOD] * len(passed)
    widths[passed.index(6 + last - 1)] = last_width * PERIOD
    clk_out_rises = [edges[k] + 0.05e-9 for k in passed]
    runt, skip = edges[3] + 0.7 * PERIOD, edges[1]
    wave = {"time": t,
            "clk": trapezoids_at(t, edges, [0.5 * PERIOD] * 30),
            "restart": levels([edges[5] + 0.3 * PERIOD, div_rst_rise + 0.3e-9], 0),
            "q1": levels([q1_rise, edges[release] + 0.1e-9], 0),
            "div_rst": levels([div_rst_rise, edges[release + fall - 1] + 0.1e-9], 0),
            "clk_out": trapezoids_at(t, clk_out_rises, widths),
            "tap0": trapezoids_at(t, [r + S0_DELAY for r in clk_out_rises], widths),
            "aux0": trapezoids_at(t, [r + S0_DELAY + 0.1e-9 for r in clk_out_rises], widths),
            "aux360": trapezoids_at(t, [r + S0_DELAY + 0.1e-9 + PERIOD for r in clk_out_rises], widths),
            "rx_en": np.full_like(t, VDD)}
    low = [runt + 1.5 * PERIOD, runt + 2.5 * PERIOD, div_rst_rise] if one_low_read else [runt + 1.5 * PERIOD, div_rst_rise]
    wave["one_period"] = levels(low + ([30e-9] if final_read == 0 else []), 1)
    return wave, skip, runt


def trapezoids_at(t, rises, widths):
    wave = np.zeros_like(t)
    for rise, width in zip(rises, widths):
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((t - rise - width) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, up - down)
    return VDD * wave


def restart(**change):
    wave, skip, runt = restart_case(**change)
    return gate_check.restart_figures(wave, VDD, PERIOD, skip, runt)


def test_restart_edge_counts():
    result = restart()
    counts = [result[name] for name in ("last_pulse_edge", "div_rst_rise_edge", "div_rst_fall_edge", "first_pulse_edge")]
    assert counts == [2, 11, 2, 5]
    assert result["closed_edges"] == 9 and result["cut_pulses"] == 0
    assert result["two_periods_read"] and result["check_clear"] and not result["rx_en_low"]
    assert result["first_tap0_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("change, name, value", [
    ({"last": 3}, "last_pulse_edge", 3),
    ({"rise": 8}, "closed_edges", 6),
    ({"fall": 3}, "div_rst_fall_edge", 3),
    ({"first": 4}, "first_pulse_edge", 4),
    ({"first": 6}, "first_pulse_edge", 6),
])
def test_restart_counts_move_with_the_sequence(change, name, value):
    assert restart(**change)[name] == value


def test_restart_catches_a_cut_last_pulse_and_a_check_left_set():
    assert restart(last_width=0.3)["cut_pulses"] == 2
    assert not restart(final_read=0)["check_clear"]


def test_one_low_read_is_not_two_periods():
    result = restart(one_low_read=True)
    assert 0 in result["reads_after_runt"] and not result["two_periods_read"]


def test_restart_request_out_of_order_fails():
    wave, skip, runt = restart_case()
    wave["restart"] = VDD - wave["restart"]
    with pytest.raises(gate_check.GateError):
        gate_check.restart_figures(wave, VDD, PERIOD, skip, runt)
    wave["restart"] = np.zeros_like(wave["time"])
    with pytest.raises(gate_check.GateError):
        gate_check.restart_figures(wave, VDD, PERIOD, skip, runt)


def test_one_period_reads_follow_the_falling_edges():
    wave, _, _ = restart_case()
    reads = gate_check.one_period_reads(wave, VDD, PERIOD)
    falls = [when for when, _ in reads]
    assert np.diff(falls)[:3] == pytest.approx([PERIOD] * 3, abs=5e-12)
    assert reads[0][0] == pytest.approx(1e-9 + 0.05e-9 + S0_DELAY + 0.1e-9 + 0.5 * PERIOD + 0.9 * PERIOD, abs=5e-12)


def test_sequence_of_a_standby_request():
    wave, _, _ = restart_case(last=2, rise=11, fall=2, first=5)
    wave["standby"] = wave.pop("restart")
    result = gate_check.sequence_figures(wave, VDD, "standby")
    assert [result[name] for name in ("last_pulse_edge", "div_rst_rise_edge", "div_rst_fall_edge",
                                      "first_pulse_edge")] == [2, 11, 2, 5]
    with pytest.raises(KeyError):
        gate_check.sequence_figures(wave, VDD, "restart")


# BAND FROM THE COARSE SWEEP
def test_lock_band_holds_the_period_nearest_mid_range():
    ends = line_sweep.coarse_ends(line_sweep.read_table(CASES / "coarse_table_tt.csv"))
    assert gate_check.lock_band(ends) == 3
    # at 0.65 times these delays the name-scaled table gave band 5 at ff and band 1 at an unknown name
    assert gate_check.lock_band({band: (0.65 * low, 0.65 * high) for band, (low, high) in ends.items()}) == 6
    with pytest.raises(line_sweep.SweepError):
        gate_check.lock_band({band: (1.6 * low, 1.6 * high) for band, (low, high) in ends.items()})


def test_reset_cases_carry_the_band():
    cases = gate_check.reset_cases("ff_hot", 6)
    assert len(cases) == len(gate_check.PARKINGS) * len(gate_check.STARTS)
    assert {case["band"] for case in cases} == {6} and {case["corner"] for case in cases} == {"ff_hot"}


def test_coarse_sweep_runs_on_the_netlist_with_the_code_driver(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt renquad_stage a b\n.ends\n")
    seen = {}

    def coarse_sweep(header, netlist, folder):
        seen["netlist"] = Path(netlist).read_text()
        return {"band": [b for b in range(10) for _ in (0, 1)], "code": [0, 63] * 10,
                "delay_ns": [d for b in range(10) for d in (1.0 + 0.2 * b, 1.2 + 0.2 * b)], "cpu_seconds": 1.0}

    monkeypatch.setattr(gate_check.line_sweep, "coarse_sweep", coarse_sweep)
    ends = gate_check.coarse_ends(tmp_path / "header.spice", cells, tmp_path / "line")
    assert "code_driver.spice" in seen["netlist"] and "renquad_stage" in seen["netlist"]
    assert gate_check.lock_band(ends) == 1
