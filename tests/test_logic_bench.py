import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402
from patched_rtl import patched_sources  # noqa: E402
from model import runs  # noqa: E402
from model.cosim import CosimError, Logic  # noqa: E402
from model.line import LineTable  # noqa: E402
from model.loop import Scenario, preset_writes  # noqa: E402

BENCH = ROOT / "tb" / "logic_bench.py"


def bench(*arguments, env=None):
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                          timeout=600, env=env, cwd=ROOT)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.fixture(scope="module")
def table():
    return LineTable.read(CASES / "line_table_tt.csv")


def hot(table):
    """The typical test table taken as measured at 125 C, 1.2e-3 a degree in every band."""
    return dataclasses.replace(table, table_celsius=125.0).with_coefficients({band: 1.2e-3 for band in range(10)})


def test_one_case_runs_with_an_empty_home(tmp_path):
    result = bench("--out", str(tmp_path), "--only", "reset", "harmonic_broken", env=dict(os.environ, HOME=""))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"failures": "0", "unknown_outputs": "0",
                                      "cpu_minutes": figures(result.stdout)["cpu_minutes"]}
    assert "case harmonic_broken  pass" in result.stdout


def test_bench_that_cannot_run_exits_non_zero(tmp_path):
    for arguments, env in ((("--only", "cold_800"), None), ((), dict(os.environ, PATH=""))):
        result = bench("--out", str(tmp_path), *arguments, env=env)
        assert result.returncode != 0 and "cannot run" in result.stderr, result.stderr
        assert "failures" not in result.stdout
    assert bench(env=dict(os.environ, SIGNOFF_DIR="")).returncode != 0


def test_line_cases_need_the_corners_line_and_the_rest_do_not():
    line = logic_bench.ideal_line()
    free = [name for name, _, _ in logic_bench.line_free_cases(line, {})]
    on_line = [name for name, _, _ in logic_bench.line_cases(line)]
    assert free == ["reset", "harmonic_broken", "cal_pass", "cal_fail", "cal_standby", "cal_stuck_low",
                    "cal_stuck_high", "cal_sample_1", "cal_sample_2", "cal_sample_3", "cal_path_offset"]
    assert not set(free) & set(on_line)
    for kind, count in (("cold_", 6), ("walk_running", 2), ("walk_standby", 2), ("band_move_", 2), ("rate_", 4),
                        ("harmonic_duty", 2), ("relock_", 2), ("lost_pulse_", 2), ("band_learn_", 2),
                        ("walk_past_end_", 2)):
        assert sum(name.startswith(kind) for name in on_line) == count, kind
    assert len(on_line) == 26


def test_ideal_line_follows_its_equation():
    table = logic_bench.ideal_line().table
    assert table.delay_ps(0, 0) == pytest.approx(950.0)
    assert table.delay_ps(3, 63) == pytest.approx(950.0 * 1.2 ** 3 * 1.28)
    assert table.step_ps(5, 40) == pytest.approx(950.0 * 1.2 ** 5 * 0.28 / 63)
    # bands 1.2 apart with a range of 1.28 overlap by 15 codes
    assert table.lock_code(4, table.delay_ps(3, 63)) == pytest.approx(15.0)


def test_one_cycle_latency_through_the_logic(tmp_path, table):
    # from 8 codes below lock the code climbs one code a cycle and then dithers over two codes
    band, lock = table.lock_point(1250.0)
    writes, release = preset_writes(band, lock - 8)
    logic = Logic(tmp_path)
    record = logic.run(Scenario(name="latency", rows=table.rows(), period_ps=1250.0, writes=writes,
                                cycles=release + 30))["record"]
    fine = record["fine"][release:]
    assert fine[:9] == list(range(lock - 8, lock + 1))
    assert len(set(fine[12:])) == 2
    # the logic acts at each edge on the decision made on the code of the cycle before
    made, acted = record["decision_made"], record["decision_in"]
    assert all(acted[n] == made[n - 1] for n in range(release + 1, len(made)))


def test_cold_lock_on_a_line_that_cannot_reach_the_period_counts_the_run(tmp_path, table):
    short = table.scaled(0.5)       # band 9 code 63 at 2.1 ns, short of 2.5 ns
    notes = []
    assert runs.cold_lock_cycles(short, 0.0, tmp_path, duties=(0.5,), cycles=200, notes=notes) == 200
    assert len(notes) == 1 and "cold_2500ps_duty50" in notes[0], notes


def test_cold_lock_and_relock_give_cycle_counts(tmp_path, table):
    notes = []
    cold = runs.cold_lock_cycles(table, -1.1, tmp_path / "cold", notes=notes)
    assert 4 < cold <= 400
    relock = runs.relock_cycles(hot(table), -1.1, tmp_path / "relock", periods=(1250.0,), notes=notes)
    # the wake wait is one divided cycle, and 30 C at 1.2e-3 a degree is about 45 ps, 8 codes
    assert 8 < relock <= 64
    assert notes == []


def test_relock_with_an_empty_harmonic_window_counts_the_run(tmp_path, table):
    notes = []
    relock = runs.relock_cycles(hot(table), -1.1, tmp_path, periods=(1250.0,), harmonic=logic_bench.EMPTY_WINDOW,
                                notes=notes)
    # the one-cycle wake wait and the 3 * 40 + 1 cycles run after the wake
    assert relock == 1 + 3 * runs.AFTER_CYCLES + 1
    assert len(notes) == 1 and "relock_1250ps_cooler" in notes[0], notes


