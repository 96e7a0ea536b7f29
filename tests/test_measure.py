import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T = 1.25e-9


# WAVEFORM FILES

def test_read_wrdata_columns():
    data = measure.read_wrdata(CASES / "wrdata_small.txt", ["v(tap360)", "i(vdd)"])
    assert set(data) == {"time", "v(tap360)", "i(vdd)"}
    assert data["time"] == pytest.approx([0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10])
    assert data["v(tap360)"] == pytest.approx([1.8, 1.35, 0.9, 0.45, 0, 0])
    assert data["i(vdd)"][2] == pytest.approx(-3e-3)


@pytest.mark.parametrize("name, columns, message", [
    ("no_such_file.txt", ["v(tap0)"], "cannot read"),
    ("wrdata_small.txt", ["v(tap90)"], "no column v\\(tap90\\)"),
    ("wrdata_short_row.txt", ["v(tap0)"], "line 7 has 2 fields"),
    ("wrdata_nan.txt", ["v(tap360)"], "line 4 holds NaN"),
    ("wrdata_garbled.txt", ["v(tap0)"], "not a number"),
    ("wrdata_repeated_time.txt", ["v(tap0)"], "wr_singlescale"),
    ("wrdata_header_only.txt", ["v(tap0)"], "0 data rows"),
])
def test_read_wrdata_bad_input(name, columns, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, columns)


# EDGES

def test_crossings_rise_and_fall():
    time = np.array([0, 1, 2, 3, 5, 6, 7]) * 1e-9
    values = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8])
    assert measure.crossings(time, values, 0.9, "rise") == pytest.approx([1.5e-9, 6.5e-9])
    assert measure.crossings(time, values, 0.9, "fall") == pytest.approx([4e-9])
    assert measure.crossings(time, values, 0.45, "rise") == pytest.approx([1.25e-9, 6.25e-9])


def test_crossings_ringing_gives_one_edge():
    time = np.arange(7) * 1e-9
    values = np.array([0, 0.95, 0.88, 1.8, 0.87, 1.8, 1.8])
    assert measure.crossings(time, values, 0.9, "rise") == pytest.approx([0.9 / 0.95 * 1e-9])
    assert len(measure.crossings(time, values, 0.9, "rise", hysteresis=1e-3)) == 3


def test_crossings_bad_input():
    time = np.arange(4) * 1e-9
    with pytest.raises(ValueError, match="NaN"):
        measure.crossings(time, [0, np.nan, 1.8, 0], 0.9, "rise")
    with pytest.raises(ValueError, match="samples"):
        measure.crossings(time, [0, 1.8, 0], 0.9, "rise")
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(time, [0, 1.8, 0, 0], 0.9, "rising")


# STATIC PHASE ERROR

def line_edges(offsets_s):
    tap0 = 0.2e-9 + T * np.arange(len(offsets_s))
    return tap0, tap0 + T + np.asarray(offsets_s)


@pytest.mark.parametrize("offset", [20e-12, -20e-12])
def test_static_phase_error_sign(offset):
    tap0, tap360 = line_edges([offset] * 12)
    assert measure.static_phase_error_ps(tap0, tap360, T, 2, 10) == pytest.approx(20, abs=1e-6)


def test_static_phase_error_mean_and_window():
    offsets = [100e-12] * 4 + [30e-12, -10e-12] * 4
    tap0, tap360 = line_edges(offsets)
    assert measure.static_phase_error_ps(tap0, tap360, T, 4, 8) == pytest.approx(10, abs=1e-6)


def test_static_phase_error_bad_input():
    tap0, tap360 = line_edges([0] * 6)
    with pytest.raises(ValueError, match="window needs 8"):
        measure.static_phase_error_ps(tap0, tap360, T, 2, 6)
    with pytest.raises(ValueError, match="not after"):
        measure.static_phase_error_ps(tap0, tap0 - 10e-12, T, 0, 6)


# PHASE ERROR PER DIVIDED CYCLE

def test_cycle_phase_error_sign_and_grouping():
    offsets = [20e-12] * 8 + [-20e-12] * 8 + [5e-12, -3e-12] * 4
    tap0, tap360 = line_edges(offsets)
    bounds = tap0[0] - 0.1e-9 + 8 * T * np.arange(4)
    assert measure.cycle_phase_error_ps(tap0, tap360, T, bounds) == pytest.approx([20, -20, 1], abs=1e-6)


def test_cycle_phase_error_bad_input():
    tap0, tap360 = line_edges([0] * 8)
    with pytest.raises(ValueError, match="no tap0 edge"):
        measure.cycle_phase_error_ps(tap0, tap360, T, [0, 0.1e-9, 20e-9])
    with pytest.raises(ValueError, match="no tap360 edge"):
        measure.cycle_phase_error_ps(tap0, tap360[:5], T, [0, 20e-9])
    with pytest.raises(ValueError, match="not after"):
        measure.cycle_phase_error_ps(tap0, tap0 - 10e-12, T, [0, 20e-9])


