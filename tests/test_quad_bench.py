import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import quad_bench  # noqa: E402
from model.quad import Sensor, nulls  # noqa: E402

PERIOD_PS = 1250.0
VDD = 1.8


def clocks(offsets_ps, periods=12, steps=400):
    """Pins with 60 ps linear edges at the given offsets each period, sampled steps times a period."""
    period = PERIOD_PS * 1e-12
    time = np.linspace(0, periods * period, periods * steps + 1)
    wave = {"time": time}
    for name, offset in zip(quad_bench.PHASES, offsets_ps):
        t = (time - offset * 1e-12 + period / 4) % period - period / 4
        wave[name] = VDD * (np.clip((t + 30e-12) / 60e-12, 0, 1) - np.clip((t - period / 2 + 30e-12) / 60e-12, 0, 1))
    return wave


# SPACINGS
@pytest.mark.parametrize("first, second", [(320.0, 305.0), (305.0, 320.0)])
def test_spacings_read_the_pins_in_order(first, second):
    wave = clocks([100, 100 + first, 100 + first + second, 100 + first + second + 310])
    got = quad_bench.spacings_ps(wave, VDD, 1.25, 2.0, 13.0)
    assert got == pytest.approx([first, second, 310.0, PERIOD_PS - first - second - 310.0], abs=0.2)


def test_spacings_fail_on_pins_out_of_order():
    wave = clocks([100, 412.5, 725, 1037.5])
    wave["clk90"], wave["clk180"] = wave["clk180"], wave["clk90"]
    with pytest.raises(quad_bench.QuadError):
        quad_bench.spacings_ps(wave, VDD, 1.25, 2.0, 13.0)


def test_spacings_fail_on_a_missing_pin():
    wave = clocks([100, 412.5, 725, 1037.5])
    del wave["clk270"]
    with pytest.raises(KeyError):
        quad_bench.spacings_ps(wave, VDD, 1.25, 2.0, 13.0)


@pytest.mark.parametrize("spacings, worst", [
    ([320.0, 305.0, 310.0, 315.0], 7.5),
    ([305.0, 320.0, 315.0, 310.0], 7.5),
    ([312.5, 312.5, 300.0, 325.0], 12.5),
    ([325.0, 300.0, 312.5, 312.5], 12.5),
])
def test_spacing_error_is_the_largest_distance_from_a_quarter(spacings, worst):
    assert quad_bench.spacing_error_ps(spacings, PERIOD_PS) == pytest.approx(worst)


@pytest.mark.parametrize("spacings", [
    [312.5, 312.5, 312.5],                      # three spacings
    [312.5, 312.5, 312.5, float("nan")],
    [320.0, 320.0, 320.0, 320.0],               # not one period
    [625.0, 625.0, -312.5, 312.5],
    ["a", 312.5, 312.5, 312.5],
])
def test_spacing_error_fails_on_garbled_spacings(spacings):
    with pytest.raises(ValueError):
        quad_bench.spacing_error_ps(spacings, PERIOD_PS)


def test_line_delay_pairs_each_tap360_edge_with_its_launch():
    period = PERIOD_PS * 1e-12
    time = np.linspace(0, 12 * period, 12 * 400 + 1)

    def pulse(delay):
        t = time - delay
        on = (t >= 0) & ((t % period) < period / 2)
        return np.where(on, VDD, 0.0)

    for delay_ps in (1243.0, 1261.0):
        tap0, tap360 = pulse(0.3e-9), pulse(0.3e-9 + delay_ps * 1e-12)
        got = quad_bench.line_delay_ps(time, tap0, tap360, VDD, 2.0, 10.0)
        assert got == pytest.approx(delay_ps, abs=period / 400 * 1e12)
    with pytest.raises(quad_bench.QuadError):
        quad_bench.line_delay_ps(time, pulse(0.3e-9), np.zeros_like(time), VDD, 2.0, 10.0)


