import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(ROOT))

from model import agreement, detector, runs  # noqa: E402
from model.clock import InputClock  # noqa: E402
from model.cosim import Logic  # noqa: E402
from model.harmonic import Window, WindowError  # noqa: E402
from model.line import LineTable, TableError, temperature_coefficients  # noqa: E402
from model.loop import WAKE_RECEIVER_CYCLES, Loop, Scenario, preset_writes, wake_ps  # noqa: E402

OFFSET_PS = -1.1
WRONG_MODELS = ("doubled_step", "extra_latency")


@pytest.fixture(scope="module")
def table():
    return LineTable.read(CASES / "line_table_tt.csv")


def linear_rows(base_ps=1000.0, step_ps=10.0):
    """Every band 1000 ps plus 10 ps a code, at the bench's codes."""
    return [(band, code, (base_ps + 100 * band + step_ps * code) / 1e3)
            for band in range(10) for code in (0, 1, 2, 31, 32, 33, 61, 62, 63)]


# LINE TABLE
def test_delay_at_measured_codes(table):
    assert table.delay_ps(0, 0) == pytest.approx(945.639)
    assert table.delay_ps(6, 32) == pytest.approx(2286.060)
    assert table.delay_ps(9, 63) == pytest.approx(4204.213)


def test_delay_between_measured_codes_is_linear(table):
    # code 16 sits exactly halfway between 2 and 31 only in code, so 14/29 of the gap
    low, high = table.delay_ps(2, 2), table.delay_ps(2, 31)
    assert table.delay_ps(2, 16) == pytest.approx(low + 14 / 29 * (high - low))
    assert table.step_ps(2, 10) == pytest.approx((high - low) / 29)


# TEMPERATURE
def band_coefficients():
    """1e-3 a degree in band 0, rising by 0.1e-3 a band."""
    return {band: 1e-3 + 1e-4 * band for band in range(10)}


def test_temperature_scales_each_band_by_its_own_coefficient(table):
    warm = table.with_coefficients(band_coefficients())
    assert warm.delay_ps(2, 32, 57.0) == pytest.approx(table.delay_ps(2, 32) * (1 + 30 * 1.2e-3))
    assert warm.delay_ps(7, 32, 57.0) == pytest.approx(table.delay_ps(7, 32) * (1 + 30 * 1.7e-3))
    assert warm.delay_ps(2, 32, -3.0) < warm.delay_ps(2, 32) < warm.delay_ps(2, 32, 57.0)


def test_a_table_measured_hot_is_not_scaled_at_its_own_temperature():
    hot = LineTable.from_rows(linear_rows(), table_celsius=125.0).with_coefficients(band_coefficients())
    assert hot.delay_ps(0, 20) == hot.delay_ps(0, 20, 125.0) == pytest.approx(1200.0)
    assert hot.delay_ps(0, 20, 95.0) == pytest.approx(1200.0 * (1 - 30 * 1e-3))


def test_a_missing_coefficient_is_an_error(table):
    assert table.delay_ps(2, 32, 27.0) == table.delay_ps(2, 32)
    with pytest.raises(TableError, match="band 2 has no temperature coefficient"):
        table.delay_ps(2, 32, 57.0)
    partly = table.with_coefficients({band: 1e-3 for band in range(9)})
    assert partly.delay_ps(8, 0, 57.0) > partly.delay_ps(8, 0)
    with pytest.raises(TableError, match="band 9"):
        partly.delay_ps(9, 0, 57.0)


def drifted_rows(coefficients, kelvin, codes=(0, 63)):
    """linear_rows with each band's delay moved by its coefficient over kelvin, at codes 0 and 63."""
    return [(band, code, delay * (1 + coefficients[band] * kelvin))
            for band, code, delay in linear_rows() if code in codes]


@pytest.mark.parametrize("celsius, drifted", [(27.0, 57.0), (125.0, 95.0), (-40.0, -10.0)])
def test_coefficients_from_a_second_temperature(celsius, drifted):
    expected = band_coefficients()
    base = LineTable.from_rows(linear_rows(), table_celsius=celsius)
    second = LineTable.from_rows(drifted_rows(expected, drifted - celsius), table_celsius=drifted)
    assert temperature_coefficients(base, second) == pytest.approx(expected, rel=1e-9)
    # either table can be the base, so a cooler sweep gives the same signs
    assert all(value > 0 for value in temperature_coefficients(second, base).values())


def test_coefficient_is_the_mean_of_codes_0_and_63():
    base = LineTable.from_rows(linear_rows())
    # band 4 code 0 moves 2% and code 63 moves 4% over 20 C, every other band 2% at both
    rows = [(band, code, delay * (1.04 if (band, code) == (4, 63) else 1.02))
            for band, code, delay in linear_rows() if code in (0, 63)]
    found = temperature_coefficients(base, LineTable.from_rows(rows, table_celsius=47.0))
    assert found[4] == pytest.approx(1.5e-3)
    assert found[3] == found[5] == pytest.approx(1e-3)


def test_coefficients_need_both_codes_of_every_band_and_two_temperatures():
    base = LineTable.from_rows(linear_rows())
    no_band = [row for row in drifted_rows(band_coefficients(), 30) if row[0] != 6]
    with pytest.raises(TableError):
        temperature_coefficients(base, LineTable.from_rows(no_band, partial=True, table_celsius=57.0))
    with pytest.raises(TableError, match="code 0"):
        temperature_coefficients(base, LineTable.from_rows(drifted_rows(band_coefficients(), 30, codes=(1, 63)),
                                                           partial=True, table_celsius=57.0))
    with pytest.raises(TableError, match="both tables"):
        temperature_coefficients(base, base)


@pytest.mark.parametrize("celsius, drifted", [(27.0, 57.0), (125.0, 95.0), (-40.0, -10.0)])
def test_second_temperature_is_30_c_away_inside_the_range(celsius, drifted):
    assert celsius + runs.drifts(celsius)[0] == drifted


