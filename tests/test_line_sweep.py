import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line_sweep  # noqa: E402


CASES = ROOT / "tests" / "cases"
# Codes 0 and 63 of every band from the coarse sweep on the schematic at tt (run c25b).
TYPICAL = line_sweep.coarse_ends(line_sweep.read_table(CASES / "coarse_table_tt.csv"))


def scaled(ends, factor):
    return {band: (low * factor, high * factor) for band, (low, high) in ends.items()}


@pytest.mark.parametrize("band", line_sweep.BANDS)
@pytest.mark.parametrize("factor", [0.6, 1.0, 1.6])
def test_one_period_holds_a_whole_code_window(band, factor):
    ends = scaled(TYPICAL, factor)
    timing = line_sweep.plan(band, ends)
    assert timing["hold"] == 1
    assert timing["longest"] >= 1.05 * ends[band][1]
    assert timing["period"] >= timing["longest"] + line_sweep.CODE_SETTLE_NS + 2 * timing["guard"]
    assert timing["period"] >= line_sweep.PERIOD_MIN_NS


def test_plan_follows_the_coarse_table_not_the_corner():
    fast, slow = line_sweep.plan(9, scaled(TYPICAL, 0.5)), line_sweep.plan(9, scaled(TYPICAL, 2.0))
    assert slow["expected"] == pytest.approx(4 * fast["expected"])
    assert fast["expected"] == pytest.approx(0.5 * (2.988142 + 3.908800) / 2, rel=1e-4)
    assert slow["launch"] - 0.03 == pytest.approx(4 * (fast["launch"] - 0.03))
    assert line_sweep.plan(3, TYPICAL)["launch"] == pytest.approx(0.25 * (0.801627 + 0.924031) / 2 + 0.03, rel=1e-4)


def test_plan_without_the_band_or_band_0_fails():
    partial = {band: TYPICAL[band] for band in (0, 4)}
    with pytest.raises(line_sweep.SweepError):
        line_sweep.plan(5, partial)
    with pytest.raises(line_sweep.SweepError):
        line_sweep.plan(4, {4: TYPICAL[4]})


def test_retry_holds_one_more_period():
    assert line_sweep.plan(3, TYPICAL, extra_hold=1)["hold"] == 2


def test_codes_change_ahead_of_their_tap0_edge(tmp_path):
    timing = line_sweep.plan(5, TYPICAL)
    _, changes, pulses = line_sweep.deck("header.spice", "cells.spice", "line.spice", 5, timing, tmp_path / "x.txt")
    assert pulses == len(line_sweep.CODES) + sum(line_sweep.WARMUP.values())
    start = 0.5
    holds = [1 + line_sweep.WARMUP.get(code, 0) for code in line_sweep.CODES]
    for i in range(1, len(line_sweep.CODES)):
        edge = start + sum(holds[:i]) * timing["period"] + timing["launch"]
        previous_arrival = edge - timing["period"] + timing["longest"]
        assert previous_arrival < changes[i] < edge - line_sweep.CODE_SETTLE_NS


def test_sweep_without_the_coarse_band_fails(tmp_path):
    for name in ("header.spice", "cells.spice", "line.spice"):
        (tmp_path / name).write_text("* empty\n")
    with pytest.raises(line_sweep.SweepError, match="coarse"):
        line_sweep.sweep(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", "tt",
                         line_path=tmp_path / "line.spice", bands=[6], ends={0: TYPICAL[0], 5: TYPICAL[5]})


# SWEEP PLAN
def test_plan_takes_both_unit_positions_at_start_middle_and_end():
    steps = [code for code in line_sweep.CODES if code + 1 in line_sweep.CODES]
    assert steps == [0, 1, 31, 32, 61, 62]
    assert {code % 2 for code in steps[:2]} == {code % 2 for code in steps[2:4]} == {code % 2 for code in steps[4:]} == {0, 1}


