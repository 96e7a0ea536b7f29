import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector_offset  # noqa: E402


def rows(skews, pattern):
    value = {"1": True, "0": False, "x": None}
    return [{"tap_skew_ps": skew, "det_skew_ps": skew, "early": value[mark]} for skew, mark in zip(skews, pattern)]


def test_flip_brackets_the_edge():
    last_early, first_late, unresolved = detector_offset._flip(rows([-2, -1, 0, 1, 2], "11000"), 1.0)
    assert (last_early, first_late, unresolved) == (-1, 0, 0)


def test_flip_moves_with_the_offset():
    # a flip 20 ps later must read 20 ps later, not at the ramp's middle
    assert detector_offset._flip(rows([18, 19, 20, 21, 22], "11100"), 1.0)[:2] == (20, 21)
    assert detector_offset._flip(rows([-22, -21, -20, -19, -18], "11100"), 1.0)[:2] == (-20, -19)


def test_flip_with_chatter_in_both_orders():
    assert detector_offset._flip(rows([-2, -1, 0, 1, 2], "10100"), 1.0)[:2] == (0, -1)
    assert detector_offset._flip(rows([-2, -1, 0, 1, 2], "11010"), 1.0)[:2] == (1, 0)


def test_flip_counts_unresolved_at_the_edge():
    assert detector_offset._flip(rows([-2, -1, 0, 1, 2], "11x00"), 1.0)[2] == 1


def test_flip_refuses_a_reversed_ramp():
    with pytest.raises(RuntimeError):
        detector_offset._flip(rows([-2, -1, 0, 1, 2], "00111"), 1.0)


def test_flip_refuses_unresolved_far_from_the_edge():
    with pytest.raises(RuntimeError):
        detector_offset._flip(rows([-4, -3, -2, -1, 0, 1, 2, 3], "1x110000"), 0.5)


def test_missing_measure_fails():
    with pytest.raises(RuntimeError):
        detector_offset._require({"tap0_0": 1e-9}, "tap360_0", "log")


# HISTORY CHECK
def point(skew, early, late):
    value = {"1": True, "0": False, "x": None}
    return skew, [value[mark] for mark in early], [value[mark] for mark in late]


def test_history_band_is_zero_without_memory():
    points = [point(-0.25, "1111", "1111"), point(0.0, "0000", "0000"), point(0.25, "0000", "0000")]
    assert detector_offset.history_band(points, 0.125) == 0.0


def test_history_band_spans_alternating_and_held_points():
    points = [point(-1.0, "1111", "1111"), point(-0.75, "0101", "1010"), point(-0.5, "0000", "1111"),
              point(-0.25, "0101", "0101"), point(0.0, "0000", "0000")]
    assert detector_offset.history_band(points, 0.25) == pytest.approx(0.75)
    assert detector_offset.history_band(points[::-1], 0.25) == pytest.approx(0.75)


def test_history_band_of_one_point_is_one_step():
    points = [point(-0.5, "1111", "1111"), point(-0.375, "0000", "1111"), point(-0.25, "0000", "0000")]
    assert detector_offset.history_band(points, 0.125) == pytest.approx(0.125)


def test_history_band_counts_unresolved_decisions():
    points = [point(-0.5, "1111", "1111"), point(-0.25, "11x1", "1111"), point(0.0, "0000", "0000")]
    assert detector_offset.history_band(points, 0.25) == pytest.approx(0.25)


def test_history_band_refuses_missing_decisions():
    with pytest.raises(RuntimeError):
        detector_offset.history_band([], 0.25)
    with pytest.raises(RuntimeError):
        detector_offset.history_band([point(0.0, "", "0000")], 0.25)


# TAP LOAD PORTS
def test_tap_load_line_follows_the_cell(tmp_path):
    old = tmp_path / "old.spice"
    old.write_text(".subckt renquad_tap_load tap out det aux vdd vss\n.ends\n")
    assert detector_offset.tap_load_line("x0", "t", "o", "d", "a", old) == "x0 t o d a vdd vss renquad_tap_load"