def test_a_model_run_that_crashes_fails(tmp_path, table):
    broken = Scenario(name="broken", rows=table.rows(), period_ps=1250.0, cycles=20,
                      events=[{"kind": "no_such_event", "when": {"cycle": 5}}])
    with pytest.raises(CosimError):
        Logic(tmp_path).run(broken)


def test_reset_case_counts_an_unknown_output(tmp_path):
    import re
    from model.cosim import sources

    reset_of_qen = re.compile(r"\bqen\s*<=\s*1'b0;")
    files, patched = [], False
    for path in sources():
        text = path.read_text()
        if not patched and reset_of_qen.search(text):
            text = "// Deliberate test bug: qen has no reset value.\n" + reset_of_qen.sub(";", text, count=1)
            patched = True
        files.append(tmp_path / path.name)
        files[-1].write_text(text)
    if not patched:
        pytest.fail("no source resets qen with a plain assignment; update this patch")
    failures, unknown, lines = logic_bench.run(tmp_path / "run", only=["reset"], files=files)
    assert unknown == 1 and failures == 1, lines


def test_stuck_comparator_cases_catch_a_probe_that_never_fails(tmp_path):
    files = patched_sources(tmp_path, "trim_code      = start_code;\n                                cal_fail_next  = 1'b1;",
                            "trim_code      = start_code;\n                                cal_fail_next  = 1'b0;",
                            "the sensor probe passes a comparator that never changes")
    only = ["cal_stuck_low", "cal_stuck_high"]
    failures, _, lines = logic_bench.run(tmp_path / "run", only=only, files=files)
    assert failures == 2, lines
    assert all("cal_fail is not set" in line for line in lines), lines


def test_rate_change_from_400_to_800_mhz_locks_to_one_period(tmp_path, table):
    failures, lines = logic_bench.run_line(tmp_path, logic_bench.Line(table, -1.1),
                                           only=["rate_400_to_800", "rate_400_to_800_standby"])
    assert failures == 0 and len(lines) == 2, lines


def test_harmonic_cases_catch_a_logic_without_the_check(tmp_path, table):
    files = patched_sources(tmp_path, "assign checking = tracking_step && hold_off == 2'd0;", "assign checking = 1'b0;",
                            "no harmonic check")
    only = ["rate_400_to_800", "rate_400_to_800_standby"]
    failures, lines = logic_bench.run_line(Logic(tmp_path / "line", files), logic_bench.Line(table, -1.1), only=only)
    assert failures == 2, lines
    failures, _, lines = logic_bench.run(tmp_path / "free", only=["harmonic_broken"], files=files)
    assert failures == 1, lines


def test_walks_and_band_moves_fit_a_lock_near_the_end_of_its_band(tmp_path):
    # bands 1.23 apart with a range of 1.28, so the 800 MHz lock sits at band 0 code 56 and band 1
    # reaches 1250 ps only at code 4, as band 0 and band 1 do at ss
    rows = [(band, code, 1.23 ** band * (1 + 0.28 * code / 63)) for band in range(10) for code in (0, 63)]
    line = logic_bench.Line(LineTable.from_rows(rows))
    assert line.table.lock_point(1250.0) == (0, 56)
    only = ["walk_running_up", "walk_running_down", "band_move_up", "band_move_down"]
    failures, lines = logic_bench.run_line(tmp_path, line, only=only)
    assert failures == 0 and len(lines) == 4, lines


def test_line_cases_with_a_missing_temperature_coefficient_cannot_run(tmp_path, table):
    with pytest.raises(ValueError, match="temperature coefficient"):
        logic_bench.run_line(tmp_path, logic_bench.Line(table, -1.1), only=["relock_800"])


def test_recorded_sample_cases_calibrate_within_the_limit(tmp_path):
    failures, _, lines = logic_bench.run(tmp_path / "run", only=list(logic_bench.RECORDED_SPACINGS_PS)
                                         + ["cal_path_offset"])
    assert failures == 0 and len(lines) == 4, lines


def test_calibration_cases_catch_a_count_over_both_halves(tmp_path):
    # One half only sets the trim at its own change, so the 7 ps path offset is left in the spacings.
    files = patched_sources(tmp_path, "turn_code = first_at_end ? end_code : middle_code;",
                            "turn_code = first_at_end ? end_code : first_x2[5:1];", "swap-0 change taken as the trim")
    failures, _, lines = logic_bench.run(tmp_path / "run", only=["cal_path_offset"], files=files)
    assert failures == 1, lines


def test_walk_past_end_cases_catch_a_table_that_learns_from_walks(tmp_path, table):
    files = patched_sources(tmp_path, "settling     <= out_of_dither;", "settling     <= 1'b1;", "learns from every move")
    only = ["walk_past_end_6", "walk_past_end_25"]
    failures, lines = logic_bench.run_line(Logic(tmp_path / "line", files), logic_bench.Line(table, -1.1), only=only)
    assert failures == 2, lines
    assert all("codes from the equal delay after a walk" in line for line in lines), lines
    failures, lines = logic_bench.run_line(tmp_path / "good", logic_bench.Line(table, -1.1), only=only)
    assert failures == 0, lines


def test_walk_past_end_needs_room_in_the_next_band():
    # bands 1.05 apart with a range of 1.28 meet at code 49 of the upper band, so 25 codes past it lie
    # beyond every band
    rows = [(band, code, 1.05 ** band * (1 + 0.28 * code / 63)) for band in range(10) for code in (0, 63)]
    line = logic_bench.Line(LineTable.from_rows(rows))
    with pytest.raises(logic_bench.Miss):
        logic_bench.walk_pair(line, 25)