def edge_wave(launches_ns, pins_ps, line_ps, steps_per_ns=320):
    """tap0 rising at each launch, each pin and tap360 rising pins_ps(launch) and line_ps(launch) ps later,
    every pulse half a period long with 60 ps linear edges."""
    period = PERIOD_PS * 1e-12
    time = np.linspace(0, (launches_ns[-1] + 3) * 1e-9, int((launches_ns[-1] + 3) * steps_per_ns) + 1)

    def square(rises):
        knots, levels = [0.0], [0.0]
        for rise in rises:
            knots += [rise - 30e-12, rise + 30e-12, rise + period / 2 - 30e-12, rise + period / 2 + 30e-12]
            levels += [0.0, VDD, VDD, 0.0]
        return np.interp(time, knots, levels)

    launches = [launch * 1e-9 for launch in launches_ns]
    wave = {"time": time, "tap0": square(launches),
            "tap360": square([launch + line_ps(launch) * 1e-12 for launch in launches])}
    for index, phase in enumerate(quad_bench.PHASES):
        wave[phase] = square([launch + pins_ps(launch)[index] * 1e-12 for launch in launches])
    return wave


def pins_of(spacings, first_ps=80.0):
    return list(np.cumsum([first_ps] + list(spacings[:3])))


# Code 50 below the period and code 51 above it: the fourth spacing takes three quarters of the step.
CODE_50 = {"delay_ps": 1247.0, "spacings_ps": [318.0, 309.0, 311.0, 312.0]}
CODE_51 = {"delay_ps": 1252.6, "spacings_ps": [319.4, 310.4, 312.4, 307.8]}


def test_each_code_reads_its_own_spacings_and_line_delay():
    plan = quad_bench.read_plan(2)
    change = plan["changes"][1]
    launches = [0.6 + 1.25 * n for n in range(10)]

    def pick(launch):
        return CODE_50 if launch < change * 1e-9 else CODE_51

    wave = edge_wave(launches, lambda launch: pins_of(pick(launch)["spacings_ps"]),
                     lambda launch: pick(launch)["delay_ps"])
    reads = quad_bench.code_reads(wave, VDD, plan, [50, 51])
    assert [read["code"] for read in reads] == [50, 51]
    for read, want in zip(reads, (CODE_50, CODE_51)):
        assert read["spacings_ps"] == pytest.approx(want["spacings_ps"], abs=0.1)
        assert read["delay_ps"] == pytest.approx(want["delay_ps"], abs=0.1)


def test_read_plan_lets_each_code_settle_through_the_line():
    plan = quad_bench.read_plan(3, probe=True)
    assert plan["changes"][0] == 0.0
    for (start, stop), change, following in zip(plan["reads"], plan["changes"][1:], plan["reads"][1:]):
        assert stop - start == pytest.approx(2 * 1.25)
        assert change >= stop + 1.25                  # the read's last launch reaches tap360 first
        assert following[0] >= change + 0.3 + 1.25    # a whole line delay after the code settles
    assert plan["probe"] >= plan["reads"][-1][1] + 1.25
    assert plan["probe_read"][0] >= plan["probe"] + 0.3 + 1.25    # from the second edge after the change
    assert plan["stop"] > plan["probe_read"][1]


def test_edge_delays_follow_tap0():
    launches = [0.6 + 1.25 * n for n in range(8)]
    pins = [61.0, 374.5, 683.0, 1001.0]
    wave = edge_wave(launches, lambda launch: pins, lambda launch: 1250.0)
    assert quad_bench.edge_phases_ps(wave, VDD, 1.25, 3.0, 5.5) == pytest.approx(pins, abs=0.1)
    del wave["tap0"]
    with pytest.raises(KeyError):
        quad_bench.edge_phases_ps(wave, VDD, 1.25, 3.0, 5.5)


def test_trim_step_reads_each_edge_against_its_own_trim_move():
    before = [60.0, 372.0, 685.0, 998.0]
    steps = [1.4, 1.6, 1.5, 1.3]
    trims_after = [24, 8, 24, 8]
    after = [edge + (trim - 16) * step for edge, trim, step in zip(before, trims_after, steps)]
    mean, found = quad_bench.trim_steps_ps(before, after, [16] * 4, trims_after)
    assert found == pytest.approx(steps)
    assert mean == pytest.approx(1.45)