def test_codes_after_a_jump_get_a_warmup_period():
    for previous, code in zip(line_sweep.CODES, line_sweep.CODES[1:]):
        assert (line_sweep.WARMUP.get(code, 0) > 0) == (code != previous + 1)
    assert line_sweep.WARMUP[line_sweep.CODES[0]] == 2


def test_deck_runs_at_the_resolved_step_without_bypass(tmp_path):
    text, _, _ = line_sweep.deck("header.spice", "cells.spice", "line.spice", 5, line_sweep.plan(5, TYPICAL),
                                 tmp_path / "x.txt")
    assert "tran 12.5000p" in text
    assert "bypass=0" in text
    assert line_sweep.STEP_MAX_PS <= 12.5 and not line_sweep.BYPASS


def test_deck_keeps_the_loop_settings(tmp_path):
    timing = line_sweep.plan(2, TYPICAL, period_ns=1.25, hold=3)
    text, changes, pulses = line_sweep.deck("header.spice", "cells.spice", "line.spice", 2, timing, tmp_path / "x.txt",
                                            codes=(20, 21, 22), step_ps=6.25, bypass=True)
    assert "tran 6.2500p" in text and "bypass=1" in text
    assert pulses == 9
    assert changes[1] - changes[0] > 0 and changes[2] - changes[1] == pytest.approx(3 * 1.25)


def test_driven_trims_have_no_fixed_source():
    lines = line_sweep.line_with_loads(driven_trims=(2,))
    assert not [line for line in lines if line.startswith("vtrim2_")]
    assert "vtrim0_4 trim0_4 0 {vdd*1}" in lines and "vtrim3_3 trim3_3 0 {vdd*0}" in lines
    assert not [line for line in lines if line.startswith("vtrim4_")]


# EDGE PAIRING
def write_waveform(path, timing, holds, window_delays_ns, first_extra_ps=5.0, swap=False):
    """tap0 and tap360 pulses of a sweep, each tap360 edge one window delay after its tap0 edge; the
    first edge of every window is first_extra_ps later, as after a code change."""
    changes, pulses, stop = line_sweep.schedule(timing, holds)
    window = [i for i, hold in enumerate(holds) for _ in range(hold)]
    firsts = {sum(holds[:i]) for i in range(len(holds))}
    time = numpy.arange(0, stop * 1e-9, 2e-12)
    tap0, tap360 = numpy.zeros_like(time), numpy.zeros_like(time)
    edge = 20e-12
    for n in range(pulses):
        rise0 = (line_sweep.START_NS + n * timing["period"] + timing["launch"]) * 1e-9
        rise360 = rise0 + window_delays_ns[window[n]] * 1e-9 + (first_extra_ps * 1e-12 if n in firsts else 0.0)
        for wave, rise in ((tap0, rise0), (tap360, rise360)):
            up = numpy.clip((time - rise) / edge + 0.5, 0, 1)
            down = numpy.clip((time - rise - 0.4e-9) / edge + 0.5, 0, 1)
            wave += 1.8 * (up - down)
    columns = [time, numpy.full_like(time, 1.8), time, tap360 if swap else tap0, time, tap0 if swap else tap360]
    numpy.savetxt(path, numpy.column_stack(columns))
    return changes, pulses


def test_measure_takes_the_last_edge_of_each_window(tmp_path):
    timing = line_sweep.plan(2, TYPICAL, hold=2)
    codes = (0, 7, 8)
    delays = [1.20, 1.21, 1.2123]
    changes, pulses = write_waveform(tmp_path / "w.txt", timing, [4, 2, 2], delays)
    points = line_sweep.measure(tmp_path / "w.txt", changes, pulses, codes=codes)
    assert [code for code, _ in points] == list(codes)
    assert [delay for _, delay in points] == pytest.approx(delays, abs=2e-6)