def test_cycle_detector_error_follows_a_period_step():
    # 16 edges at 1.25 ns, then 16 at 1.29 ns, with a line delay of 1.27 ns throughout
    periods = [1.25e-9] * 16 + [1.29e-9] * 16
    tap0 = np.concatenate(([1e-9], 1e-9 + np.cumsum(periods)))
    tap360 = tap0 + 1.27e-9
    starts = tap0[[0, 8, 16, 24]] - 0.1e-9
    windows = np.column_stack([starts, starts + 5.5 * np.array([1.25e-9, 1.25e-9, 1.29e-9, 1.29e-9])])
    errors = measure.cycle_detector_error_ps(tap0, tap360, windows)
    assert errors == pytest.approx([20, 20, -20, -20], abs=1e-6)
    early = measure.cycle_detector_error_ps(tap0, tap0 + 1.23e-9, windows)
    assert early == pytest.approx([-20, -20, -60, -60], abs=1e-6)


def test_cycle_detector_error_bad_input():
    tap0, tap360 = line_edges([0] * 8)
    with pytest.raises(ValueError, match="no tap0 edge"):
        measure.cycle_detector_error_ps(tap0, tap360, [[0, 0.1e-9]])
    with pytest.raises(ValueError, match="no next tap0 edge"):
        measure.cycle_detector_error_ps(tap0, tap360, [[0, tap0[-1] + 1e-12]])
    with pytest.raises(ValueError, match="not after"):
        measure.cycle_detector_error_ps(tap0, tap0 - 10e-12, [[0, 5e-9]])
    with pytest.raises(ValueError, match="pairs"):
        measure.cycle_detector_error_ps(tap0, tap360, [0, 5e-9])
    with pytest.raises(ValueError, match="start before its stop"):
        measure.cycle_detector_error_ps(tap0, tap360, [[5e-9, 1e-9]])
    with pytest.raises(ValueError, match="not numeric"):
        measure.cycle_detector_error_ps(["a"], tap360, [[0, 5e-9]])


# CODES

def code_waveform():
    time = np.linspace(0, 20e-9, 201)
    code = np.where(time < 10e-9, 1, 3)
    bits = np.array([np.where(code > k, 1.2, 0.0) for k in range(4)])
    return time, bits


def test_codes_at():
    time, bits = code_waveform()
    assert list(measure.codes_at([5e-9, 15e-9], time, bits, 1.8)) == [1, 3]
    assert list(measure.codes_at([5e-9, 15e-9], time, bits, 3.0)) == [0, 0]


def test_codes_at_bad_input():
    time, bits = code_waveform()
    bits[1] = np.where(time < 10e-9, 1.2, 0.0)
    bits[0] = 0.0
    with pytest.raises(ValueError, match="not a thermometer"):
        measure.codes_at([5e-9], time, bits, 1.8)
    with pytest.raises(ValueError, match="outside"):
        measure.codes_at([25e-9], time, bits, 1.8)


def test_lock_cycles():
    codes = [20, 22, 24, 26, 28, 27, 30] + [28, 27] * 8
    assert measure.lock_cycles(codes) == 7
    assert measure.lock_cycles([31, 30] + [28, 29] * 8) == 1


def test_lock_cycles_bad_input():
    with pytest.raises(ValueError, match="need 16"):
        measure.lock_cycles(list(range(20)) + [20] * 10)
    with pytest.raises(ValueError, match="NaN"):
        measure.lock_cycles([1, 2, np.nan] + [3] * 16)


def test_dither_codes():
    codes = [10, 12, 14] + [15, 16] * 8 + [17]
    assert measure.dither_codes(codes, 3) == 2
    assert measure.dither_codes(codes, 4) == 3
    assert measure.dither_codes(codes, 0, window=4) == 4
    with pytest.raises(ValueError, match="need 16"):
        measure.dither_codes(codes, 5)


# JITTER

def test_dj_pp():
    ref = T * np.arange(20)
    jitter = np.array([0, 8, -12, 3] * 4) * 1e-12
    out = 0.3e-9 + T * np.arange(2, 18) + jitter
    assert measure.dj_pp_ps(out, ref, T, 0, 16) == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("position", [0, -1])
def test_dj_pp_worst_first_and_last(position):
    ref = T * np.arange(20)
    jitter = np.zeros(12)
    jitter[position] = 15e-12
    out = 0.3e-9 + T * np.arange(3, 15) + jitter
    assert measure.dj_pp_ps(out, ref, T, 1, 10) == pytest.approx(0, abs=1e-6)
    window = (0, 11) if position == 0 else (1, 11)
    assert measure.dj_pp_ps(out, ref, T, *window) == pytest.approx(15, abs=1e-6)


def test_dj_pp_across_wrap():
    ref = T * np.arange(20)
    out = T * np.arange(2, 18) + np.array([-5, 5] * 8) * 1e-12
    assert measure.dj_pp_ps(out, ref, T, 0, 16) == pytest.approx(10, abs=1e-6)


def test_dj_pp_bad_input():
    ref = T * np.arange(1, 20)
    out = 0.3e-9 + T * np.arange(10)
    with pytest.raises(ValueError, match="window needs 12"):
        measure.dj_pp_ps(out, ref, T, 2, 10)
    with pytest.raises(ValueError, match="before the first source edge"):
        measure.dj_pp_ps(out, ref, T, 0, 5)