def test_trim_step_fails_on_a_wrong_way_or_a_still_trim():
    before = [60.0, 372.0, 685.0, 998.0]
    with pytest.raises(ValueError):
        quad_bench.trim_steps_ps(before, [72.0, 384.0, 697.0, 986.0], [16] * 4, [24, 8, 24, 8])
    with pytest.raises(ValueError):
        quad_bench.trim_steps_ps(before, before, [16] * 4, [16, 8, 24, 8])
    with pytest.raises(ValueError):
        quad_bench.trim_steps_ps(before[:3], before, [16] * 4, [24, 8, 24, 8])


# LOCK BAND
@pytest.mark.parametrize("delays, side", [
    ([0.968, 1.034, 1.098, 1.129, 1.160, 1.191, 1.218], 1),
    ([1.162, 1.240, 1.317, 1.355, 1.393, 1.430, 1.462], 0),
    ([1.251, 1.3, 1.4], -1),
    ([1.1, 1.25], 0),
])
def test_band_side_points_to_the_band_that_holds_the_period(delays, side):
    assert quad_bench.band_side(delays) == side


@pytest.mark.parametrize("delays", [[1.218, 1.191, 0.968], [1.2], [1.1, float("nan"), 1.3]])
def test_band_side_fails_on_a_falling_or_short_sweep(delays):
    with pytest.raises((ValueError, quad_bench.QuadError)):
        quad_bench.band_side(delays)


# DITHER PAIR
@pytest.mark.parametrize("code, crossing, neighbour", [(50, 50.3, 51), (50, 49.6, 49), (50, 50.0, 51), (1, 0.7, 0)])
def test_neighbour_lies_on_the_side_of_the_crossing(code, crossing, neighbour):
    assert quad_bench.neighbour_code(code, crossing) == neighbour


@pytest.mark.parametrize("code, crossing", [(63, 63.0), (0, 0.0 - 1e-9)])
def test_no_neighbour_past_the_end_of_the_band(code, crossing):
    with pytest.raises(quad_bench.QuadError):
        quad_bench.neighbour_code(code, crossing)


@pytest.mark.parametrize("delays, move", [
    ({50: 1247.0, 51: 1252.6}, 0),
    ({51: 1252.6, 50: 1247.0}, 0),
    ({50: 1241.4, 51: 1247.0}, 1),
    ({51: 1247.0, 50: 1241.4}, 1),
    ({50: 1252.6, 51: 1258.2}, -1),
    ({50: 1250.0, 51: 1255.6}, 0),
])
def test_pair_move_finds_the_side_of_the_period(delays, move):
    assert quad_bench.pair_move(delays) == move


@pytest.mark.parametrize("delays", [{50: 1247.0}, {50: 1247.0, 52: 1258.2}, {50: 1252.6, 51: 1247.0}])
def test_pair_move_fails_on_one_code_far_codes_or_a_wrong_way_step(delays):
    with pytest.raises((ValueError, quad_bench.QuadError)):
        quad_bench.pair_move(delays)


def reads_of(first, second):
    return [dict(first, code=50), dict(second, code=51)]


@pytest.mark.parametrize("values, worse", [((CODE_50, CODE_51), 51), ((CODE_51, CODE_50), 50)])
@pytest.mark.parametrize("read_order", [1, -1])
@pytest.mark.parametrize("pair", [[50, 51], [51, 50]])
def test_the_worse_dither_code_is_picked_in_either_order(values, worse, read_order, pair):
    # 6.9 ps on the first spacing of CODE_51 against 5.5 ps on that of CODE_50
    reads = reads_of(*values)[::read_order]
    error, code, errors = quad_bench.dither_error(reads, pair, PERIOD_PS)
    assert code == worse
    assert error == pytest.approx(6.9)
    assert errors[101 - worse] == pytest.approx(5.5)


def test_calibration_aims_at_the_mean_of_the_two_codes():
    spacings, delay = quad_bench.mean_of_pair(reads_of(CODE_50, CODE_51)[::-1], [50, 51])
    assert spacings == pytest.approx([318.7, 309.7, 311.7, 309.9])
    assert delay == pytest.approx(1249.8)


def record_of(trimmed_50, trimmed_51):
    return {"pair": [50, 51], "trims": [14, 18, 16, 17], "cal_fail": 0,
            "untrimmed": {"reads": reads_of(CODE_50, CODE_51)},
            "trimmed": {"reads": [dict(trimmed_50, code=50), dict(trimmed_51, code=51)]}}