def test_measure_ignores_a_tap_crossing_before_the_first_source_edge(tmp_path):
    timing = line_sweep.plan(2, TYPICAL, hold=2)
    delays = [1.20, 1.21, 1.2123]
    changes, pulses = write_waveform(tmp_path / "w.txt", timing, [4, 2, 2], delays)
    data = numpy.loadtxt(tmp_path / "w.txt")
    early = data[:, 0] < 0.3e-9
    data[early, 5] = numpy.clip((data[early, 0] - 0.03e-9) / 20e-12, 0, 1) * 1.8 * (data[early, 0] < 0.2e-9)
    numpy.savetxt(tmp_path / "w.txt", data)
    points = line_sweep.measure(tmp_path / "w.txt", changes, pulses, codes=(0, 7, 8))
    assert [delay for _, delay in points] == pytest.approx(delays, abs=2e-6)


def test_measure_rejects_swapped_taps(tmp_path):
    timing = line_sweep.plan(2, TYPICAL, hold=2)
    changes, pulses = write_waveform(tmp_path / "w.txt", timing, [4, 2, 2], [1.20, 1.21, 1.22], swap=True)
    with pytest.raises(line_sweep.SweepError):
        line_sweep.measure(tmp_path / "w.txt", changes, pulses, codes=(0, 7, 8))


def test_measure_rejects_a_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(line_sweep.SweepError, match="no waveform"):
        line_sweep.measure(tmp_path / "absent.txt", [0.0], 1, codes=(0,))
    (tmp_path / "bad.txt").write_text("0 1.8 0 0\n1e-12 1.8 1e-12 0\n")
    with pytest.raises(line_sweep.SweepError, match="garbled"):
        line_sweep.measure(tmp_path / "bad.txt", [0.0], 1, codes=(0,))


# TABLE FILES
def test_table_round_trip(tmp_path):
    table = {"band": [0, 0, 1], "code": [0, 63, 0], "delay_ns": [1.0, 1.3, 1.2]}
    line_sweep.write_table(table, tmp_path / "t.csv")
    assert line_sweep.read_table(tmp_path / "t.csv") == table


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(line_sweep.SweepError):
        line_sweep.read_table(tmp_path / "absent.csv")
    (tmp_path / "t.csv").write_text("band,code,delay_ns\n0,0,1.0\n0,x,1.1\n")
    with pytest.raises(line_sweep.SweepError):
        line_sweep.read_table(tmp_path / "t.csv")
    (tmp_path / "u.csv").write_text("band,code\n0,0\n0,63\n")
    with pytest.raises(line_sweep.SweepError, match="columns"):
        line_sweep.read_table(tmp_path / "u.csv")


# SECOND TEMPERATURE
def test_drift_deck_sets_its_temperature_after_the_header(tmp_path):
    timing = line_sweep.plan(4, scaled(TYPICAL, 1.33))
    text, _, pulses = line_sweep.deck("header.spice", "cells.spice", "line.spice", 4, timing, tmp_path / "x.txt",
                                      codes=line_sweep.DRIFT_CODES, warmup=line_sweep.DRIFT_WARMUP, celsius=95)
    lines = text.splitlines()
    assert lines.index(".temp 95") > lines.index(".include header.spice")
    assert "tran 12.5000p" in text and "bypass=0" in text
    # code 0 after the quiet line and code 63 after the jump each get their warm-up periods
    assert pulses == (1 + 2) + (1 + 1)
    plain, _, _ = line_sweep.deck("header.spice", "cells.spice", "line.spice", 4, timing, tmp_path / "x.txt")
    assert ".temp" not in plain


def test_a_later_temperature_overrides_the_headers(tmp_path, typical):
    deck = tmp_path / "temp.sp"
    deck.write_text("* temperature\n.include %s\n.temp -10\nr1 a 0 1k\nv1 a 0 1\n"
                    ".control\nop\n.endc\n.end\n" % typical["header"])
    log = tmp_path / "temp.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, env=typical["env"],
                       cwd=tmp_path, timeout=120, check=True)
    line_sweep.check_temperature(str(log), -10)
    with pytest.raises(line_sweep.SweepError, match="not 27 C"):
        line_sweep.check_temperature(str(log), 27)


