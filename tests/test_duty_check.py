import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty_check  # noqa: E402
import line_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 1.25e-9
DELAY = 1.2e-9
EDGE = 20e-12
LAUNCHES = [2e-9 + n * PERIOD for n in range(3)]


def pulses(time, rises, high):
    """Trapezoid pulse train, each pulse rising at one of rises and high for high seconds at mid-swing."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - high) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def line(high0=0.5e-9, high360=0.5e-9, shifts=(0.0, 0.0, 0.0), stuck360=None):
    """Taps of a line: tap0 rises 0.3 ns after each source edge, the quarter taps at their quarters of
    DELAY plus a shift in quarters of DELAY, tap360 after DELAY."""
    time = np.arange(0, 9e-9, 1e-12)
    starts = [0.3e-9 + n * PERIOD for n in range(7)]
    wave = {"time": time, "tap0": pulses(time, starts, high0)}
    for quarter, tap in enumerate(("tap90", "tap180", "tap270"), start=1):
        offset = (quarter + shifts[quarter - 1]) * DELAY / 4
        wave[tap] = pulses(time, [s + offset for s in starts], high0)
    wave["tap360"] = pulses(time, [s + DELAY for s in starts], high360)
    if stuck360 is not None:
        wave["tap360"] = np.full_like(time, stuck360)
    return wave


def figures(wave):
    return duty_check.case_figures(wave, VDD / 2, LAUNCHES, PERIOD, DELAY)


# HIGH TIME
def test_high_time_of_a_square_wave():
    time = np.arange(0, 4e-9, 1e-12)
    wave = pulses(time, [0.5e-9, 1.75e-9, 3.0e-9], 0.4e-9)
    assert duty_check.high_time(time, wave, VDD / 2, 1.5e-9, 2.75e-9) == pytest.approx(0.4e-9, abs=1e-12)


def test_high_time_outside_the_waveform_raises():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        duty_check.high_time(time, np.zeros_like(time), VDD / 2, 3.5e-9, 4.5e-9)


# KNOWN ANSWERS
def test_clean_line_reads_zero():
    result = figures(line())
    assert result["duty_high_error_ps"] == pytest.approx(0, abs=1)
    assert result["tap_order_error_pct"] == pytest.approx(0, abs=0.2)
    assert result["missing_pulses"] == 0


@pytest.mark.parametrize("high360", [0.56e-9, 0.44e-9])
def test_duty_error_either_sign(high360):
    result = figures(line(high360=high360))
    assert result["duty_high_error_ps"] == pytest.approx(60, abs=1)


def test_quarter_shift_in_percent_of_a_quarter():
    result = figures(line(shifts=(0.0, 0.08, 0.0)))
    assert result["tap_order_error_pct"] == pytest.approx(8, abs=0.3)


def test_late_and_early_taps_both_count():
    result = figures(line(shifts=(-0.05, 0.0, 0.12)))
    assert result["tap_order_error_pct"] == pytest.approx(12, abs=0.3)


def test_tap_on_the_wrong_edge_fails():
    # tap90 follows tap0's falling edge, as behind an inverting stage
    result = figures(line(shifts=(0.5e-9 / (DELAY / 4), 0.0, 0.0)))
    assert result["tap_order_error_pct"] > 100 or result["missing_pulses"] > 0


def test_swapped_edges_at_tap360():
    wave = line()
    wave["tap360"] = VDD - wave["tap360"]
    result = figures(wave)
    assert result["duty_high_error_ps"] == pytest.approx(250, abs=2)


# MISSING PULSES
@pytest.mark.parametrize("level, error_ps", [(0.0, 500), (VDD, 750)])
def test_stuck_tap360(level, error_ps):
    result = figures(line(stuck360=level))
    assert result["missing_pulses"] == 3
    assert result["duty_high_error_ps"] == pytest.approx(error_ps, abs=2)
    assert result["tap_order_error_pct"] is None


def test_no_tap0_edge_counts_every_tap():
    wave = line()
    wave["tap0"] = np.zeros_like(wave["time"])
    result = figures(wave)
    assert result["missing_pulses"] == 3 * 5
    assert result["duty_high_error_ps"] is None


# WORST OF THE CASES
def case(duty_ps, order_pct, missing=0):
    return {"duty_high_error_ps": duty_ps, "tap_order_error_pct": order_pct, "missing_pulses": missing}


@pytest.mark.parametrize("results", [[case(20, 3), case(80, 1, 2)], [case(80, 1, 2), case(20, 3)]])
def test_worst_in_either_order(results):
    assert duty_check.worst(results) == {"duty_high_error_ps": 80, "tap_order_error_pct": 3, "missing_pulses": 2}


def test_worst_without_any_measure_raises():
    with pytest.raises(duty_check.DutyError):
        duty_check.worst([case(None, None, 5), case(None, None, 5)])


# CASES FROM THE LINE TABLE
def test_cases_take_the_band_that_locks():
    table = {"band": [], "code": [], "delay_ns": []}
    for band, (low, high) in enumerate([(1.0, 1.3), (1.15, 1.5), (2.0, 2.6), (2.3, 2.99)]):
        for code in (0, 63):
            table["band"].append(band)
            table["code"].append(code)
            table["delay_ns"].append(low if code == 0 else high)
    found = duty_check.cases(table, "tt")
    assert [(c["period_ns"], c["duty"], c["band"]) for c in found] == [
        (1.25, 0.4, 1), (1.25, 0.6, 1), (2.5, 0.4, 3), (2.5, 0.6, 3)]
    assert found[0]["expected_ns"] == pytest.approx(1.25, abs=0.01)


def test_cases_without_a_lock_band_raise():
    table = {"band": [0, 0], "code": [0, 63], "delay_ns": [1.5, 1.9]}
    with pytest.raises(ValueError):
        duty_check.cases(table, "tt")


# WAVEFORM FILES
def test_garbled_waveform_file_fails():
    with pytest.raises(duty_check.DutyError):
        duty_check.read_wave(CASES / "duty_garbled.txt")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(duty_check.DutyError):
        duty_check.read_wave(tmp_path / "absent.txt")


def test_waveform_file_without_a_tap_fails():
    with pytest.raises(duty_check.DutyError):
        duty_check.read_wave(CASES / "duty_no_tap360.txt")


def test_waveform_file_reads():
    wave, level = duty_check.read_wave(CASES / "duty_small.txt")
    assert level == pytest.approx(0.9)
    assert list(wave) == ["time", "tap0", "tap90", "tap180", "tap270", "tap360"]
    assert wave["tap360"][2] == pytest.approx(1.8)


# LOCK BANDS FROM THE COARSE SWEEP
def coarse(factor):
    """Ends of the coarse sweep at tt (run c25b), every delay scaled by factor."""
    ends = line_sweep.coarse_ends(line_sweep.read_table(CASES / "coarse_table_tt.csv"))
    return {band: (low * factor, high * factor) for band, (low, high) in ends.items()}


@pytest.mark.parametrize("factor, bands", [(1.0, [3, 4, 7, 8]), (0.65, [6, 7, 8, 9]), (1.3, [1, 2, 6, 7])])
def test_lock_bands_hold_each_period_nearest_mid_range(factor, bands):
    # a name-scaled table gave bands 4, 5, 8 and 9 at ff and 0, 1, 5 and 6 at ss or an unknown name
    assert duty_check.lock_bands(coarse(factor)) == bands


def test_lock_bands_fail_where_no_band_reaches_a_period():
    with pytest.raises(line_sweep.SweepError, match="2.5 ns"):
        duty_check.lock_bands(coarse(0.6))


def test_lock_codes_span_the_band():
    assert duty_check.LOCK_CODES[0] == 0 and duty_check.LOCK_CODES[-1] == 63


def test_lock_table_missing_input_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing input"):
        duty_check.lock_table(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "line", "tt")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        duty_check.main()