TRIMMED_50 = {"delay_ps": 1247.0, "spacings_ps": [313.0, 312.0, 311.5, 313.5]}
TRIMMED_51 = {"delay_ps": 1252.6, "spacings_ps": [314.4, 313.4, 312.9, 309.3]}


def test_figures_of_a_record_are_the_worse_code():
    figures = quad_bench.figures_of(record_of(TRIMMED_50, TRIMMED_51))
    assert figures["spacing_untrimmed_ps"] == pytest.approx(6.9)
    assert figures["spacing_error_ps"] == pytest.approx(3.2)


def without(record, stage, code):
    record[stage]["reads"] = [read for read in record[stage]["reads"] if read["code"] != code]
    return record


@pytest.mark.parametrize("garble", [
    lambda record: without(record, "trimmed", 51),
    lambda record: without(record, "trimmed", 50),
    lambda record: without(record, "untrimmed", 50),
    lambda record: record["trimmed"]["reads"].append(dict(TRIMMED_50, code=50)),
    lambda record: record.update(pair=[50]),
    lambda record: record.update(pair=[50, 50]),
    lambda record: record.pop("pair"),
    lambda record: record["trimmed"].pop("reads"),
    lambda record: record["trimmed"]["reads"][1].pop("spacings_ps"),
])
def test_a_record_missing_a_code_fails(garble):
    record = record_of(TRIMMED_50, TRIMMED_51)
    garble(record)
    with pytest.raises((ValueError, KeyError)):
        quad_bench.figures_of(record)


# SENSOR NULLS
def window(lows, periods=10, steps=400):
    """A window gate low for lows[k % len(lows)] ps after 0.4 ns into period k."""
    period = PERIOD_PS * 1e-12
    time = np.linspace(0, periods * period, periods * steps + 1)
    values = np.full(time.size, VDD)
    for k in range(periods):
        start = k * period + 0.4e-9
        values[(time >= start) & (time < start + lows[k % len(lows)] * 1e-12)] = 0.0
    return time, values


@pytest.mark.parametrize("lows", [(300.0, 340.0), (340.0, 300.0)])
def test_window_read_holds_the_last_two_whole_windows(lows):
    time, values = window(lows)
    start, stop = quad_bench.last_windows(time, values, VDD, 1.25, 8.0)
    # windows open at 0.4 ns into each period; the last whole one before 8 ns opens at 6.65 ns
    assert stop == pytest.approx(6.65 + lows[1] * 1e-3 + 0.05, abs=0.004)
    assert stop - start == pytest.approx(2.5)
    inside = (time >= start * 1e-9) & (time <= stop * 1e-9)
    low = np.trapezoid(np.where(values[inside] < VDD / 2, 1.0, 0.0), time[inside]) / 2.5e-9
    assert low * PERIOD_PS == pytest.approx(sum(lows) / 2, abs=3.5)  # one sample of the test wave


def test_window_read_fails_on_an_inverted_or_missing_window():
    time, values = window((300.0, 940.0))
    with pytest.raises(quad_bench.QuadError):
        quad_bench.last_windows(time, values, VDD, 1.25, 8.0)
    time, values = window((300.0,), periods=1)
    with pytest.raises(quad_bench.QuadError):
        quad_bench.last_windows(time, values, VDD, 1.25, 8.0)


def states_of(errors):
    return [{"sel": sel, "swap": swap, "path1_error_ps": errors[sel][swap][0], "path2_error_ps": errors[sel][swap][1]}
            for sel in range(4) for swap in (0, 1)]


ERRORS = [[(1.5, -1.0), (-0.5, 0.75)], [(0.25, 2.0), (-2.0, 0.0)], [(3.0, -0.5), (1.0, 1.25)], [(-1.5, 0.5), (0.5, -2.5)]]


@pytest.mark.parametrize("order", [1, -1])
def test_state_errors_keep_each_setting_in_its_place(order):
    table = quad_bench.state_errors(states_of(ERRORS)[::order])
    assert table == [[tuple(pair) for pair in row] for row in ERRORS]


