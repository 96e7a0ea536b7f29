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

def line_table(starts_ns, steps_ps, codes=measure.STEP_CODES):
    band, code, delay = [], [], []
    for b, (start, step) in enumerate(zip(starts_ns, steps_ps)):
        for c in codes:
            band.append(b)
            code.append(c)
            delay.append(start + step * 1e-3 * c)
    return band, code, delay


def set_delay(table, band, code, delay_ns):
    bands, codes, delays = table
    for i, (b, c) in enumerate(zip(bands, codes)):
        if (b, c) == (band, code):
            delays[i] = delay_ns
            return table
    raise KeyError((band, code))


@pytest.mark.parametrize("starts, overlap", [
    ([1.0, 1.25, 1.55], 3),
    ([1.0, 1.3, 1.55], 3),
    ([1.0, 1.25, 1.35], 13),
    ([1.0, 1.35, 1.6], -7),
])
def test_line_overlap(starts, overlap):
    figures = measure.line_figures(*line_table(starts, [5, 5, 5]))
    assert figures["band_overlap_codes"] == pytest.approx(overlap)


def test_line_overlap_follows_the_middle_codes():
    # Codes 31 to 33 of band 0 sit 50 ps above the straight line, so band 1's code 0 (1.2 ns) is
    # reached at code 30.26 instead of code 40 on the straight line from code 2 to 61.
    table = line_table([1.0, 1.2], [5, 5])
    for code in (31, 32, 33):
        set_delay(table, 0, code, 1.0 + 0.005 * code + 0.05)
    figures = measure.line_figures(*table)
    assert figures["band_overlap_codes"] == pytest.approx(63 - (2 + 0.19 / 0.195 * 29), abs=1e-6)


def test_line_range():
    figures = measure.line_figures(*line_table([1.0, 1.25, 1.55], [5, 5, 5]))
    assert figures["line_min_ns"] == pytest.approx(1.0)
    assert figures["line_max_ns"] == pytest.approx(1.55 + 0.315)


def test_line_range_inside_bands():
    table = line_table([1.0, 1.25, 1.55], [5, 5, 5])
    set_delay(table, 0, 31, 3.0)
    set_delay(table, 2, 32, 0.9)
    figures = measure.line_figures(*table)
    assert figures["line_min_ns"] == pytest.approx(0.9)
    assert figures["line_max_ns"] == pytest.approx(3.0)


@pytest.mark.parametrize("starts, steps, largest", [
    ([0.6, 1.0, 1.2], [9, 5, 7], 7),
    ([0.6, 1.0, 1.2], [9, 7, 5], 7),
])
def test_line_fine_step_max(starts, steps, largest):
    figures = measure.line_figures(*line_table(starts, steps))
    assert figures["fine_step_max_ps"] == pytest.approx(largest)


# Band 1's step from code 0 to 1 and band 2's from 62 to 63 are 17 and 15 ps. Both steps are out of
# the window entirely in the first case, have one delay inside it in the second (1.24 to 1.257 ns,
# 2.49 to 2.505 ns) and both delays inside in the third. The other steps are 3 ps.
@pytest.mark.parametrize("delays, largest", [
    ({(1, 0): 1.10, (1, 1): 1.117, (2, 62): 2.55, (2, 63): 2.565}, 3),
    ({(1, 0): 1.24, (1, 1): 1.257, (2, 62): 2.49, (2, 63): 2.505}, 17),
    ({(1, 0): 1.26, (1, 1): 1.277, (2, 62): 2.40, (2, 63): 2.415}, 17),
])
def test_line_fine_step_window_counts_one_delay_inside(delays, largest):
    table = line_table([1.0, 1.3, 2.2], [3, 3, 3])
    for (band, code), delay in delays.items():
        set_delay(table, band, code, delay)
    # the rest of each band follows its own ends, so that only the planted steps are large
    set_delay(table, 1, 2, delays[(1, 1)] + 0.003)
    set_delay(table, 2, 61, delays[(2, 62)] - 0.003)
    figures = measure.line_figures(*table)
    assert figures["fine_step_max_ps"] == pytest.approx(largest, abs=1e-6)


@pytest.mark.parametrize("order", [(17, 15), (15, 17)])
def test_line_fine_step_window_worst_in_either_order(order):
    table = line_table([1.0, 1.6, 2.2], [3, 3, 3])
    first, second = order
    set_delay(table, 0, 62, 1.24)
    set_delay(table, 0, 63, 1.24 + first * 1e-3)
    set_delay(table, 2, 0, 2.49)
    set_delay(table, 2, 1, 2.49 + second * 1e-3)
    set_delay(table, 2, 2, 2.49 + second * 1e-3 + 0.003)
    figures = measure.line_figures(*table)
    assert figures["fine_step_max_ps"] == pytest.approx(17, abs=1e-6)