def test_temperature_check_fails_on_a_missing_or_silent_log(tmp_path):
    with pytest.raises(line_sweep.SweepError):
        line_sweep.check_temperature(str(tmp_path / "absent.log"), 57)
    (tmp_path / "quiet.log").write_text("Circuit: * line sweep\n")
    with pytest.raises(line_sweep.SweepError, match="no reported temperature"):
        line_sweep.check_temperature(str(tmp_path / "quiet.log"), 57)
    (tmp_path / "two.log").write_text("Doing analysis at TEMP = 57.000000 and TNOM = 27.000000\n"
                                      "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(line_sweep.SweepError):
        line_sweep.check_temperature(str(tmp_path / "two.log"), 57)


# COARSE SWEEP
def crossing_table():
    """A line at 0.65 times the schematic's delays at tt, faster than ff, named like a crossing."""
    ends = scaled(TYPICAL, 0.65)
    return {"band": [b for b in ends for _ in (0, 1)], "code": [c for _ in ends for c in (0, 63)],
            "delay_ns": [d for band in ends for d in ends[band]], "corner": "ff_hot"}


def test_coarse_windows_change_band_and_fine_apart():
    windows = line_sweep.coarse_windows()
    assert len(windows) == 20 and set(windows) == {(b, c) for b in line_sweep.BANDS for c in (0, 63)}
    for (band, code), (next_band, next_code) in zip(windows, windows[1:]):
        assert (band == next_band) != (code == next_code)


def test_coarse_deck_drives_band_and_fine_lines_and_holds_each_window(tmp_path):
    timing = line_sweep.coarse_timing()
    text, changes, pulses = line_sweep.coarse_deck("header.spice", "cells.spice", "line.spice",
                                                   line_sweep.coarse_windows(), timing, tmp_path / "x.txt")
    assert pulses == 20 * line_sweep.COARSE_HOLD + 1
    assert "bypass=1" in text and "tran 25.0000p" in text
    assert text.count("vband") == 9 and "vband8 band_8 0 pwl(" in text and text.count("vfine") == 63
    period = line_sweep.COARSE_PERIOD_NS
    assert changes[2] - changes[1] == pytest.approx(line_sweep.COARSE_HOLD * period)
    # each change falls after the last edge of the window before could have left the line
    first_edge = line_sweep.START_NS + (line_sweep.COARSE_HOLD + 1) * period
    assert changes[1] == pytest.approx(first_edge - line_sweep.CODE_SETTLE_NS - line_sweep.COARSE_GUARD_NS)


def test_coarse_windows_read_each_delay(tmp_path):
    timing = line_sweep.coarse_timing()
    windows = line_sweep.coarse_windows(bands=(0, 1))
    holds = [timing["hold"] + (1 if i == 0 else 0) for i in range(len(windows))]
    delays = [0.80, 0.92, 1.05, 0.90]
    changes, pulses = write_waveform(tmp_path / "w.txt", timing, holds, delays)
    points = line_sweep.measure(tmp_path / "w.txt", changes, pulses, codes=windows, skip=1)
    assert [window for window, _ in points] == windows
    assert [delay for _, delay in points] == pytest.approx(delays, abs=2e-6)


def test_coarse_window_too_short_for_the_line_reads_nothing(tmp_path):
    timing = line_sweep.coarse_timing(period_ns=2.0)
    windows = line_sweep.coarse_windows(bands=(0, 1))
    holds = [timing["hold"] + (1 if i == 0 else 0) for i in range(len(windows))]
    changes, pulses = write_waveform(tmp_path / "w.txt", timing, holds, [0.8, 0.9, 1.9, 1.7])
    assert line_sweep.measure(tmp_path / "w.txt", changes, pulses, codes=windows, skip=1) is None
    # the warm-up edge alone would fit, but it never counts
    assert line_sweep.measure(tmp_path / "w.txt", changes, pulses, codes=windows)[2][1] == pytest.approx(1.905)


def test_bands_for_takes_the_coarse_table_not_the_corner_name():
    # The schematic's delays scaled by an unknown name's slow factor put 1.25 ns nearest bands 1 and 0
    # and 2.5 ns nearest bands 6 and 5, and by the ff factor nearest bands 5 and 4 and bands 9 and 8.
    ends = line_sweep.coarse_ends(crossing_table())
    assert line_sweep.bands_for(ends, 1.25, 2) == [6, 7]
    assert line_sweep.bands_for(ends, 2.5, 2) == [9, 8]
    assert line_sweep.bands_for(TYPICAL, 1.25, 2) == [3, 4]


@pytest.mark.parametrize("reverse", [False, True])
def test_delay_between_two_bands_picks_the_same_bands_in_either_order(reverse):
    table = line_sweep.read_table(CASES / "coarse_table_tt.csv")
    if reverse:
        table = {name: values[::-1] for name, values in table.items()}
    ends = line_sweep.coarse_ends(table)
    # 1.35 ns lies at 0.89 of band 3's range and 0.20 of band 4's
    assert line_sweep.bands_for(ends, 1.35, 2) == [4, 3]
    assert list(ends) == list(line_sweep.BANDS)


@pytest.mark.parametrize("target", [0.5, 4.5])
def test_no_band_reaching_the_target_fails(target):
    with pytest.raises(line_sweep.SweepError, match="no band"):
        line_sweep.bands_for(TYPICAL, target)


def test_a_gap_between_bands_fails():
    gapped = dict(TYPICAL)
    gapped[4] = (1.40, 1.60)
    with pytest.raises(line_sweep.SweepError, match="no band"):
        line_sweep.bands_for(gapped, 1.39)
    with pytest.raises(line_sweep.SweepError):
        line_sweep.bands_for({}, 1.25)


def test_garbled_or_missing_coarse_table_fails(tmp_path):
    with pytest.raises(line_sweep.SweepError):
        line_sweep.coarse_ends(line_sweep.read_table(tmp_path / "absent.csv"))
    table = line_sweep.read_table(CASES / "coarse_table_tt.csv")
    short = {name: values[:-1] for name, values in table.items()}
    with pytest.raises(line_sweep.SweepError, match="band 9"):
        line_sweep.coarse_ends(short)
    falling = {name: list(values) for name, values in table.items()}
    falling["delay_ns"][10], falling["delay_ns"][11] = falling["delay_ns"][11], falling["delay_ns"][10]
    with pytest.raises(line_sweep.SweepError, match="band 5"):
        line_sweep.coarse_ends(falling)
    with pytest.raises(line_sweep.SweepError):
        line_sweep.coarse_ends({"band": [0, 0], "code": [0, 63], "delay_ns": [float("nan"), 1.0]})
    with pytest.raises(line_sweep.SweepError, match="not a line table"):
        line_sweep.coarse_ends({"band": [0, 0]})
    with pytest.raises(line_sweep.SweepError):
        line_sweep.coarse_ends(line_sweep.read_table(CASES / "line_table_garbled.csv"))


def test_coarse_sweep_missing_input_fails(tmp_path):
    with pytest.raises(line_sweep.SweepError, match="missing input"):
        line_sweep.coarse_sweep(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")


def test_ends_difference_picks_the_largest_in_either_order():
    table = line_sweep.read_table(CASES / "coarse_table_tt.csv")
    other = {name: list(values) for name, values in table.items()}
    other["delay_ns"][5] += 0.004
    other["delay_ns"][12] -= 0.007
    assert line_sweep.ends_difference_ps(table, other) == pytest.approx(7.0, abs=1e-6)
    assert line_sweep.ends_difference_ps(other, table) == pytest.approx(7.0, abs=1e-6)