@pytest.mark.parametrize("states", [
    states_of(ERRORS)[:-1],
    states_of(ERRORS) + states_of(ERRORS)[:1],
    [dict(state, swap=2) if index == 0 else state for index, state in enumerate(states_of(ERRORS))],
    [dict(state, sel=4) if index == 0 else state for index, state in enumerate(states_of(ERRORS))],
])
def test_state_errors_fail_on_a_missing_repeated_or_unknown_setting(states):
    with pytest.raises(ValueError):
        quad_bench.state_errors(states)


def comparator(s1, s2, e1, e2, threshold_v):
    """The sensor's decision from its filters: filter k sits at vdd (1 - (s + e) / T)."""
    filter1 = VDD * (1 - (s1 + e1) / PERIOD_PS)
    filter2 = VDD * (1 - (s2 + e2) / PERIOD_PS)
    return int(filter1 - filter2 < threshold_v)


@pytest.mark.parametrize("threshold_mv", [-2.0, 0.0, 3.0])
def test_null_offsets_predict_the_comparator(threshold_mv):
    table = quad_bench.null_offsets(ERRORS, threshold_mv * 1e-3, VDD, PERIOD_PS)
    for sel in range(4):
        for swap in (0, 1):
            e1, e2 = ERRORS[sel][swap]
            for difference in (-6.0, -1.3, -0.4, 0.4, 1.3, 6.0):
                s1, s2 = 312.5 + difference / 2, 312.5 - difference / 2
                model = int(difference + table[sel][swap] > 0)
                if abs(difference + table[sel][swap]) > 1e-9:
                    assert model == comparator(s1, s2, e1, e2, threshold_mv * 1e-3), (sel, swap, difference)


def test_null_offset_of_a_known_threshold_and_window():
    errors = [[(0.0, 0.0), (0.0, 0.0)] for _ in range(4)]
    errors[3][1] = (2.0, 0.0)
    errors[1][0] = (0.0, 2.0)
    table = quad_bench.null_offsets(errors, 1.44e-3, VDD, PERIOD_PS)
    assert table[3][1] == pytest.approx(3.0)       # path 1 two ps long, and 1.44 mV is 1 ps
    assert table[1][0] == pytest.approx(-1.0)      # path 2 two ps long
    assert table[0][0] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        quad_bench.null_offsets(errors[:3], 0.0, VDD, PERIOD_PS)


@pytest.mark.parametrize("swap", [0, 1])
def test_chop_residual_is_where_the_two_swaps_disagree_evenly(swap):
    # A path 1 window 4 ps long in one swap setting alone centres the pair 2 ps to that side.
    errors = [[(0.0, 0.0), (0.0, 0.0)] for _ in range(4)]
    errors[2][swap] = (4.0, 0.0)
    residuals = quad_bench.chop_residuals(quad_bench.null_offsets(errors, 0.5e-3, VDD, PERIOD_PS))
    assert residuals[2] == pytest.approx(-2.0 if swap == 0 else 2.0)
    assert residuals[0] == residuals[1] == residuals[3] == pytest.approx(0.0)
    # the comparator's own threshold widens the dead zone and leaves its centre
    sensor = Sensor({"skews_ps": [0.0] * 4, "null_ps": quad_bench.null_offsets(errors, 0.5e-3, VDD, PERIOD_PS),
                     "trim_step_ps": 1.0})
    table = sensor.null_ps[2]
    centre = (table[1] - table[0]) / 2
    assert centre == pytest.approx(residuals[2])


def test_chop_residual_fails_on_a_garbled_table():
    with pytest.raises(ValueError):
        quad_bench.chop_residuals([[0.0, 0.0]] * 3)
    with pytest.raises(ValueError):
        quad_bench.chop_residuals([[0.0, 0.0]] * 3 + [[0.0]])


@pytest.mark.parametrize("trials", [
    [(-0.015, 1, True), (0.015, 0, True), (0.0, 0, True), (-0.0075, 1, True), (-0.00375, 0, True)],
    [(-0.00375, 0, True), (-0.0075, 1, True), (0.0, 0, True), (0.015, 0, True), (-0.015, 1, True)],
])
def test_threshold_lies_between_the_nearest_readings(trials):
    assert quad_bench.threshold_bracket(trials) == pytest.approx((-0.0075, -0.00375))