def test_tap_load_line_holds_the_trim_at_the_middle_code(tmp_path):
    new = tmp_path / "new.spice"
    new.write_text(".subckt renquad_tap_load tap trim_0 trim_1 trim_2\n+ trim_3 trim_4 out det aux vdd vss\n.ends\n")
    line = detector_offset.tap_load_line("x0", "t", "o", "d", "a", new).split()
    assert line[1:7] == ["t", "vss", "vss", "vss", "vss", "vdd"]
    assert line[7:] == ["o", "d", "a", "vdd", "vss", "renquad_tap_load"]


def test_tap_load_line_refuses_unknown_ports_and_a_missing_cell(tmp_path):
    odd = tmp_path / "odd.spice"
    odd.write_text(".subckt renquad_tap_load tap bias out det aux vdd vss\n.ends\n")
    with pytest.raises(RuntimeError):
        detector_offset.tap_load_line("x0", "t", "o", "d", "a", odd)
    none = tmp_path / "none.spice"
    none.write_text(".subckt renquad_detector clk data en early vdd vss\n.ends\n")
    with pytest.raises(RuntimeError):
        detector_offset.tap_load_line("x0", "t", "o", "d", "a", none)


def test_offset_deck_enables_the_detector(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt renquad_tap_load tap out det aux vdd vss\n.ends\n")
    deck = detector_offset._deck("header.spice", cells, [0.0, 1.0])
    assert "x_detector det0 det360 vdd early vdd vss renquad_detector" in deck.splitlines()
    assert ".meas tran tap_skew_1 trig v(tap0) val='vdd/2' rise=5 targ v(tap360) val='vdd/2' rise=5" in deck


# REFERENCE WAKE
def wake_wave(tau_s, start_v, final_v=0.9, en_at_s=2e-9, stop_s=800e-9, points=20000):
    time = np.linspace(0.0, stop_s, points)
    en = np.clip((time - en_at_s) / 50e-12 + 0.5, 0.0, 1.0) * 1.8
    reference = np.where(time < en_at_s, 1.8, final_v + (start_v - final_v) * np.exp(-(time - en_at_s) / tau_s))
    return time, reference, en


def test_settling_of_a_known_exponential():
    # 100 mV off, 10 ns time constant: within 10 mV after 10 ns times ln 10
    time, reference, en = wake_wave(10e-9, 1.0)
    settle, final = detector_offset.settling(time, reference, en, 1.8)
    assert settle == pytest.approx(10e-9 * np.log(10), rel=0.01)
    assert final == pytest.approx(0.9, abs=1e-6)


def test_settling_from_below_and_within_tolerance_at_once():
    time, reference, en = wake_wave(20e-9, 0.84)
    assert detector_offset.settling(time, reference, en, 1.8)[0] == pytest.approx(20e-9 * np.log(6), rel=0.01)
    time, reference, en = wake_wave(1e-9, 0.905)
    settle = detector_offset.settling(time, reference, en, 1.8)[0]
    assert settle < 1e-10


def test_settling_refuses_a_run_that_is_too_short_or_never_enabled():
    time, reference, en = wake_wave(100e-9, 1.0, stop_s=200e-9)
    with pytest.raises(RuntimeError):
        detector_offset.settling(time, reference, en, 1.8)
    time, reference, en = wake_wave(10e-9, 1.0)
    with pytest.raises(RuntimeError):
        detector_offset.settling(time, reference, np.zeros_like(en), 1.8)


def test_settling_refuses_garbled_waves():
    time, reference, en = wake_wave(10e-9, 1.0)
    with pytest.raises(RuntimeError):
        detector_offset.settling(time[:-1], reference, en, 1.8)
    broken = reference.copy()
    broken[500] = np.nan
    with pytest.raises(RuntimeError):
        detector_offset.settling(time, broken, en, 1.8)
    with pytest.raises(RuntimeError):
        detector_offset.settling(time[::-1], reference, en, 1.8)


# MISMATCH SAMPLES
def kit(tmp_path):
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib tt\n.param MC_MM_SWITCH=0\n.include models.spice\n.endl tt\n"
                       ".lib tt_mm\n.param MC_MM_SWITCH=1\n.include models.spice\n.lib extra.spice caps\n.endl tt_mm\n")
    (tmp_path / "extra.spice").write_text(".lib caps\n.include caps.spice\n.endl caps\n")
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.include somewhere.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    return library, header