def test_lock_point_prefers_the_band_with_margin(table):
    # 1250 ps is band 2 code 34.4, and band 3 starts above it at 1294 ps
    assert table.lock_point(1250.0) == (2, 34)
    assert table.lock_code(2, 1250.0) == pytest.approx(33 + (1250.0 - 1244.952) / table.step_ps(2, 40))
    assert table.lock_code(3, 1250.0) is None


@pytest.mark.parametrize("name", ["line_table_missing_band.csv", "line_table_garbled.csv",
                                  "line_table_no_delay.csv", "no_such_table.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(TableError):
        LineTable.read(CASES / name)


def test_duplicate_and_negative_rows_fail():
    rows = linear_rows()
    with pytest.raises(TableError):
        LineTable.from_rows(rows + [rows[0]])
    with pytest.raises(TableError):
        LineTable.from_rows([(0, 0, -1.0)] + rows[1:])
    with pytest.raises(TableError):
        LineTable.from_rows([(0, 0, math.nan)] + rows[1:])


def test_partial_table_holds_only_its_span():
    rows = [(3, code, 1.1 + 0.005 * code) for code in range(18, 44)]
    table = LineTable.from_rows(rows, partial=True)
    assert table.delay_ps(3, 30) == pytest.approx(1250.0)
    assert table.delay_ps(3, 17) is None and table.delay_ps(3, 44) is None
    assert table.delay_ps(2, 30) is None
    # a whole table still needs codes 0 and 63 of every band
    with pytest.raises(TableError):
        LineTable.from_rows([(band, code, 1.0 + 0.1 * band + 0.005 * code) for band in range(10)
                             for code in range(18, 44)])


# DETECTOR
@pytest.mark.parametrize("delay, expected", [(400, 0), (600, 1), (990, 1), (1010, 0), (1400, 0), (1600, 1)])
def test_decision_regions_at_duty_50(delay, expected):
    assert detector.decision(delay, 1000.0, 0.5) == expected


@pytest.mark.parametrize("delay, expected", [(550, 0), (650, 1), (990, 1), (1010, 0), (1550, 0), (1650, 1)])
def test_decision_regions_at_duty_40(delay, expected):
    # increase only between 600 and 1000 ps, decrease below 600 and from 1000 to 1600 ps
    assert detector.decision(delay, 1000.0, 0.4) == expected


def test_decision_offset_sign():
    # with a +20 ps offset, tap360 10 ps late still reads early, and 30 ps late does not
    assert detector.decision(1010, 1000.0, 0.5, offset_ps=20.0) == 1
    assert detector.decision(1030, 1000.0, 0.5, offset_ps=20.0) == 0
    assert detector.decision(990, 1000.0, 0.5, offset_ps=-20.0) == 0
    assert detector.decision(970, 1000.0, 0.5, offset_ps=-20.0) == 1


def test_decision_refuses_a_bad_clock():
    with pytest.raises(ValueError):
        detector.decision(500, 0.0, 0.5)
    with pytest.raises(ValueError):
        detector.decision(500, 1000.0, 1.0)


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_sampled_waveform_matches_the_regions(duty):
    clock = InputClock(1000.0, duty)
    edges = clock.edges(8)
    for delay in range(105, 2900, 50):
        assert detector.sampled(clock, edges[-1], delay) == detector.decision(delay, 1000.0, duty), delay


# CLOCK
def test_period_and_phase_steps():
    clock = InputClock(1250.0, 0.5, start_ps=0.0)
    assert clock.edges(2) == [0.0, 1250.0]
    clock.period_ps = 1290.0
    assert clock.edge() == 2500.0     # the old period still ends here
    assert clock.edge() == 3790.0
    clock.step_phase(30.0)
    assert clock.edge() == pytest.approx(5110.0)
    assert clock.level(5110.0 + 644.0) == 1 and clock.level(5110.0 + 646.0) == 0


# PHASE ERROR AND LATENCY OF THE LOOP ENGINE
def outputs(band, fine):
    return {"band": band, "fine": fine, "trims": [16] * 4, "qsel": 0, "qswap": False, "qen": False,
            "locked": False, "cal_done": False, "cal_fail": False, "unknown": []}


def engine(**settings):
    return Loop(Scenario(name="unit", rows=linear_rows(), period_ps=1250.0, reset_cycles=0, **settings))


def test_phase_error_per_cycle_for_a_known_table():
    loop = engine()
    for fine in (20, 20, 21):
        loop.plan()
        loop.observe(outputs(0, fine))
    # 1200 ps and 1210 ps against 1250 ps; the bench's window holds five edges of the old code
    assert loop.record["error_ps"][1] == pytest.approx(-50.0)
    assert loop.record["error_ps"][2] == pytest.approx((5 * 1200 + 3 * 1210) / 8 - 1250)
    assert loop.record["cycle_error_ps"][2] == pytest.approx((1200 + 7 * 1210) / 8 - 1250)


def test_decision_is_loaded_in_the_cycle_of_its_code():
    # code 20 is short (1200 ps), code 30 long (1300 ps); the model returns the decision to load
    loop = engine()
    made = []
    for fine in (20, 30, 20):
        loop.plan()
        made.append(loop.observe(outputs(0, fine)))
    assert made == [1, 0, 1]


# WAKE
@pytest.mark.parametrize("period", [1250.0, 2500.0])
def test_wake_takes_the_gates_five_receiver_cycles(period):
    assert WAKE_RECEIVER_CYCLES == 5
    loop = Loop(Scenario(name="unit", rows=linear_rows(), period_ps=period, reset_cycles=0,
                         events=[{"kind": "standby", "duration_ns": 100.0, "when": {"cycle": 2}}]))
    starts = []
    for _ in range(4):
        loop.plan()
        starts.append(loop.edges[0])
        loop.observe(outputs(0, 20))
    assert loop.record["wake_ps"] == [0.0, 0.0, 5 * period, 0.0]
    # the cycle before standby ends 8 periods after its first edge, then 100 ns and the wake
    assert starts[2] - starts[1] == pytest.approx(7 * period + 1e5 + 5 * period)
    assert starts[3] - starts[2] == pytest.approx(8 * period)


@pytest.mark.parametrize("period, settle_ps, expected", [
    (1250.0, 0.0, 5 * 1250.0),          # no wait: the gate's five receiver cycles
    (1250.0, 3000.0, 8 * 1250.0),       # 3 ns rounds up to one divided cycle, longer than the gate
    (1250.0, 11000.0, 16 * 1250.0),     # just over one divided cycle counts two
    (2500.0, 3000.0, 8 * 2500.0),
    (2500.0, 115000.0, 48 * 2500.0),    # an unassisted divider: 115 ns is 6 divided cycles at 400 MHz
])
def test_wake_counts_the_reference_in_whole_divided_cycles(period, settle_ps, expected):
    assert wake_ps(period, settle_ps) == pytest.approx(expected)


def test_wake_without_a_reference_figure_is_the_gates():
    assert wake_ps(1250.0) == pytest.approx(5 * 1250.0)


@pytest.mark.parametrize("settle_ps", [-1.0, float("nan"), float("inf")])
def test_wake_refuses_a_reference_figure_that_is_no_time(settle_ps):
    with pytest.raises(ValueError):
        wake_ps(1250.0, settle_ps)


def test_loop_wake_carries_the_reference_settling(tmp_path):
    scenario = Scenario(name="unit", rows=linear_rows(), period_ps=1250.0, reset_cycles=0, reference_settle_ps=12000.0,
                        events=[{"kind": "standby", "duration_ns": 100.0, "when": {"cycle": 2}}])
    scenario.save(tmp_path / "scenario.json")
    loop = Loop(Scenario.load(tmp_path / "scenario.json"))
    starts = []
    for _ in range(4):
        loop.plan()
        starts.append(loop.edges[0])
        loop.observe(outputs(0, 20))
    assert loop.record["wake_ps"] == [0.0, 0.0, 16 * 1250.0, 0.0]
    assert starts[2] - starts[1] == pytest.approx(7 * 1250.0 + 1e5 + 16 * 1250.0)


def test_standby_drift_moves_the_delay_by_the_bands_coefficient(tmp_path):
    hot = LineTable.from_rows(linear_rows(), table_celsius=125.0).with_coefficients(band_coefficients())
    runs.scenario("unit", hot, 0.0, 1250.0, reset_cycles=0,
                  events=[{"kind": "standby", "celsius": 95.0, "when": {"cycle": 1}}]).save(tmp_path / "scenario.json")
    loop = Loop(Scenario.load(tmp_path / "scenario.json"))
    for _ in range(2):
        loop.plan()
        loop.observe(outputs(3, 20))
    assert loop.record["celsius"] == [125.0, 95.0]
    assert loop.record["delay_ps"] == pytest.approx([1500.0, 1500.0 * (1 - 30 * 1.3e-3)])


# AGREEMENT FIGURE
def patched_copy(folder, patch):
    """model/ and tb/closed_loop.py copied into folder, with a wrong-model patch applied."""
    shutil.copytree(ROOT / "model", folder / "model", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tb").mkdir()
    shutil.copy(ROOT / "tb" / "closed_loop.py", folder / "tb")
    applied = subprocess.run(["patch", "-p1", "-N", "-s", "-d", str(folder), "-i", str(patch)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"{patch.name} does not apply to the model: {applied.stdout}{applied.stderr}")
    return folder


@pytest.fixture(scope="module")
def models(tmp_path_factory, table):
    """The logic built against the model and against each wrong model, in patched copies."""
    folder = tmp_path_factory.mktemp("agreement")
    built = {"reference": Logic(folder / "reference")}
    for wrong in WRONG_MODELS:
        copy = patched_copy(folder / f"{wrong}_copy", FAULTS / f"model_{wrong}.patch")
        built[wrong] = Logic(folder / wrong, python_root=copy)
    return built


@pytest.fixture(scope="module")
def records(models, table):
    """Acquisition and period step of every model, from 8 codes below the typical table's lock."""
    band, lock = table.lock_point(1250.0 + OFFSET_PS)
    return {name: runs.responses(logic, table, OFFSET_PS, band, lock - runs.START_OFFSET_CODES, name=name)
            for name, logic in models.items()}


def test_agreement_of_the_model_with_itself_is_zero(records, models, table):
    again = records["reference"]
    band, lock = table.lock_point(1250.0 + OFFSET_PS)
    fresh = runs.responses(models["reference"], table, OFFSET_PS, band, lock - 8, name="again")
    figure, details = agreement.model_step_error_pct(again, fresh)
    assert figure == 0.0
    assert all(value == 0.0 for parts in details.values() for value in parts.values())


@pytest.mark.parametrize("wrong", WRONG_MODELS)
def test_wrong_models_fail_both_responses_in_both_orders(records, wrong):
    for first, second in ((records["reference"], records[wrong]), (records[wrong], records["reference"])):
        figure, details = agreement.model_step_error_pct(first, second)
        assert figure > 20
        for response in agreement.RESPONSES:
            assert max(details[response].values()) > 0.2, response


def test_doubled_step_doubles_the_rate(records):
    _, details = agreement.model_step_error_pct(records["reference"], records["doubled_step"])
    assert details["acquisition"]["rate"] == pytest.approx(1.0, abs=0.05)
    assert details["period_step"]["rate"] == pytest.approx(1.0, abs=0.05)


def test_extra_latency_visits_twice_the_codes(records):
    _, details = agreement.model_step_error_pct(records["reference"], records["extra_latency"])
    assert details["acquisition"]["codes"] == pytest.approx(1.0)
    assert details["period_step"]["codes"] == pytest.approx(1.0)


def test_the_latency_patch_is_one_cycle_late_in_the_simulator(models, table):
    band, lock = table.lock_point(1250.0)
    writes, release = preset_writes(band, lock - 8)
    for name, lag in (("reference", 1), ("extra_latency", 2)):
        record = models[name].run(Scenario(name="lag", rows=table.rows(), period_ps=1250.0, writes=writes,
                                           cycles=release + 30))["record"]
        made, acted = record["decision_made"], record["decision_in"]
        assert all(acted[n] == made[n - lag] for n in range(release + lag, len(made))), name
        assert len(set(record["fine"][release + 12:])) == 2 * lag, name


def test_a_patch_that_does_not_apply_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text((FAULTS / "model_extra_latency.patch").read_text().replace("self.pin = made",
                                                                                "self.pin = lost"))
    with pytest.raises(pytest.fail.Exception):
        patched_copy(tmp_path / "copy", broken)


def test_first_reversal_skips_the_launching_decrease():
    codes = [10, 9, 10, 11, 12, 13, 12, 13, 12]
    assert agreement.first_reversal(codes, 0) == 6
    assert agreement.first_reversal([5, 6, 7, 8, 7, 8], 0) == 4


@pytest.mark.parametrize("name", ["truncated", "no_period_step", "no_such_record"])
def test_bad_record_files_fail(records, name):
    with pytest.raises(agreement.RecordError):
        agreement.model_step_error_pct(records["reference"], agreement.load(CASES / f"agreement_{name}.json"))


def test_bad_record_contents_fail(records):
    good = records["reference"]
    short = {key: dict(value) for key, value in good.items()}
    short["acquisition"]["codes"] = short["acquisition"]["codes"][:12]
    short["acquisition"]["error_ps"] = short["acquisition"]["error_ps"][:12]
    unequal = {key: dict(value) for key, value in good.items()}
    unequal["period_step"]["error_ps"] = unequal["period_step"]["error_ps"][:-1]
    missing = {key: dict(value) for key, value in good.items()}
    missing["acquisition"]["error_ps"] = [math.nan] + missing["acquisition"]["error_ps"][1:]
    still = {key: dict(value) for key, value in good.items()}
    still["acquisition"]["codes"] = [still["acquisition"]["codes"][2]] * len(still["acquisition"]["codes"])
    for bad in (short, unequal, missing, still):
        with pytest.raises(agreement.RecordError):
            agreement.model_step_error_pct(good, bad)
        with pytest.raises(agreement.RecordError):
            agreement.model_step_error_pct(bad, good)


def scaled_response(record_, name, factor):
    out = {key: dict(value) for key, value in record_.items()}
    out[name]["error_ps"] = [factor * error for error in out[name]["error_ps"]]
    return out


def test_agreement_takes_the_worse_response_in_both_orders(records):
    reference = records["reference"]
    worse_acquisition = scaled_response(reference, "acquisition", 1.3)
    worse_step = scaled_response(reference, "period_step", 1.5)
    assert agreement.model_step_error_pct(reference, worse_acquisition)[0] == pytest.approx(30.0)
    assert agreement.model_step_error_pct(reference, worse_step)[0] == pytest.approx(50.0)


# WORST CASES OF THE BENCH FIGURES
class CannedLogic:
    """Stands in for the built logic, with a lock or settle cycle chosen per scenario name."""

    def __init__(self, cycles):
        self.cycles = cycles

    def run(self, scenario):
        count = scenario.cycles
        for key, cycle in self.cycles.items():
            if key in scenario.name:
                break
        else:
            raise KeyError(scenario.name)
        if scenario.name.startswith("cold"):
            locked = [0] * count if cycle is None else [0] * cycle + [1] * (count - cycle)
            return {"locked_at": cycle, "events": [], "record": {
                "band": [2] * count, "fine": [34] * count, "locked": locked}}
        writes = {address: data for _, address, data in scenario.writes}
        release = scenario.writes[-1][0]
        wake = scenario.events[0]["when"]["cycle"]
        held = (writes[1], writes[2])
        band = [held[0]] * count
        fine = [held[1]] * (wake + cycle) + [held[1] + 5] * (count - wake - cycle)
        assert release < wake
        return {"locked_at": None, "events": [], "record": {
            "band": band, "fine": fine, "wake_ps": [0.0] * wake + [1e4] + [0.0] * (count - wake - 1)}}


@pytest.mark.parametrize("duties", [(0.4, 0.6), (0.6, 0.4)])
def test_cold_lock_takes_the_worst_duty(table, duties):
    logic = CannedLogic({"duty40": 50, "duty60": 30})
    # the canned lock sits at band 2 code 34, so the table is scaled to put it at one period
    line = table.scaled(2500.0 / table.delay_ps(2, 34))
    assert runs.cold_lock_cycles(line, 0.0, logic, duties=duties) == 50


@pytest.mark.parametrize("duties", [(0.4, 0.6), (0.6, 0.4)])
def test_cold_lock_without_a_lock_counts_the_run(table, duties):
    logic = CannedLogic({"duty40": None, "duty60": 30})
    line = table.scaled(2500.0 / table.delay_ps(2, 34))
    notes = []
    assert runs.cold_lock_cycles(line, 0.0, logic, duties=duties, notes=notes) == runs.COLD_LOCK_CYCLES
    assert len(notes) == 1 and "duty40" in notes[0] and "never locked" in notes[0]


def test_cold_lock_at_two_periods_counts_the_run(table):
    # the canned lock at band 2 code 34 put at two periods of 1250 ps
    line = table.scaled(2500.0 / table.delay_ps(2, 34))
    notes = []
    assert runs.cold_lock_cycles(line, 0.0, CannedLogic({"duty": 30}), period_ps=1250.0, duties=(0.5,),
                                 notes=notes) == runs.COLD_LOCK_CYCLES
    assert len(notes) == 1 and "1250 ps from one period" in notes[0]


def hot(table):
    """The typical test table taken as measured at 125 C, with a coefficient for every band."""
    return dataclasses.replace(table, table_celsius=125.0).with_coefficients(band_coefficients())


@pytest.mark.parametrize("periods", [(2500.0, 1250.0), (1250.0, 2500.0)])
def test_relock_takes_the_worst_period(table, periods):
    logic = CannedLogic({"2500ps": 12, "1250ps": 7})
    # wake wait: 10 ns is one divided cycle at either rate; settled 16 cycles before the end
    assert runs.relock_cycles(hot(table), 0.0, logic, periods=periods) == 1 + 12


def test_relock_without_temperature_coefficients_is_an_error(table):
    with pytest.raises(TableError, match="band 0"):
        runs.relock_cycles(table, 0.0, CannedLogic({}))
    with pytest.raises(TableError, match="band 9"):
        runs.relock_cycles(hot(table).with_coefficients({band: 1e-3 for band in range(9)}), 0.0, CannedLogic({}))


@pytest.mark.parametrize("periods", [(2500.0, 1250.0), (1250.0, 2500.0)])
def test_relock_that_does_not_settle_counts_the_run(table, periods):
    # the 2500 ps code moves 110 cycles after the wake, 11 before the end of the 121 run after it
    logic = CannedLogic({"2500ps": 110, "1250ps": 7})
    notes = []
    assert runs.relock_cycles(hot(table), 0.0, logic, periods=periods, notes=notes) == 1 + 121
    moving = [note for note in notes if "still moving" in note]
    assert len(moving) == 1 and "relock_2500ps_cooler" in moving[0]
    # the canned codes never leave their band, which the notes say for both periods
    assert sum("made no band move" in note for note in notes) == 2


@pytest.mark.parametrize("period", [1250.0, 2500.0])
def test_relock_starts_half_the_drift_inside_a_band_end(table, period):
    line = hot(table)
    band, fine, start_ps = runs.relock_start(line, 0.0, period, -30.0)
    # 30 C cooler shortens the line, so the lock walks up and out of the top of its band
    drift_ps = line.delay_ps(band, 31, 95.0) - line.delay_ps(band, 31, 125.0)
    assert drift_ps < 0
    codes = -drift_ps / line.step_ps(band, 31)
    assert 63 - fine == math.ceil(codes / 2)
    assert start_ps == pytest.approx(line.delay_ps(band, fine))
    assert runs.PERIOD_800_PS <= start_ps <= runs.PERIOD_400_PS
    # no other top end in range lies nearer the period
    for other in range(9):
        delay = line.delay_ps(other, fine)
        if runs.PERIOD_800_PS <= delay <= runs.PERIOD_400_PS:
            assert abs(delay - period) >= abs(start_ps - period) - 1.0


def test_relock_start_warmer_walks_down_and_the_offset_shifts_the_period(table):
    line = dataclasses.replace(table, table_celsius=25.0).with_coefficients(band_coefficients())
    band, fine, start_ps = runs.relock_start(line, 0.0, 1250.0, 30.0)
    drift_ps = line.delay_ps(band, 31, 55.0) - line.delay_ps(band, 31, 25.0)
    assert band > 0 and fine == math.ceil(drift_ps / line.step_ps(band, 31) / 2)
    band, fine, shifted_ps = runs.relock_start(line, 5.0, 1250.0, 30.0)
    assert shifted_ps == pytest.approx(line.delay_ps(band, fine) - 5.0)


def test_relock_start_with_no_band_end_in_range_fails(table):
    with pytest.raises(runs.LockError, match="no band end"):
        runs.relock_start(hot(table).scaled(10.0), 0.0, 1250.0, -30.0)


# HARMONIC WINDOW
def measured(*cases):
    return {"cases": [{"period_ps": period, "duty": duty, "low_ps": low, "high_ps": high}
                      for period, duty, low, high in cases]}


def test_ideal_window():
    window = Window()
    assert window.bounds(1250.0, 0.5) == pytest.approx((625.0, 1875.0))
    assert window.bounds(2500.0, 0.4) == pytest.approx((1000.0, 3500.0))


@pytest.mark.parametrize("order", [1, -1])
def test_window_is_linear_in_duty_and_clamped(order):
    cases = [(1250.0, 0.4, 520.0, 1770.0), (1250.0, 0.6, 770.0, 2020.0)]
    window = Window(measured(*cases[::order]))
    assert window.bounds(1250.0, 0.5) == pytest.approx((645.0, 1895.0))
    assert window.bounds(1250.0, 0.45) == pytest.approx((582.5, 1832.5))
    assert window.bounds(1250.0, 0.3) == pytest.approx((520.0, 1770.0))
    assert window.bounds(1250.0, 0.7) == pytest.approx((770.0, 2020.0))


@pytest.mark.parametrize("order", [1, -1])
def test_window_scales_with_the_period_between_the_measured_ones(order):
    # fractions 0.52 and 1.52 of the period at 1250 ps, 0.48 and 1.48 at 2500 ps
    cases = [(1250.0, 0.5, 650.0, 1900.0), (2500.0, 0.5, 1200.0, 3700.0)]
    window = Window(measured(*cases[::order]))
    assert window.bounds(1875.0, 0.5) == pytest.approx((937.5, 2812.5))
    assert window.bounds(1000.0, 0.5) == pytest.approx((520.0, 1520.0))
    assert window.bounds(3000.0, 0.5) == pytest.approx((1440.0, 4440.0))


def test_window_reads_the_parity_of_the_edges_in_flight():
    window = Window(measured((1250.0, 0.5, 650.0, 1900.0)))
    reads = {delay: window.reads(delay, 1250.0, 0.5) for delay in (300.0, 650.0, 651.0, 1250.0, 1900.0, 1901.0,
                                                                   2500.0, 3150.0, 3151.0)}
    assert reads == {300.0: 0, 650.0: 0, 651.0: 1, 1250.0: 1, 1900.0: 1, 1901.0: 0, 2500.0: 0, 3150.0: 0,
                     3151.0: 1}


def test_empty_window_reads_two_periods_everywhere():
    window = Window(measured((1250.0, 0.4, 520.0, 1770.0), (1250.0, 0.5, None, None), (1250.0, 0.6, 770.0, 2020.0),
                             (2500.0, 0.5, 1250.0, 3750.0)))
    assert window.bounds(1250.0, 0.5) is None
    assert window.bounds(1250.0, 0.45) is None
    assert window.bounds(1875.0, 0.5) is None
    assert window.bounds(1250.0, 0.4) == pytest.approx((520.0, 1770.0))
    assert window.bounds(2500.0, 0.5) == pytest.approx((1250.0, 3750.0))
    assert all(window.reads(delay, 1250.0, 0.5) == 0 for delay in range(100, 4000, 50))


@pytest.mark.parametrize("bad", [
    "no window",
    {"cases": []},
    {"windows": []},
    measured((1250.0, 0.5, 1900.0, 650.0)),
    measured((1250.0, 0.5, None, 1900.0)),
    measured((1250.0, 0.5, 650.0, 1900.0), (1250.0, 0.5, 640.0, 1890.0)),
    measured((1250.0, 1.5, 650.0, 1900.0)),
    measured((1250.0, 0.5, "650", 1900.0)),
    measured((1250.0, 0.5, math.nan, 1900.0)),
    {"cases": [{"period_ps": 1250.0, "duty": 0.5, "low_ps": 650.0}]},
])
def test_garbled_window_fails(bad):
    with pytest.raises(WindowError):
        Window(bad)


def test_loop_feeds_the_window_and_holds_one_period_after_wake():
    # band 0 code 20 is 1200 ps, one period of 1250 ps; band 9 code 63 is 2530 ps, two periods
    loop = engine(events=[{"kind": "standby", "duration_ns": 100.0, "when": {"cycle": 3}}])
    read = []
    for band, fine in ((0, 20), (9, 63), (9, 63), (9, 63), (9, 63)):
        loop.plan()
        loop.observe(outputs(band, fine))
        read.append(loop.one_period)
    assert read == [1, 0, 0, 1, 0]
    assert loop.record["one_period"] == read
    empty = engine(harmonic=measured((1250.0, 0.5, None, None)))
    empty.plan()
    empty.observe(outputs(0, 20))
    assert empty.one_period == 0


def test_period_event_switches_to_the_table_of_its_period(tmp_path):
    # the 775 MHz rows read 1 ps longer than the 800 MHz ones
    slow = [(band, code, delay + 1e-3) for band, code, delay in linear_rows()]
    period = 1e6 / 775
    scenario = Scenario(name="unit", rows=linear_rows(), period_ps=1250.0, reset_cycles=0,
                        period_rows=[[period, slow]], events=[{"kind": "period", "period_ps": period, "when": {"cycle": 1}}])
    scenario.save(tmp_path / "scenario.json")
    loop = Loop(Scenario.load(tmp_path / "scenario.json"))
    for fine in (20, 20, 20):
        loop.plan()
        loop.observe(outputs(0, fine))
    assert loop.record["delay_ps"] == pytest.approx([1200.0, 1201.0, 1201.0])
    # a period with no rows of its own keeps the loop's table
    other = engine(events=[{"kind": "period", "period_ps": 1300.0, "when": {"cycle": 1}}],
                   period_rows=[[period, slow]])
    for fine in (20, 20):
        other.plan()
        other.observe(outputs(0, fine))
    assert other.record["delay_ps"] == pytest.approx([1200.0, 1200.0])


def test_scenario_file_keeps_the_window(tmp_path):
    window = measured((1250.0, 0.5, 650.0, 1900.0))
    Scenario(name="saved", rows=linear_rows(), period_ps=1250.0, harmonic=window).save(tmp_path / "scenario.json")
    assert Scenario.load(tmp_path / "scenario.json").harmonic == window


def test_cold_lock_with_an_empty_window_counts_the_run(tmp_path, table):
    notes = []
    empty = measured(*[(period, duty, None, None) for period in (1250.0, 2500.0) for duty in (0.4, 0.5, 0.6)])
    assert runs.cold_lock_cycles(table, -1.1, tmp_path, harmonic=empty, notes=notes) == runs.COLD_LOCK_CYCLES == 600
    assert len(notes) == 3
    assert all(f"{runs.COLD_LOCK_CYCLES}-cycle run" in note and "never locked" in note for note in notes), notes


# LOST PULSES AND THE RESTART DRAIN
def restart_outputs(band, fine, restart):
    return {**outputs(band, fine), "restart": restart}


def readings(loop, codes, restart_at=None):
    read = []
    for cycle, (band, fine) in enumerate(codes):
        loop.plan()
        loop.observe(restart_outputs(band, fine, cycle == restart_at))
        read.append(loop.one_period)
    return read


def test_lost_pulse_flips_the_harmonic_reading_and_a_second_flips_it_back():
    # band 0 code 20 is 1200 ps, one period of 1250 ps, so the cell reads 1 until a pulse is lost
    loop = engine(events=[{"kind": "lost_pulse", "when": {"cycle": 1}}, {"kind": "lost_pulse", "when": {"cycle": 3}}])
    assert readings(loop, [(0, 20)] * 5) == [1, 0, 0, 1, 1]
    assert [cycle for cycle, kind in loop.fired] == [1, 3]
    # the pulse reached tap0, so the divider counted it and every cycle keeps its length
    times = loop.record["time_ps"]
    assert [later - earlier for earlier, later in zip(times, times[1:])] == [10000.0] * 4


@pytest.mark.parametrize("clear", ["standby", "restart", "reset"])
def test_div_rst_clears_the_lost_pulse(clear):
    events = [{"kind": "lost_pulse", "when": {"cycle": 1}}]
    if clear != "restart":
        events.append({"kind": clear, "when": {"cycle": 3}})
    loop = engine(events=events)
    read = readings(loop, [(0, 20)] * 6, restart_at=2 if clear == "restart" else None)
    assert read[1:3] == [0, 0 if clear != "restart" else 1]
    assert read[4:] == [1, 1]


def test_restart_drains_the_line_from_edge_3_to_edge_15():
    period = 1250.0
    loop = engine(events=[{"kind": "period", "period_ps": 1300.0, "when": {"cycle": 1}}])
    first = loop.plan()
    loop.observe(restart_outputs(0, 20, True))
    start = first.rise_ps
    assert loop.record["restart"] == [1] and loop.record["decision_made"] == [-1]
    after = loop.plan()
    assert after.restart == pytest.approx((start + 11 * period, start + 13 * period))
    assert after.rise_ps == pytest.approx(start + 16 * period)
    assert loop.decision_in == 0 and loop.fired == [(1, "restart")]
    # pulses 0 to 2 went into the line and then none up to pulse 16
    rises = [time for time in loop.clock.rises if time >= start]
    assert rises[:4] == pytest.approx([start, start + period, start + 2 * period, start + 16 * period])
    assert all(loop.clock.level(start + count * period + 100.0) == 0 for count in range(3, 16))
    # the event due in the drained cycle fires at the next one
    loop.observe(restart_outputs(0, 20, False))
    assert loop.clock.period_ps == period
    loop.plan()
    assert loop.clock.period_ps == 1300.0 and loop.fired[-1] == (2, "period")


def test_restart_that_holds_makes_no_decision():
    loop = engine()
    made = []
    for restart in (False, True, False, False):
        loop.plan()
        made.append(loop.observe(restart_outputs(0, 30, restart)))
    # code 30 is long (1300 ps): decrease, held through the drain, reset by div_rst, then decrease
    assert made == [0, 0, 0, 0]
    assert loop.record["decision_made"] == [0, -1, 0, 0]
    assert math.isnan(loop.record["error_ps"][1])


@pytest.mark.parametrize("event", [
    {"kind": "lost_pulse", "count": 3},
    {"kind": "lost_pulses"},
    {"when": {"cycle": 0}},
])
def test_garbled_lost_pulse_events_fail(event):
    loop = engine(events=[{"when": {"cycle": 0}, **event}])
    with pytest.raises(ValueError):
        loop.plan()


# LOGIC BENCH CASES ON A PATCHED LOGIC
def patched_logic(folder, check, replacement, bug):
    """The logic built from copies of the RTL with check replaced, each patched file marked as a deliberate test bug."""
    from patched_rtl import patched_sources

    return Logic(folder / "run", patched_sources(folder, check, replacement, bug))


def bench_cases():
    sys.path.insert(0, str(ROOT / "tb"))
    import logic_bench
    return logic_bench


def test_without_the_restart_a_lost_pulse_restarts_the_search_again_and_again(tmp_path, table):
    import json
    bench = bench_cases()
    logic = patched_logic(tmp_path, "restart      <= 1'b1;", "restart      <= 1'b0;", "restart is never raised")
    with pytest.raises(bench.Miss):
        bench.lost_pulse_case(logic, bench.Line(table, OFFSET_PS), runs.PERIOD_800_PS)
    record = json.loads((tmp_path / "run" / "lost_pulse_800" / "record.json").read_text())["record"]
    codes = list(zip(record["band"], record["fine"]))
    searches = sum(1 for cycle in range(1, len(codes)) if codes[cycle] == (0, 0) and codes[cycle - 1] != (0, 0))
    assert searches >= 3 and not any(record["restart"])
    assert not record["locked"][-1] or not all(record["locked"][-bench.HOLD:])


def test_learn_cases_catch_a_logic_that_never_learns(tmp_path, table):
    bench = bench_cases()
    logic = patched_logic(tmp_path, "end else if (learn) begin", "end else if (1'b0) begin", "no restart code is learned")
    for direction in (-1, 1):
        with pytest.raises(bench.Miss, match="second move"):
            bench.learn_case(logic, bench.Line(table, OFFSET_PS), direction)


def test_learn_case_needs_the_long_settling_window_for_a_wrong_entry(tmp_path, table):
    # with the fine steps 1.3 times the table's, the reset entry of the move down is 19 codes off
    from model.cosim import Logic
    bench = bench_cases()
    wide = bench.Line(with_step(table, 1.3, 32), OFFSET_PS)
    _, detail = bench.learn_case(Logic(tmp_path / "design"), wide, -1)
    assert "+19, -13 and" in detail, detail
    short = patched_logic(tmp_path, "SETTLE_LAST  = 5'd31;", "SETTLE_LAST  = 5'd15;", "a 16-cycle settling window")
    with pytest.raises(bench.Miss, match="second move down lands [+]19 codes"):
        bench.learn_case(short, wide, -1)


# the detector offset at tt that the learning and lost-pulse cases were first run with
OFFSET_PS = -1.1


def with_step(table, factor, pivot_code):
    """The table with every fine step times factor, each band keeping its delay at pivot_code."""
    scaled = {}
    for band, delays in table.delays_ps.items():
        pivot = float(np.interp(pivot_code, table.codes[band], delays))
        scaled[band] = pivot + factor * (delays - pivot)
    return dataclasses.replace(table, delays_ps=scaled)


def straight_table(steps):
    """Band b from BASES[b] ps at code 0 in steps of steps[b] ps a code."""
    bases = [700, 900, 1300, 1700, 2100, 2600, 3000, 3400, 3800, 4200]
    return LineTable.from_rows([(band, code, (bases[band] + steps[band] * code) / 1e3)
                                for band in range(10) for code in (0, 31, 63)])


@pytest.mark.parametrize("steps, down, up", [
    # only the pairs from band 1 to band 4 overlap between 1250 and 2500 ps; their down entries
    # (9 + b) are 50, 50 and 40, and their up entries 13, 10 and 23
    ((8, 8, 8, 10, 10, 8, 8, 8, 8, 8), 3, 3),
    # and here 50, 40 and 50, and 10, 29 and 10
    ((8, 8, 10, 8, 10, 8, 8, 8, 8, 8), 2, 2),
])
def test_learn_case_takes_the_pair_furthest_from_the_reset_table(steps, down, up):
    bench = bench_cases()
    table = straight_table(steps)
    assert bench.learn_pair(bench.Line(table, OFFSET_PS), -1) == down
    assert bench.learn_pair(bench.Line(table, OFFSET_PS), 1) == up


def test_learn_case_needs_a_pair_inside_the_rate_range():
    bench = bench_cases()
    with pytest.raises(bench.Miss):
        bench.learn_pair(bench.Line(straight_table((8,) * 10).scaled(3.0), OFFSET_PS), -1)


# QUADRATURE SENSOR
def sensor_reads(settings, trims, qsel, qswap, qen=True):
    from model.quad import Sensor
    sensor = Sensor(settings)
    sensor.observe({"qen": qen, "qsel": qsel, "qswap": qswap, "trims": trims}, 1250.0, 1250.0)
    return sensor.output()


def test_sensor_swap_inverts_the_spacing_and_not_the_offset():
    # clk90 5 ps late: pair 0 reads its first spacing longer, and the swap reverses that
    skewed = {"skews_ps": [5.0, 0.0, 0.0], "trim_step_ps": 1.5}
    assert [sensor_reads(skewed, [16] * 4, 0, swap) for swap in (False, True)] == [1, 0]
    # one code off clk90's trim moves its edge 1.5 ps earlier, 3 ps of difference, so two codes reverse it
    assert [sensor_reads(skewed, [16, 15, 16, 16], 0, swap) for swap in (False, True)] == [1, 0]
    assert [sensor_reads(skewed, [16, 14, 16, 16], 0, swap) for swap in (False, True)] == [0, 1]
    # the trims of the other edges leave pair 0's common edge alone
    assert [sensor_reads(skewed, [16, 16, 16, 13], 0, swap) for swap in (False, True)] == [1, 0]
    # equal spacings inside the null offset read the offset's sign at both swap values
    balanced = {"null_ps": 1.5, "trim_step_ps": 1.5}
    assert [sensor_reads(balanced, [16] * 4, 0, swap) for swap in (False, True)] == [1, 1]
    assert sensor_reads(skewed, [16] * 4, 0, False, qen=False) == 0


def test_a_trim_code_moves_one_sampler_edge():
    from model.quad import Sensor
    sensor = Sensor({"skews_ps": [4.0, -3.0, 2.5], "trim_step_ps": 1.5})
    base = sensor.spacings(1250.0, 1250.0, [16] * 4)
    assert base == pytest.approx([316.5, 309.5, 315.0, 309.0])
    # clk0 two codes later: the fourth spacing grows by 3 ps and the first shrinks by as much
    later = sensor.spacings(1250.0, 1250.0, [18, 16, 16, 16])
    assert [b - a for a, b in zip(base, later)] == pytest.approx([-3.0, 0.0, 0.0, 3.0])
    # clk180 one code earlier: spacing 1 shorter, spacing 2 longer
    earlier = sensor.spacings(1250.0, 1250.0, [16, 16, 15, 16])
    assert [b - a for a, b in zip(base, earlier)] == pytest.approx([0.0, -1.5, 1.5, 0.0])
    # the four always make one period, and a longer line takes its excess from the fourth
    assert sum(sensor.spacings(1260.0, 1250.0, [3, 30, 9, 21])) == pytest.approx(1250.0)
    assert sensor.spacings(1260.0, 1250.0, [16] * 4)[3] == pytest.approx(309.0 - 7.5)


def test_recorded_spacings_come_back_from_their_skews():
    from model.quad import Sensor, skews_from_spacings
    recorded = [296.77, 304.72, 329.17, 319.34]
    sensor = Sensor({"skews_ps": skews_from_spacings(recorded, 1250.0), "trim_step_ps": 1.5})
    assert sensor.spacings(1250.0, 1250.0, [16] * 4) == pytest.approx(recorded)
    with pytest.raises(ValueError, match="four spacings"):
        skews_from_spacings(recorded[:3], 1250.0)
    with pytest.raises(ValueError, match="skews_ps"):
        Sensor({"skews_ps": [1.0, 2.0], "trim_step_ps": 1.5})


def test_sensor_without_a_trim_step_refuses_to_read():
    with pytest.raises(ValueError, match="trim step"):
        sensor_reads({"skews_ps": [5.0, 0.0, 0.0]}, [16] * 4, 0, False)


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_sensor_holds_its_level(level):
    settings = {"mode": "stuck", "level": level, "skews_ps": [5.0, 0.0, 0.0, 0.0]}
    for qswap in (False, True):
        for qen in (False, True):
            assert sensor_reads(settings, [16] * 4, 0, qswap, qen) == level


def test_unknown_sensor_mode_fails():
    with pytest.raises(ValueError):
        sensor_reads({"mode": "open"}, [16] * 4, 0, False)