def test_threshold_takes_an_unresolved_trial_inside_the_bracket():
    trials = [(-0.015, 1, True), (0.015, 0, True), (0.0021, 0, False)]
    assert quad_bench.threshold_bracket(trials) == pytest.approx((0.0021, 0.0021))


@pytest.mark.parametrize("trials", [
    [(-0.015, 1, True), (0.015, 1, True)],
    [(-0.015, 0, True), (0.015, 0, True)],
    [(-0.015, 0, True), (0.015, 1, True)],
    [(-0.015, 1, False), (0.015, 0, True)],
])
def test_threshold_fails_on_one_level_or_a_reversed_comparator(trials):
    with pytest.raises(quad_bench.QuadError):
        quad_bench.threshold_bracket(trials)


def test_model_skews_rebuild_the_measured_spacings():
    spacings = [316.0, 309.0, 314.5, 1250.0 - 316.0 - 309.0 - 314.5]
    delay = 1253.0
    skews = quad_bench.model_skews(spacings, delay)
    sensor = Sensor({"skews_ps": skews, "trim_step_ps": 0.74})
    assert sensor.spacings(delay, PERIOD_PS, [16] * 4) == pytest.approx(spacings)
    assert sum(skews) == pytest.approx(0.0)


# MODEL SENSOR WITH A NULL FOR EACH SETTING
def test_sensor_takes_the_null_of_its_setting():
    table = [[0.0, 0.0], [0.0, 0.0], [3.0, -3.0], [0.0, 0.0]]
    sensor = Sensor({"null_ps": table, "trim_step_ps": 0.74})
    reads = []
    for swap in (False, True):
        sensor.observe({"qen": True, "qsel": 2, "qswap": swap, "trims": [16] * 4}, 1250.0, 1250.0)
        reads.append(sensor.output())
    assert reads == [1, 0]
    assert nulls(1.5) == [[1.5, 1.5]] * 4


@pytest.mark.parametrize("value", [[[0.0, 0.0]] * 3, [[0.0]] * 4, "0.5", [[0.0, float("nan")]] * 4, True])
def test_sensor_fails_on_a_garbled_null_table(value):
    with pytest.raises(ValueError):
        Sensor({"null_ps": value})


# LOGIC TIMING
def test_sequence_plan_follows_the_logic():
    halves = quad_bench.sequence_plan(wait=32, samples=8)
    assert [(half["sel"], half["swap"]) for half in halves] == [(sel, swap) for sel in range(4) for swap in (0, 1)]
    assert halves[0]["rise"] is None
    for previous, half in zip(halves, halves[1:]):
        # qen falls at the last sample, qsel and qswap move at the next edge, qen rises at the one after
        assert half["rise"] == previous["sampled"][-1] + 2
        # 33 edges of wait and then eight samples, as 2 x (1 + 33 + 8) = 84 cycles a decision
        assert half["sampled"] == list(range(half["rise"] + 33, half["rise"] + 41))
    assert halves[2]["rise"] - halves[0]["sampled"][-1] == 84 - 42 + 2


def test_release_position_against_a_pair():
    rises = {name: np.arange(8) * 1.25e-9 + k * 0.3125e-9 for k, name in enumerate(("p0", "p90", "p180", "p270"))}
    release = 5 * 1.25e-9 + 0.05e-9
    assert quad_bench.release_inside(rises, release, 0, 1.25e-9)
    assert not quad_bench.release_inside(rises, release, 1, 1.25e-9)
    assert not quad_bench.release_inside(rises, release, 3, 1.25e-9)