def test_mismatch_header_takes_the_mm_section_and_the_seed(tmp_path):
    library, header = kit(tmp_path)
    lines = detector_offset.mismatch_header(header, library, "tt", 5).splitlines()
    assert lines == [".param MC_MM_SWITCH=1", f".include {tmp_path / 'models.spice'}",
                     f".include {tmp_path / 'caps.spice'}", ".option seed=5", ".temp 27", ".param vdd=1.8"]


def test_mismatch_header_refuses_a_missing_section_or_supply(tmp_path):
    library, header = kit(tmp_path)
    with pytest.raises(RuntimeError):
        detector_offset.mismatch_header(header, library, "nokit", 1)
    header.write_text(".temp 27\n")
    with pytest.raises(RuntimeError):
        detector_offset.mismatch_header(header, library, "tt", 1)


def test_mismatch_summary_takes_the_largest_magnitude_in_both_orders():
    offsets = {1: 1.0, 2: -3.5, 3: 2.0, 4: 0.5}
    summary = detector_offset.mismatch_summary(offsets)
    assert (summary["worst_ps"], summary["worst_seed"]) == (3.5, 2)
    reversed_order = dict(reversed(list(offsets.items())))
    assert detector_offset.mismatch_summary(reversed_order)["worst_seed"] == 2
    assert summary["sigma_ps"] == pytest.approx(np.std([1.0, -3.5, 2.0, 0.5], ddof=1))


def test_mismatch_summary_refuses_too_few_or_broken_samples():
    with pytest.raises(RuntimeError):
        detector_offset.mismatch_summary({1: 0.5})
    with pytest.raises(RuntimeError):
        detector_offset.mismatch_summary({1: 0.5, 2: float("nan")})


# PHASE ERROR ESTIMATE
def test_phase_error_estimate_adds_offset_half_step_and_three_sigma():
    assert detector_offset.phase_error_estimate(-2.0, 1.0, 2.8) == pytest.approx(7.8)
    assert detector_offset.phase_error_estimate(2.0, 1.0, 2.8) == pytest.approx(7.8)
    assert detector_offset.phase_error_estimate(0.0, 2.0) == pytest.approx(8.8)


def test_phase_error_estimate_refuses_broken_figures():
    with pytest.raises(RuntimeError):
        detector_offset.phase_error_estimate(float("nan"), 1.0)
    with pytest.raises(RuntimeError):
        detector_offset.phase_error_estimate(1.0, -1.0)


def _ramp(flip_ps, names):
    def fake(header_path, netlist_path, workdir, name, offsets_ps, timeout_s=None):
        names.append(name)
        limit = flip_ps(name)
        return [{"tap_skew_ps": skew, "det_skew_ps": skew, "early": skew < limit} for skew in offsets_ps]
    return fake


def test_offset_retries_a_fine_ramp_that_misses_the_flip(monkeypatch, tmp_path):
    names = []
    flips = {"coarse": 7.5, "fine": 1e9, "wide": 12.1}
    monkeypatch.setattr(detector_offset, "decisions",
                        _ramp(lambda name: flips[name.rsplit("_", 1)[-1]], names))
    found = detector_offset.offset("h", "n", tmp_path, "seed6", span_ps=20.0)
    assert names == ["detector_offset_seed6_coarse", "detector_offset_seed6_fine", "detector_offset_seed6_fine_wide"]
    assert found["detector_offset_ps"] == pytest.approx(12.125)


def test_offset_takes_the_first_fine_ramp_when_it_brackets(monkeypatch, tmp_path):
    names = []
    monkeypatch.setattr(detector_offset, "decisions", _ramp(lambda name: -3.1, names))
    found = detector_offset.offset("h", "n", tmp_path, "tt", span_ps=20.0)
    assert names == ["detector_offset_tt_coarse", "detector_offset_tt_fine"]
    assert found["detector_offset_ps"] == pytest.approx(-3.125)


def test_offset_fails_when_the_wide_ramp_misses_too(monkeypatch, tmp_path):
    flips = {"coarse": 7.5, "fine": 1e9, "wide": 1e9}
    monkeypatch.setattr(detector_offset, "decisions", _ramp(lambda name: flips[name.rsplit("_", 1)[-1]], []))
    with pytest.raises(RuntimeError, match="early to not early"):
        detector_offset.offset("h", "n", tmp_path, "seed6", span_ps=20.0)
