import sys
from pathlib import Path

import numpy as np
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
PERIOD = 1.4e-9


def test_start_points_put_the_period_just_past_the_start_bands_end():
    points = band_moves.start_points(LINE)
    # band 3 code 0 is 1.41 ns, so the move down runs at 1.395 ns into band 2 (1.24 to 1.492 ns);
    # band 1 code 63 is 1.322 ns, so the move up runs at 1.337 ns into band 2
    assert points["down"][:2] == (3, 1) and points["down"][2] == pytest.approx(1.395)
    assert points["up"][:2] == (1, 62) and points["up"][2] == pytest.approx(1.337)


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


def test_restart_entry_of_each_direction():
    # entry b serves band b saturating at 63, entry 9 + b serves band b + 1 saturating at 0
    assert band_moves.restart_entry("up", 3) == 3
    assert band_moves.restart_entry("down", 3) == 11
    assert band_moves.restart_entry("down", 1) == 9


def test_move_figures_refuse_a_run_folder_without_waveforms(tmp_path):
    result = {"folder": tmp_path, "release_after": 1e-9, "fine_from": 1e-9, "start": (3, 2), "vdd": 1.8,
              "period": 1.395e-9, "stop": 40e-9}
    with pytest.raises(ValueError):
        band_moves.move_figures(result, 1.395e-9, 1.8, LINE, "down")


# EDGE PAIRING
def test_launched_by_pairs_each_edge_with_its_launch():
    inputs = np.arange(20) * PERIOD
    delays = np.full(20, 1.37e-9)
    delays[7] = 1.45e-9     # one edge 80 ps late
    index, measured = band_moves.launched_by(inputs, inputs + delays, PERIOD)
    assert list(index) == list(range(20))
    assert measured == pytest.approx(delays, abs=1e-15)


def test_launched_by_uses_the_nominal_to_pick_the_period():
    # a 0.3 ns hop and a line of about one period pair the same edges differently
    inputs = np.arange(10) * PERIOD
    outputs = inputs[2:] + 0.3e-9
    index, delay = band_moves.launched_by(inputs, outputs, 0.3e-9)
    assert list(index) == list(range(2, 10)) and delay == pytest.approx(0.3e-9)
    index, delay = band_moves.launched_by(inputs, outputs, PERIOD + 0.3e-9)
    assert list(index) == list(range(1, 9)) and delay == pytest.approx(PERIOD + 0.3e-9)


def test_launched_by_fails_on_a_lost_pulse_or_a_far_edge():
    inputs = np.arange(10) * PERIOD
    outputs = np.delete(inputs + PERIOD, 4)
    outputs[5] += 0.5 * PERIOD
    with pytest.raises(ValueError):
        band_moves.launched_by(inputs, outputs, PERIOD)


@pytest.mark.parametrize("bad", [[], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, float("nan"), 3e-9]])
def test_launched_by_refuses_missing_or_garbled_inputs(bad):
    with pytest.raises(ValueError):
        band_moves.launched_by(bad, np.array([2.5e-9, 3.9e-9]), PERIOD)


def test_hop_nominal_is_the_delay_from_the_last_edge_before():
    inputs = np.arange(10) * PERIOD
    assert band_moves.hop_nominal(inputs, inputs[1:] + 0.41e-9) == pytest.approx(0.41e-9)
    with pytest.raises(ValueError):
        band_moves.hop_nominal(inputs, [])


def chain(count=64, line=None, insertion=0.55e-9):
    """Edges of a quiet chain: receiver input to gate 0.2 ns, S0 0.35 ns, out buffer 0.12 ns, line
    delays per tap0 edge (a period unless given)."""
    inputs = 1e-9 + np.arange(count) * PERIOD
    gate = inputs + 0.2e-9
    tap0 = gate + insertion - 0.2e-9
    line = np.full(count, PERIOD) if line is None else np.asarray(line)
    return {"input": inputs, "gate": gate, "tap0": tap0, "tap360": tap0 + line,
            "clk0": tap0 + 0.12e-9, "clk270": tap0 + 0.75 * line + 0.12e-9}


def test_chained_delays_known_answer():
    line = np.full(64, PERIOD)
    line[20:] += 25e-12
    edges = chain(line=line)
    traced = band_moves.chained_delays(edges, PERIOD, edges["input"][10])
    launch, time, delay = traced["tap0"]
    assert delay == pytest.approx(0.55e-9)
    launch, time, delay = traced["tap360"]
    assert launch[0] == pytest.approx(edges["tap0"][10])
    assert delay[:10] == pytest.approx(0.55e-9 + PERIOD)
    assert delay[10:20] == pytest.approx(0.55e-9 + PERIOD + 25e-12)
    launch, time, delay = traced["clk270"]
    assert delay[15] == pytest.approx(0.55e-9 + 0.75 * (PERIOD + 25e-12) + 0.12e-9)
    assert traced["clk0"][2] == pytest.approx(0.67e-9)