# SAMPLE LOGS
def log_text(error, untrimmed, minutes):
    return (f"lock search\nspacing_untrimmed_ps = {untrimmed}  $ ps\nspacing_error_ps = {error}  $ ps\n"
            f"cpu_minutes = {minutes}  $ min\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_is_picked_in_either_order(order):
    values = [{"spacing_error_ps": 3.5, "spacing_untrimmed_ps": 9.0, "cpu_minutes": 2.0},
              {"spacing_error_ps": 6.25, "spacing_untrimmed_ps": 4.0, "cpu_minutes": 3.0}]
    samples = {f"tt_sample_{k + 1}": values[k] for k in order}
    worst = quad_bench.worst_of(samples)
    assert worst["spacing_error_ps"] == (6.25, "tt_sample_2")
    assert worst["spacing_untrimmed_ps"] == (9.0, "tt_sample_1")
    assert worst["cpu_minutes"][0] == pytest.approx(5.0)


def write_sample(folder, name, record, log):
    (folder / name).mkdir()
    (folder / name / "command.log").write_text(log)
    if record is not None:
        (folder / name / "quad.json").write_text(json.dumps(record))


def test_sample_logs_are_read_and_counted(tmp_path):
    write_sample(tmp_path, "tt_sample_1", record_of(TRIMMED_50, TRIMMED_51), log_text(3.2, 6.9, 2.5))
    later = dict(TRIMMED_51, spacings_ps=[316.1, 312.4, 312.4, 309.1])
    write_sample(tmp_path, "tt_sample_2", record_of(TRIMMED_50, later), log_text(3.6, 6.9, 2.5))
    found = quad_bench.summary(tmp_path, 2)
    assert found["tt_sample_2"][0]["spacing_error_ps"] == 3.6
    assert found["tt_sample_1"][1]["trims"] == [14, 18, 16, 17]
    assert "trimmed code 51: 314.40, 313.40, 312.90, 309.30 ps" in quad_bench.record_text("tt_sample_1", *found["tt_sample_1"])
    with pytest.raises(ValueError):
        quad_bench.summary(tmp_path, 8)


def test_a_sample_without_its_record_fails(tmp_path):
    write_sample(tmp_path, "tt_sample_1", None, log_text(3.2, 6.9, 2.5))
    with pytest.raises(OSError):
        quad_bench.summary(tmp_path, 1)


@pytest.mark.parametrize("record, log", [
    (record_of(TRIMMED_50, TRIMMED_51), log_text(3.2, 5.5, 2.5)),     # untrimmed read at code 50 alone
    (record_of(TRIMMED_50, TRIMMED_51), log_text(1.5, 6.9, 2.5)),     # trimmed read at code 50 alone
    (without(record_of(TRIMMED_50, TRIMMED_51), "trimmed", 51), log_text(3.2, 6.9, 2.5)),
])
def test_a_record_that_disagrees_with_its_log_or_lacks_a_code_fails(tmp_path, record, log):
    write_sample(tmp_path, "tt_sample_1", record, log)
    with pytest.raises(ValueError):
        quad_bench.summary(tmp_path, 1)


@pytest.mark.parametrize("text", [
    "spacing_error_ps = 3\ncpu_minutes = 1\n",
    log_text("nan", 9.0, 2.0),
    log_text("3.x", 9.0, 2.0),
    log_text(3.0, 9.0, 2.0) + "spacing_error_ps = 4\n",
    "",
])
def test_a_garbled_sample_log_fails(text):
    with pytest.raises(ValueError):
        quad_bench.read_figures(text, "command.log")


def test_no_sample_fails():
    with pytest.raises(ValueError):
        quad_bench.worst_of({})


# MISMATCH DRAWS
def test_the_first_instance_keeps_its_mismatch_whatever_follows(tmp_path):
    """The bench's sensor-only decks rely on this: an instance placed first takes the same draws of a seed."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} tt_mm\n.option seed=3\n.param vdd=1.8\n")
    cell = (".subckt pair d g s1 s2\n"
            "xa d g s1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "xb d g s2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends pair\n")

    def currents(name, before, after):
        deck = [f"* draw order {name}", f".include {header}", cell, before,
                "xfirst d g s1 s2 pair", after, "vg g 0 0.9", "vd d 0 1.8", "vs1 s1 0 0", "vs2 s2 0 0",
                ".control", "op", "print i(vs1) i(vs2)", ".endc", ".end"]
        (tmp_path / f"{name}.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        found = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.strip().startswith("i(vs")]
        assert len(found) == 2, done.stdout[-2000:]
        return found

    alone = currents("alone", "", "")
    followed = currents("followed", "", "xlater d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    preceded = currents("preceded", "xearlier d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", "")
    assert followed == alone
    assert alone[0] != alone[1]
    assert preceded != alone