@pytest.mark.parametrize("steps", [[4, 6, 5], [5, 6, 4]])
def test_line_fine_step_min(steps):
    figures = measure.line_figures(*line_table([1.0, 1.25, 1.55], steps))
    assert figures["fine_step_min_ps"] == pytest.approx(4)


@pytest.mark.parametrize("dip_band", [0, 2])
def test_line_non_monotonic(dip_band):
    table = line_table([1.0, 1.25, 1.55], [5, 6, 5])
    set_delay(table, dip_band, 2, table[2][table[0].index(dip_band) + 2] - 0.008)
    assert measure.line_figures(*table)["fine_step_min_ps"] == pytest.approx(-3)


@pytest.mark.parametrize("dip_band, code, dip_ps", [(0, 32, 2), (2, 33, 1), (1, 32, 1.5)])
def test_line_non_monotonic_in_the_middle(dip_band, code, dip_ps):
    # the code dip ps below the code before it, so its step is the only negative one
    starts = [1.0, 1.25, 1.55]
    table = line_table(starts, [5, 5, 5])
    set_delay(table, dip_band, code, starts[dip_band] + 0.005 * (code - 1) - dip_ps * 1e-3)
    assert measure.line_figures(*table)["fine_step_min_ps"] == pytest.approx(-dip_ps, abs=1e-6)


def test_line_bad_input():
    band, code, delay = line_table([1.0, 1.25], [5, 5])
    with pytest.raises(ValueError, match="given twice"):
        measure.line_figures(band + [0], code + [31], delay + [1.2])
    with pytest.raises(ValueError, match="lacks codes 63"):
        measure.line_figures(band[:-1], code[:-1], delay[:-1])
    with pytest.raises(ValueError, match="fewer than two codes"):
        measure.line_figures(band + [2], code + [0], delay + [1.5])
    with pytest.raises(ValueError, match="NaN"):
        measure.line_figures(band, code, delay[:-1] + [np.nan])
    with pytest.raises(ValueError, match="within 1.25 to 2.5 ns"):
        measure.line_figures(*line_table([0.5, 0.6], [5, 5]))
    with pytest.raises(ValueError, match="not numeric"):
        measure.line_figures(band, code, delay[:-1] + ["1.2 ns"])


@pytest.mark.parametrize("dropped", [31, 32, 33])
def test_line_table_without_a_middle_code_fails(dropped):
    table = line_table([1.0, 1.25], [5, 5], codes=[c for c in measure.STEP_CODES if c != dropped])
    with pytest.raises(ValueError, match=f"lacks codes {dropped}"):
        measure.line_figures(*table)


def test_line_table_of_the_old_plan_fails():
    with pytest.raises(ValueError, match="lacks codes 31, 32, 33"):
        measure.line_figures(*line_table([1.0, 1.25], [5, 5], codes=(0, 1, 2, 61, 62, 63)))


# STEP DIFFERENCE OF TWO LINE TABLES

def as_dict(table):
    return dict(zip(("band", "code", "delay_ns"), table))


@pytest.mark.parametrize("swap", [False, True])
def test_line_step_difference(swap):
    reference = line_table([1.0, 1.25], [5, 5])
    table = line_table([1.0, 1.25], [5, 5])
    # band 1 code 32 0.3 ps late: the steps 31 to 32 and 32 to 33 move by 0.3 ps each way
    set_delay(table, 1, 32, 1.25 + 0.16 + 0.0003)
    # band 0 code 1 0.2 ps early
    set_delay(table, 0, 1, 1.005 - 0.0002)
    first, second = (reference, table) if swap else (table, reference)
    assert measure.line_step_difference_ps(as_dict(first), as_dict(second)) == pytest.approx(0.3, abs=1e-6)


def test_line_step_difference_ignores_a_common_offset():
    reference = line_table([1.0, 1.25], [5, 5])
    table = line_table([1.007, 1.257], [5, 5])
    assert measure.line_step_difference_ps(as_dict(table), as_dict(reference)) == pytest.approx(0, abs=1e-6)


def test_line_step_difference_bad_input():
    reference = as_dict(line_table([1.0, 1.25], [5, 5]))
    other = as_dict(line_table([1.0, 1.25, 1.5], [5, 5, 5]))
    with pytest.raises(ValueError, match="different bands or codes"):
        measure.line_step_difference_ps(other, reference)
    with pytest.raises(ValueError, match="lacks band, code or delay_ns"):
        measure.line_step_difference_ps({"band": reference["band"], "code": reference["code"]}, reference)
    garbled = dict(reference, delay_ns=reference["delay_ns"][:-1] + [float("nan")])
    with pytest.raises(ValueError, match="NaN"):
        measure.line_step_difference_ps(garbled, reference)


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