def test_chained_delays_refuse_a_missing_signal():
    edges = chain()
    del edges["clk270"]
    with pytest.raises(ValueError):
        band_moves.chained_delays(edges, PERIOD, edges["input"][10])
    edges = chain()
    edges["gate"] = edges["gate"][:0]
    with pytest.raises(ValueError):
        band_moves.chained_delays(edges, PERIOD, edges["input"][10])


# SETTLED DELAYS AND ERRORS
def cycles(line, count=64):
    """A line whose delay per tap0 edge is given, with clk_div edges every eight periods just after the
    tap0 edges 3, 11, 19, ..."""
    edges = chain(count=count, line=line)
    divided = edges["tap0"][3::8] + 0.3e-9
    return edges, divided


def test_settled_delay_and_errors_of_a_move_with_a_slow_first_edge():
    # the code steps 20 ps at the clk_div edge after tap0 edge 27, and the first two edges after it
    # leave 60 and 25 ps short of the new delay before they settle
    line = np.full(64, PERIOD)
    line[28:] += 20e-12
    line[28] -= 60e-12
    line[29] -= 25e-12
    edges, divided = cycles(line)
    traced = band_moves.chained_delays(edges, PERIOD, divided[0])
    settled = band_moves.settled_delays(*traced["tap360"], divided, PERIOD)
    assert settled[1] == pytest.approx(0.55e-9 + PERIOD)
    assert settled[3] == pytest.approx(0.55e-9 + PERIOD + 20e-12)
    rows = band_moves.edge_errors(*traced["tap360"], divided, settled)
    errors = dict(zip(np.round((rows[:, 1] - edges["tap0"][0]) / PERIOD).astype(int), rows[:, 3]))
    assert errors[28] == pytest.approx(-60.0, abs=1e-6)
    assert errors[29] == pytest.approx(-25.0, abs=1e-6)
    assert errors[30] == pytest.approx(0.0, abs=1e-6)
    # tap0 edge 27 is still in the line at the change, and its delay lies between the two codes
    assert errors[27] == pytest.approx(0.0, abs=1e-6)
    assert band_moves.worst(rows[:, 3]) == pytest.approx(-60.0, abs=1e-6)


def test_edge_in_the_line_at_the_change_is_judged_against_both_codes():
    # an edge that straddles the change but overshoots both codes counts by the nearer code
    line = np.full(64, PERIOD)
    line[28:] += 20e-12
    line[27] += 50e-12
    edges, divided = cycles(line)
    traced = band_moves.chained_delays(edges, PERIOD, divided[0])
    settled = band_moves.settled_delays(*traced["tap360"], divided, PERIOD)
    rows = band_moves.edge_errors(*traced["tap360"], divided, settled)
    errors = dict(zip(np.round((rows[:, 1] - edges["tap0"][0]) / PERIOD).astype(int), rows[:, 3]))
    assert errors[27] == pytest.approx(30.0, abs=1e-6)


def test_worst_keeps_the_sign_in_both_orders():
    assert band_moves.worst([3.0, -41.0, 40.0]) == -41.0
    assert band_moves.worst([41.0, -40.0, 3.0]) == 41.0
    with pytest.raises(ValueError):
        band_moves.worst([])
    with pytest.raises(ValueError):
        band_moves.worst([1.0, float("nan")])


def test_errors_need_a_settled_delay():
    edges, divided = cycles(np.full(64, PERIOD))
    traced = band_moves.chained_delays(edges, PERIOD, divided[0])
    with pytest.raises(ValueError):
        band_moves.edge_errors(*traced["tap360"], divided, np.full(divided.size - 1, np.nan))


# BANDS OF THE FINER SWEEP
def test_sweep_bands_hold_each_preset_and_the_band_it_moves_into():
    # the coarse table of LINE gives the move down from band 3 and the move up from band 1, both into band 2
    assert band_moves.sweep_bands(LINE, ["down", "up"]) == [1, 2, 3]
    assert band_moves.sweep_bands(LINE, ["down"]) == [2, 3]
    assert band_moves.sweep_bands(LINE, ["up"]) == [1, 2]


def test_sweep_bands_fail_without_a_preset():
    # every band ends below 1.25 ns, so no move fits the range
    with pytest.raises(ValueError, match="coarse sweep"):
        band_moves.sweep_bands(table([0.60, 0.70, 0.80]), ["up"])