# POWER

def test_average_power():
    time = np.array([0, 4]) * 1e-9
    current = np.array([0, 4e-3])
    assert measure.average_power_mw(time, current, 1.8, 1e-9, 3e-9) == pytest.approx(3.6)
    assert measure.average_power_mw(time, current, 1.8, 0, 2e-9) == pytest.approx(1.8)
    assert measure.average_power_mw(time, current, 0.9, 0, 4e-9) == pytest.approx(1.8)


def test_average_power_bad_input():
    time = np.array([0, 1, 2]) * 1e-9
    with pytest.raises(ValueError, match="sign"):
        measure.average_power_mw(time, [-1e-3, -1e-3, -1e-3], 1.8, 0, 2e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.average_power_mw(time, [1e-3, 1e-3, 1e-3], 1.8, 0, 3e-9)
    with pytest.raises(ValueError, match="NaN"):
        measure.average_power_mw(time, [1e-3, np.nan, 1e-3], 1.8, 0, 2e-9)


# LINE TABLE

def line_table(starts_ns, steps_ps, codes=(0, 1, 2, 31, 32, 62, 63)):
    band, code, delay = [], [], []
    for b, (start, step) in enumerate(zip(starts_ns, steps_ps)):
        for c in codes:
            band.append(b)
            code.append(c)
            delay.append(start + step * 1e-3 * c)
    return band, code, delay


@pytest.mark.parametrize("starts, overlap", [
    ([1.0, 1.25, 1.55], 3),
    ([1.0, 1.3, 1.55], 3),
    ([1.0, 1.25, 1.35], 13),
    ([1.0, 1.35, 1.6], -7),
])
def test_line_overlap(starts, overlap):
    figures = measure.line_figures(*line_table(starts, [5, 5, 5]))
    assert figures["band_overlap_codes"] == pytest.approx(overlap)


def test_line_range():
    figures = measure.line_figures(*line_table([1.0, 1.25, 1.55], [5, 5, 5]))
    assert figures["line_min_ns"] == pytest.approx(1.0)
    assert figures["line_max_ns"] == pytest.approx(1.55 + 0.315)


def test_line_range_inside_bands():
    band, code, delay = line_table([1.0, 1.25, 1.55], [5, 5, 5])
    delay[3] = 3.0
    delay[-4] = 0.9
    figures = measure.line_figures(band, code, delay)
    assert figures["line_min_ns"] == pytest.approx(0.9)
    assert figures["line_max_ns"] == pytest.approx(3.0)


@pytest.mark.parametrize("starts, steps, largest", [
    ([0.6, 1.0, 1.2], [9, 5, 7], 7),
    ([0.6, 1.0, 1.2], [9, 7, 5], 7),
])
def test_line_fine_step_max(starts, steps, largest):
    figures = measure.line_figures(*line_table(starts, steps))
    assert figures["fine_step_max_ps"] == pytest.approx(largest)


@pytest.mark.parametrize("steps", [[4, 6, 5], [5, 6, 4]])
def test_line_fine_step_min(steps):
    figures = measure.line_figures(*line_table([1.0, 1.25, 1.55], steps))
    assert figures["fine_step_min_ps"] == pytest.approx(4)


@pytest.mark.parametrize("dip_band", [0, 2])
def test_line_non_monotonic(dip_band):
    band, code, delay = line_table([1.0, 1.25, 1.55], [5, 6, 5])
    delay[band.index(dip_band) + 2] -= 0.008
    assert measure.line_figures(band, code, delay)["fine_step_min_ps"] == pytest.approx(-3)


def test_line_bad_input():
    band, code, delay = line_table([1.0, 1.25], [5, 5])
    with pytest.raises(ValueError, match="given twice"):
        measure.line_figures(band + [0], code + [31], delay + [1.2])
    with pytest.raises(ValueError, match="lacks code 0 or code 63"):
        measure.line_figures(band[:-1], code[:-1], delay[:-1])
    with pytest.raises(ValueError, match="fewer than two codes"):
        measure.line_figures(band + [2], code + [0], delay + [1.5])
    with pytest.raises(ValueError, match="NaN"):
        measure.line_figures(band, code, delay[:-1] + [np.nan])
    with pytest.raises(ValueError, match="within 1.25 to 2.5 ns"):
        measure.line_figures(*line_table([0.5, 0.6], [5, 5]))


# MODEL HEADER SUPPLY
def test_header_vdd_reads_the_corner_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.71\n")
    assert measure.header_vdd(header) == pytest.approx(1.71)


def test_header_vdd_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        measure.header_vdd(tmp_path / "absent.spice")
    (tmp_path / "none.spice").write_text(".temp 27\n")
    with pytest.raises(ValueError):
        measure.header_vdd(tmp_path / "none.spice")
    (tmp_path / "bad.spice").write_text(".param vdd={supply}\n")
    with pytest.raises(ValueError):
        measure.header_vdd(tmp_path / "bad.spice")
