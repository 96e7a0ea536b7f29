#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim, runs  # noqa: E402
from model.line import BANDS, FINE_MAX, LineTable  # noqa: E402
from model.loop import DIVIDE, preset_writes, table_writes  # noqa: E402
from model.quad import TRIM_MID, Sensor, skews_from_spacings  # noqa: E402

# IDEAL LINE
# The cases that need no measured line run on a line made from an equation, ten bands 1.2 apart from
# 0.95 ns, each 28% longer at code 63 than at code 0 and linear in the code, with no detector offset
# and the ideal harmonic cell.
IDEAL_START_PS = 950.0
IDEAL_BAND_RATIO = 1.2
IDEAL_FINE_RANGE = 0.28

COLD_LIMIT = 400
RELOCK_LIMIT = 64
HOLD = 16
WALK_CODES = 20
END_MARGIN = 4                  # codes a walk or a band move keeps from either end of its band
BAND_MOVE_START = 7             # codes inside the band's end where a band move starts
BAND_MOVE_BEYOND = 6            # fine steps past the band's end where the new lock lies
REG_CTRL, REG_CAL_WAIT = 0, 12
CAL_REQUEST = 0x02
CAL_WAIT = 2                    # the model's sensor settles at once
CAL_CYCLES = 6000
CAL_STANDBY_AFTER = 113
TRIM_STEP_PS = 1.5
SPACING_LIMIT_PS = 12.0         # the specification's quadrature spacing error after trim
SKEWS_PS = [4.0, -3.0, 2.5]
# clk90 60 ps late needs its edge 30 ps from the mean of the four, beyond the 24 ps a trim reaches.
SKEWS_FAIL_PS = [60.0, -20.0, -20.0]
# Spacings of three recorded mismatch samples of the quad bench, in ps. The third is sample 6 of run quad10.
RECORDED_SPACINGS_PS = {
    "cal_sample_1": [317.10, 308.54, 291.32, 333.04],
    "cal_sample_2": [319.99, 298.03, 329.13, 302.85],
    "cal_sample_3": [296.77, 304.72, 329.17, 319.34],
}
# Within 3 ps of quadrature, with the sensor's path offset inside its dead zone on every pair.
OFFSET_SPACINGS_PS = [315.0, 310.5, 314.5, 310.0]
PATH_OFFSET_PS = 7.0
HARMONIC_TRACK_CYCLES = 200
HARMONIC_BROKEN_CYCLES = 300
# A harmonic cell that never reads one period, at every period and duty the blocks bench measures.
EMPTY_WINDOW = {"cases": [{"period_ps": period, "duty": duty, "low_ps": None, "high_ps": None}
                          for period in (1250.0, 2500.0) for duty in (0.4, 0.5, 0.6)]}


class Miss(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Line:
    """What the cases take from the blocks bench of one corner, or from the ideal line."""

    table: LineTable
    offset_ps: float = 0.0
    harmonic: dict = None           # the harmonic cell's measured window, None for the ideal cell


def ideal_line():
    rows = [(band, code, IDEAL_START_PS * IDEAL_BAND_RATIO ** band * (1 + IDEAL_FINE_RANGE * code / FINE_MAX) / 1e3)
            for band in range(BANDS) for code in (0, FINE_MAX)]
    return Line(LineTable.from_rows(rows))


def check(condition, message):
    if not condition:
        raise Miss(message)


# HELPERS
def scenario(name, line, period_ps, **settings):
    settings.setdefault("harmonic", line.harmonic)
    return runs.scenario(name, line.table, line.offset_ps, period_ps, **settings)


def codes(record, cycle):
    return record["band"][cycle], record["fine"][cycle]


def one_period(line, record, cycle=-1):
    """Line error from one period at a cycle, in fine steps of its band."""
    band, fine = codes(record, cycle)
    celsius = record["celsius"][cycle]
    error = line.table.delay_ps(band, fine, celsius) - line.offset_ps - record["period_ps"][cycle]
    return error / line.table.step_ps(band, min(fine, FINE_MAX - 1))


def held_lock(line, record, first):
    """Locked to one period from first to the end, the code within one of its final value."""
    check(first is not None, "never locked")
    check(all(record["locked"][first:]), f"locked dropped after cycle {first}")
    settled = runs.settled_from(record, first, hold=HOLD)
    steps = one_period(line, record)
    check(abs(steps) <= 3, f"locked {steps:.1f} fine steps from one period at band "
                           f"{record['band'][-1]} fine {record['fine'][-1]}")
    return settled


def event_cycle(result, kind):
    cycles = [cycle for cycle, name in result["events"] if name == kind]
    check(cycles, f"the {kind} event never fired")
    return cycles[0]


def known(result):
    check(not result["unknown_outputs"], f"unknown outputs {', '.join(result['unknown_outputs'][:4])}")
    record = result["record"]
    broken = [cycle for cycle, (band, fine) in enumerate(zip(record["band"], record["fine"])) if band < 0 or fine < 0]
    check(not broken, f"band_therm or fine_therm is not a thermometer code at cycle {broken[:1]}")


# CASES
def reset_case(logic, line, report):
    result = logic.run(scenario("reset", line, runs.PERIOD_800_PS, cycles=60,
                                events=[{"kind": "reset", "cycles": 2, "when": {"cycle": 40}}]))
    report["unknown_outputs"] = len(result["unknown_outputs"])
    record = result["record"]
    for cycle in (0, 1, 2, 42):
        check(codes(record, cycle) == (0, 0) and record["trims"][cycle] == [16] * 4
              and not record["locked"][cycle] and not record["cal_done"][cycle],
              f"outputs at cycle {cycle} are not the reset values")
    return result, "reset values at start and after an asynchronous reset"


def cold_case(logic, line, period_ps, duty=0.5, name=None):
    result = logic.run(scenario(name, line, period_ps, duty=duty, cycles=COLD_LIMIT + HOLD,
                                stop_after_locked=2 * HOLD,
                                writes=table_writes(line.table.restart_codes(), runs.TABLE_FIRST)))
    record = result["record"]
    first = result["locked_at"]
    check(first is not None and first <= COLD_LIMIT, f"no lock in {COLD_LIMIT} cycles")
    held_lock(line, record, first)
    return result, f"locked at cycle {first}, band {record['band'][-1]} fine {record['fine'][-1]}"


def lock_then(line, period_ps, name, events, after, point=None):
    """Preset at the lock point, track until locked, then the events; runs after cycles more."""
    band, fine = point or line.table.lock_point(period_ps + line.offset_ps)
    writes, release = preset_writes(band, fine, runs.PRESET_FIRST)
    writes = table_writes(line.table.restart_codes(), runs.TABLE_FIRST) + writes
    for event in events:
        event.setdefault("when", {"cycle": release + 1, "locked_for": 4})
    return scenario(name, line, period_ps, writes=writes, events=events, cycles=release + HOLD + after), release


def walk_case(logic, line, codes_away, standby=False):
    """A walk of codes_away in the 800 MHz locking band, from its lock code or, where that leaves too
    little room in the band, from the nearest code that leaves enough."""
    table = line.table
    band, fine = table.lock_point(runs.PERIOD_800_PS + line.offset_ps)
    fine = min(max(fine, END_MARGIN - min(codes_away, 0)), FINE_MAX - END_MARGIN - max(codes_away, 0))
    target = fine + codes_away
    period = table.delay_ps(band, target) - line.offset_ps
    event = {"kind": "standby", "duration_ns": 200.0, "period_ps": period} if standby else \
            {"kind": "period", "period_ps": period}
    name = f"walk_{'standby' if standby else 'running'}_{'up' if codes_away > 0 else 'down'}"
    case, _ = lock_then(line, table.delay_ps(band, fine) - line.offset_ps, name, [event], after=60,
                        point=(band, fine))
    result = logic.run(case)
    record = result["record"]
    start = event_cycle(result, event["kind"])
    check(all(other == band for other in record["band"][start:]), "the walk left its band")
    if not standby:
        check(all(record["locked"][start:]), "locked dropped during the walk")
    settled = runs.settled_from(record, start, hold=HOLD)
    check(abs(record["fine"][-1] - target) <= 1, f"settled at fine {record['fine'][-1]}, lock at {target}")
    check(settled - start <= abs(codes_away) + 4, f"{settled - start} cycles for a {abs(codes_away)}-code walk")
    return result, f"within one code {settled - start} cycles after the {event['kind']}"


def band_move_case(logic, line, direction):
    """Locked near one end of the 800 MHz locking band (or of its neighbour, where that band is the
    last one in the direction), then a period a few fine steps past that end."""
    table = line.table
    band, _ = table.lock_point(runs.PERIOD_800_PS + line.offset_ps)
    band = min(max(band, 0 - min(direction, 0)), BANDS - 1 - max(direction, 0))
    end = FINE_MAX if direction > 0 else 0
    start = end - direction * BAND_MOVE_START
    beyond = table.delay_ps(band, end) + direction * BAND_MOVE_BEYOND * table.step_ps(band, min(end, FINE_MAX - 1))
    target = table.lock_code(band + direction, beyond)
    check(target is not None and END_MARGIN <= target <= FINE_MAX - END_MARGIN,
          f"band {band + direction} holds {beyond:.0f} ps only at code {target}, too near its ends")
    start_period = table.delay_ps(band, start) - line.offset_ps
    period = beyond - line.offset_ps
    name = f"band_move_{'up' if direction > 0 else 'down'}"
    case, _ = lock_then(line, start_period, name, [{"kind": "period", "period_ps": period}], after=60,
                        point=(band, start))
    result = logic.run(case)
    record = result["record"]
    start = event_cycle(result, "period")
    check(record["band"][-1] == record["band"][start] + direction, f"ended in band {record['band'][-1]}")
    bands = record["band"]
    moves = [cycle for cycle in range(start + 1, len(bands)) if bands[cycle] != bands[cycle - 1]]
    check(len(moves) == 1, f"{len(moves)} band changes for one move")
    # The written restart table puts the new code at the equal delay, within half a step.
    jump = record["delay_ps"][moves[0]] - record["delay_ps"][moves[0] - 1]
    new_band, new_fine = codes(record, moves[0])
    check(abs(jump) <= table.step_ps(new_band, min(new_fine, FINE_MAX - 1)),
          f"the band move jumps {jump:.1f} ps to band {new_band} fine {new_fine}")
    check(all(record["locked"][start:]), "locked dropped at the band move")
    settled = held_lock(line, record, start)
    return result, (f"one band move of {jump:+.1f} ps, within one code {settled - start} cycles "
                    f"after the change")


def rate_case(logic, line, first_ps, second_ps, standby):
    event = ({"kind": "standby", "duration_ns": 200.0, "period_ps": second_ps} if standby
             else {"kind": "period", "period_ps": second_ps})
    name = f"rate_{1e6 / first_ps:.0f}_to_{1e6 / second_ps:.0f}{'_standby' if standby else ''}"
    event["when"] = {"locked_for": HOLD}
    result = logic.run(scenario(name, line, first_ps, cycles=3 * COLD_LIMIT, stop_after_locked=0,
                                events=[event], writes=table_writes(line.table.restart_codes(), runs.TABLE_FIRST)))
    record = result["record"]
    start = event_cycle(result, event["kind"])
    steps = one_period(line, record)
    check(abs(steps) <= 3, f"the line ends {steps:.0f} fine steps from one period (band {record['band'][-1]} "
                           f"fine {record['fine'][-1]}, {record['delay_ps'][-1]:.0f} ps at a "
                           f"{record['period_ps'][-1]:.0f} ps period)")
    # A rate change may pass through loss of lock and a new band search, so the lock that counts
    # is the one held to the end.
    relocked = next((cycle for cycle in range(len(record["locked"]) - 1, start - 1, -1)
                     if not record["locked"][cycle]), start - 1) + 1
    check(relocked < len(record["locked"]), "not locked at the end")
    settled = held_lock(line, record, relocked)
    held = "locked throughout" if relocked <= start else f"locked again {relocked - start} cycles"
    return result, f"{held}, within one code {settled - start} cycles after the change"


def harmonic_track_case(logic, line, duty):
    """Cold lock at the duty, then tracking at one period with no harmonic restart, at both rates."""
    details = []
    for period in (runs.PERIOD_400_PS, runs.PERIOD_800_PS):
        name = f"harmonic_{1e6 / period:.0f}_duty{round(100 * duty)}"
        result = logic.run(scenario(name, line, period, duty=duty, cycles=COLD_LIMIT + HARMONIC_TRACK_CYCLES,
                                    stop_after_locked=HARMONIC_TRACK_CYCLES,
                                    writes=table_writes(line.table.restart_codes(), runs.TABLE_FIRST)))
        known(result)
        record, first = result["record"], result["locked_at"]
        check(first is not None, f"{name}: never locked")
        # A restart clears locked, so a lock held to the end saw none.
        check(all(record["locked"][first:]) and len(record["locked"]) - first > HARMONIC_TRACK_CYCLES,
              f"{name}: the lock from cycle {first} did not hold {HARMONIC_TRACK_CYCLES} cycles")
        check(all(record["one_period"][first:]), f"{name}: the harmonic cell read two periods in tracking")
        held_lock(line, record, first)
        details.append(f"{1e6 / period:.0f} MHz locked from cycle {first}")
    return None, ", ".join(details) + f", no restart in {HARMONIC_TRACK_CYCLES} cycles"


def harmonic_broken_case(logic, line):
    """A harmonic cell that never reads one period keeps restarting the search."""
    result = logic.run(scenario("harmonic_broken", line, runs.PERIOD_800_PS, cycles=HARMONIC_BROKEN_CYCLES,
                                harmonic=EMPTY_WINDOW,
                                writes=table_writes(line.table.restart_codes(), runs.TABLE_FIRST)))
    record = result["record"]
    locked, codes_at = record["locked"], list(zip(record["band"], record["fine"]))
    longest = run_length = 0
    for flag in locked:
        run_length = run_length + 1 if flag else 0
        longest = max(longest, run_length)
    restarts = sum(1 for cycle in range(1, len(codes_at))
                   if codes_at[cycle] == (0, 0) and codes_at[cycle - 1] != (0, 0))
    check(longest < HOLD, f"locked for {longest} cycles in a row")
    check(restarts >= 2, f"{restarts} returns to band 0 code 0 in {HARMONIC_BROKEN_CYCLES} cycles")
    return result, f"{restarts} searches from band 0 in {HARMONIC_BROKEN_CYCLES} cycles, longest lock {longest} cycles"


def calibration_case(logic, line, beyond, standby=False, stuck=None):
    sensor = {"mode": "spacing", "skews_ps": SKEWS_FAIL_PS if beyond else SKEWS_PS, "trim_step_ps": TRIM_STEP_PS}
    if stuck is not None:
        sensor = {"mode": "stuck", "level": stuck}
    name = ("cal_fail" if beyond else f"cal_stuck_{'high' if stuck else 'low'}" if stuck is not None
            else "cal_standby" if standby else "cal_pass")
    result, done = calibrate(logic, line, name, sensor, standby)
    record = result["record"]
    if beyond:
        check(record["cal_fail"][-1] == 1, "cal_fail is not set")
    elif stuck is not None:
        # The probe gives up on the first edge and puts it back, so the trims end where they started.
        check(record["cal_fail"][-1] == 1, "cal_fail is not set")
        check(record["trims"][-1] == [TRIM_MID] * 4, f"trims {record['trims'][-1]} not restored")
        check(len(set(record["fine"][done:])) > 1, "the fine code stopped moving after cal_fail")
    else:
        check(record["cal_fail"][-1] == 0, "cal_fail is set")
        means = trimmed_spacings(record, sensor, done)
        spread = max(means) - min(means)
        check(spread <= 2 * TRIM_STEP_PS, f"trimmed spacing spread {spread:.1f} ps, trims {record['trims'][-1]}")
    return result, f"cal_done at cycle {done} with cal_fail {record['cal_fail'][-1]}, trims {record['trims'][-1]}"


def calibrate(logic, line, name, sensor, standby=False):
    """Lock at 800 MHz, request a calibration with the sensor model given, and run it to cal_done."""
    writes = {"kind": "writes", "writes": [(REG_CAL_WAIT, CAL_WAIT), (REG_CTRL, CAL_REQUEST)]}
    events = [writes, {"kind": "quad", "quad": sensor}]
    if standby:
        events.append({"kind": "standby", "duration_ns": 200.0})
    case, _ = lock_then(line, runs.PERIOD_800_PS, name, events, after=CAL_CYCLES)
    case.events[0]["when"] = {"cycle": case.writes[-1][0] + 1, "locked_for": HOLD}
    case.events[1]["when"] = {"cycle": 0}
    if standby:
        # in the middle of the first turn, with a half decision under way
        case.events[2]["when"] = {"cycle": case.writes[-1][0] + 1, "locked_for": HOLD + CAL_STANDBY_AFTER}
    case.stop_after_cal_done = HOLD
    result = logic.run(case)
    record = result["record"]
    start = event_cycle(result, "writes")
    done = next((cycle for cycle in range(start + 1, len(record["cal_done"])) if record["cal_done"][cycle]), None)
    check(done is not None, f"cal_done never rose in {CAL_CYCLES} cycles")
    if standby:
        wake = event_cycle(result, "standby")
        check(start < wake < done, f"the standby at cycle {wake} did not fall inside the calibration")
    check(all(record["locked"][start:]), "the loop lost lock during calibration")
    held_lock(line, record, start)
    return result, done


def trimmed_spacings(record, sensor, done):
    """Spacings after cal_done, each averaged over the cycles that follow, so over the dither.

    The fourth spacing also carries the loop's static phase error, so the spacings are judged and not
    the trims."""
    model = Sensor(sensor)
    spacings = [model.spacings(delay, period, trims) for delay, period, trims in
                zip(record["delay_ps"][done:], record["period_ps"][done:], record["trims"][done:])]
    return [sum(cycle[k] for cycle in spacings) / len(spacings) for k in range(4)]


def spacing_case(logic, line, name, spacings_ps, null_ps=0.0):
    """A calibration from measured spacings must end with every spacing within SPACING_LIMIT_PS of a
    quarter period and cal_fail low."""
    sensor = {"mode": "spacing", "skews_ps": skews_from_spacings(spacings_ps, runs.PERIOD_800_PS),
              "trim_step_ps": TRIM_STEP_PS, "null_ps": null_ps}
    result, done = calibrate(logic, line, name, sensor)
    record = result["record"]
    means = trimmed_spacings(record, sensor, done)
    worst = max(abs(spacing - runs.PERIOD_800_PS / 4) for spacing in means)
    text = ", ".join(f"{spacing:.1f}" for spacing in means)
    check(record["cal_fail"][done] == 0, f"cal_fail is set, trims {record['trims'][done]}, spacings {text} ps")
    check(worst <= SPACING_LIMIT_PS, f"a spacing ends {worst:.1f} ps from quadrature ({text} ps), "
                                     f"trims {record['trims'][done]}")
    return result, (f"cal_done at cycle {done}, trims {record['trims'][done]}, spacings {text} ps, "
                    f"worst {worst:.1f} ps from quadrature")


def relock_case(logic, line, period_ps):
    count = runs.relock_cycles(line.table, line.offset_ps, logic, periods=(period_ps,), harmonic=line.harmonic)
    check(count <= RELOCK_LIMIT, f"{count} cycles")
    return None, f"{count} cycles after 30 C either way"


# LOST PULSE AND RESTART
# The harmonic check's six edges (two synchroniser flops and four two-period samples), the drained
# cycle and the wake edge.
RESTART_CYCLES = 8


def relocked_at(record, start):
    """First cycle of the lock held to the end of the record, start at the earliest."""
    unlocked = [cycle for cycle in range(start, len(record["locked"])) if not record["locked"][cycle]]
    return unlocked[-1] + 1 if unlocked else start


def lost_pulse_case(logic, line, period_ps):
    """One input pulse lost in lock: the harmonic check restarts the search once, through the gate's
    drain, and the loop locks again at one period within a cold lock's cycles plus RESTART_CYCLES."""
    name = f"lost_pulse_{1e6 / period_ps:.0f}"
    writes = table_writes(line.table.restart_codes(), runs.TABLE_FIRST)
    cold = logic.run(scenario(f"{name}_cold", line, period_ps, cycles=COLD_LIMIT + HOLD, stop_after_locked=2 * HOLD,
                              writes=writes))["locked_at"]
    check(cold is not None, "no cold lock to take the bound from")
    bound = cold + RESTART_CYCLES
    case, _ = lock_then(line, period_ps, name, [{"kind": "lost_pulse"}], after=bound + 3 * HOLD)
    result = logic.run(case)
    record = result["record"]
    lost = event_cycle(result, "lost_pulse")
    restarts = [cycle for cycle, kind in result["events"] if kind == "restart"]
    check(len(restarts) == 1, f"{len(restarts)} search restarts after one lost pulse")
    relocked = relocked_at(record, lost)
    check(relocked < len(record["locked"]) and relocked > lost, "not locked again at the end")
    # the drained cycle has no clk_div edge of its own, so the count runs on time
    cycles = round((record["time_ps"][relocked] - record["time_ps"][lost]) / (DIVIDE * period_ps))
    check(cycles <= bound, f"locked again {cycles} divided cycles after the lost pulse, bound {bound}")
    held_lock(line, record, relocked)
    return result, (f"one restart, locked again {cycles} divided cycles after the lost pulse (bound {bound}, "
                    f"a cold lock's {cold} and {RESTART_CYCLES} for the restart)")


# RESTART CODES LEARNED FROM THE LINE
# The input period drifts at RAMP_PS a cycle across one band pair and stops half a fine step past
# each end of its overlap.
RAMP_PS = 2.0
RAMP_HOLD = 40
LEARN_CODES = 2
RESET_UP, RESET_DOWN = 15, 48   # reset values of the logic's restart table


def learn_pair(line, direction):
    """Lower band of the pair whose reset entry for a move in this direction is furthest from the
    table's own, among the pairs whose overlap lies between the 800 and 400 MHz periods."""
    table = line.table
    equal = table.restart_codes()
    best = None
    for low in range(BANDS - 1):
        shortest = table.delay_ps(low + 1, 0) - line.offset_ps
        longest = table.delay_ps(low, FINE_MAX) - line.offset_ps
        if runs.PERIOD_800_PS <= shortest and longest <= runs.PERIOD_400_PS:
            error = abs(RESET_UP - equal[low]) if direction > 0 else abs(RESET_DOWN - equal[9 + low])
            if best is None or error > best[0]:
                best = (error, low)
    check(best is not None, "no band pair overlaps between the 800 and 400 MHz periods")
    return best[1]


def learn_case(logic, line, direction):
    """From the reset table, three band moves of alternate directions: the third lands within
    LEARN_CODES of the table's equal-delay code, because the first one taught the logic its entry."""
    table = line.table
    low = learn_pair(line, direction)
    high = low + 1
    below = table.delay_ps(high, 0) - line.offset_ps - table.step_ps(high, 0) / 2
    above = table.delay_ps(low, FINE_MAX) - line.offset_ps + table.step_ps(low, FINE_MAX - 1) / 2
    start_band, start_code = (low, FINE_MAX - 8) if direction > 0 else (high, 8)
    start = table.delay_ps(start_band, start_code) - line.offset_ps
    targets = [above, below, above] if direction > 0 else [below, above, below]
    writes, release = preset_writes(start_band, start_code)
    events, cycle, period = [], release + HOLD, start
    for target in targets:
        steps = max(1, int(abs(target - period) / RAMP_PS + 0.999))
        for step in range(1, steps + 1):
            events.append({"kind": "period", "period_ps": period + (target - period) * step / steps,
                           "when": {"cycle": cycle + step}})
        cycle, period = cycle + steps + RAMP_HOLD, target
    name = f"band_learn_{'up' if direction > 0 else 'down'}"
    result = logic.run(scenario(name, line, start, writes=writes, events=events, cycles=cycle))
    record = result["record"]
    bands = record["band"]
    moves = [cycle for cycle in range(release + 1, len(bands)) if bands[cycle] != bands[cycle - 1]]
    steps = [bands[cycle] - bands[cycle - 1] for cycle in moves]
    check(steps == [direction, -direction, direction], f"band steps {steps}, not three of alternate directions")
    check(all(record["locked"][moves[0] - 1:]), "locked dropped at a band move")
    equal = table.restart_codes(record["celsius"][-1])
    entries = [low if step > 0 else 9 + low for step in steps]
    landed = [record["fine"][cycle] - equal[entry] for cycle, entry in zip(moves, entries)]
    check(abs(landed[2]) <= LEARN_CODES, f"the second move {'up' if direction > 0 else 'down'} lands "
                                         f"{landed[2]:+d} codes from the equal delay")
    held_lock(line, record, moves[2])
    return result, (f"bands {low} and {high}, moves land {landed[0]:+d}, {landed[1]:+d} and {landed[2]:+d} codes from "
                    f"the equal delay (entries {entries[0]} and {entries[1]} of the reset table, then the learned "
                    f"entry {entries[2]})")


# WALKS PAST A BAND END
# A period step sends the loop from START_INSIDE codes inside the top of a band to PAST_CODES beyond the
# equal-delay code of the next band, so the move up comes out of a walk. A step back to START_INSIDE
# codes below the lower band's equal delay returns it, and a slow ramp then takes it up across the same
# end from lock. That second move up must land within
# LEARN_CODES of the equal delay, so the walk must not have taught the restart table its own code.
PAST_CODES = (6, 25)
START_INSIDE = 8


def walk_pair(line, past):
    """Lower band of the first pair, from the 800 MHz lock band up, whose walk stays inside its bands and
    between the 800 and 400 MHz periods."""
    table = line.table
    equal = table.restart_codes()
    first, _ = table.lock_point(runs.PERIOD_800_PS + line.offset_ps)
    for low in list(range(first, BANDS - 1)) + list(range(first - 1, -1, -1)):
        start = table.delay_ps(low, FINE_MAX - START_INSIDE) - line.offset_ps
        target_code = equal[low] + past
        if target_code > FINE_MAX - END_MARGIN:
            continue
        target = table.delay_ps(low + 1, target_code) - line.offset_ps
        if runs.PERIOD_800_PS <= start and target <= runs.PERIOD_400_PS:
            return low, start, target
    raise Miss(f"no band pair takes a walk of {past} codes past its end between the 800 and 400 MHz periods")


def walk_past_end_case(logic, line, past):
    table = line.table
    low, start, target = walk_pair(line, past)
    step = table.step_ps(low, FINE_MAX - 1)
    above = table.delay_ps(low, FINE_MAX) - line.offset_ps + step / 2
    below_code = table.restart_codes()[9 + low] - START_INSIDE
    check(below_code >= END_MARGIN, f"band {low} meets band {low + 1} code 0 only {below_code + START_INSIDE} codes "
                                    f"from its own code 0")
    below = table.delay_ps(low, below_code) - line.offset_ps
    back = FINE_MAX + past + HOLD
    walk = START_INSIDE + past + HOLD + 8
    events = [{"kind": "period", "period_ps": target}]
    case, release = lock_then(line, start, f"walk_past_end_{past}", events, after=0, point=(low, FINE_MAX - START_INSIDE))
    first = release + HOLD + 4
    events[0]["when"] = {"cycle": first, "locked_for": 4}
    ramp_from = first + walk + back
    events.append({"kind": "period", "period_ps": below, "when": {"cycle": first + walk}})
    steps = max(1, math.ceil((above - below) / RAMP_PS))
    for k in range(1, steps + 1):
        events.append({"kind": "period", "period_ps": below + (above - below) * k / steps,
                       "when": {"cycle": ramp_from + k}})
    case.events = events
    case.cycles = ramp_from + steps + RAMP_HOLD
    result = logic.run(case)
    record = result["record"]
    bands = record["band"]
    moves = [cycle for cycle in range(release + 1, len(bands)) if bands[cycle] != bands[cycle - 1]]
    directions = [bands[cycle] - bands[cycle - 1] for cycle in moves]
    check(directions == [1, -1, 1], f"band steps {directions}, not up, down and up again")
    check(moves[0] < first + walk and moves[2] > ramp_from, f"band moves at cycles {moves}, out of their phases")
    equal = table.restart_codes(record["celsius"][-1])
    landed = [record["fine"][cycle] - equal[low if step > 0 else 9 + low] for cycle, step in zip(moves, directions)]
    walked = record["fine"][first + walk - 1] - equal[low]
    check(abs(landed[2]) <= LEARN_CODES, f"the move up from lock lands {landed[2]:+d} codes from the equal delay "
                                         f"after a walk that settled {walked:+d} codes past it")
    check(all(record["locked"][moves[2]:]), "locked dropped at the move from lock")
    held_lock(line, record, moves[2])
    return result, (f"bands {low} and {low + 1}, the walk settled {walked:+d} codes past the equal delay, "
                    f"the move up from lock lands {landed[2]:+d} codes from it")


# CASE LISTS
def line_free_cases(line, report):
    """Cases that need no measured line, run by the logic bench on the ideal line."""
    out = [("reset", reset_case, (line, report)),
           ("harmonic_broken", harmonic_broken_case, (line,)),
           ("cal_pass", calibration_case, (line, False)),
           ("cal_fail", calibration_case, (line, True)),
           ("cal_standby", calibration_case, (line, False, True))]
    for level in (0, 1):
        out.append((f"cal_stuck_{'high' if level else 'low'}", calibration_case, (line, False, False, level)))
    for name, spacings in RECORDED_SPACINGS_PS.items():
        out.append((name, spacing_case, (line, name, spacings)))
    out.append(("cal_path_offset", spacing_case, (line, "cal_path_offset", OFFSET_SPACINGS_PS, PATH_OFFSET_PS)))
    return out


def line_cases(line):
    """Cases that depend on the line, run by the blocks bench on its own corner's line."""
    out = []
    for duty in (0.5, 0.4, 0.6):
        for period in (runs.PERIOD_400_PS, runs.PERIOD_800_PS):
            name = f"cold_{1e6 / period:.0f}" + ("" if duty == 0.5 else f"_duty{round(100 * duty)}")
            out.append((name, cold_case, (line, period, duty, name)))
    for away in (WALK_CODES, -WALK_CODES):
        for standby in (False, True):
            name = f"walk_{'standby' if standby else 'running'}_{'up' if away > 0 else 'down'}"
            out.append((name, walk_case, (line, away, standby)))
    for direction in (1, -1):
        out.append((f"band_move_{'up' if direction > 0 else 'down'}", band_move_case, (line, direction)))
    for standby in (False, True):
        for first, second in ((runs.PERIOD_800_PS, runs.PERIOD_400_PS), (runs.PERIOD_400_PS, runs.PERIOD_800_PS)):
            name = f"rate_{1e6 / first:.0f}_to_{1e6 / second:.0f}{'_standby' if standby else ''}"
            out.append((name, rate_case, (line, first, second, standby)))
    for duty in (0.4, 0.6):
        out.append((f"harmonic_duty{round(100 * duty)}", harmonic_track_case, (line, duty)))
    for period in (runs.PERIOD_400_PS, runs.PERIOD_800_PS):
        out.append((f"relock_{1e6 / period:.0f}", relock_case, (line, period)))
    for period in (runs.PERIOD_800_PS, runs.PERIOD_400_PS):
        out.append((f"lost_pulse_{1e6 / period:.0f}", lost_pulse_case, (line, period)))
    for direction in (-1, 1):
        out.append((f"band_learn_{'up' if direction > 0 else 'down'}", learn_case, (line, direction)))
    for past in PAST_CODES:
        out.append((f"walk_past_end_{past}", walk_past_end_case, (line, past)))
    return out


# RUNS
def run_cases(logic, cases, only=None):
    """Every case, or those named in only; returns (failures, lines to print)."""
    unknown = set(only or ()) - {name for name, _, _ in cases}
    if unknown:
        raise ValueError(f"no case named {', '.join(sorted(unknown))}")
    failures, lines = 0, []
    for name, case, arguments in cases:
        if only and name not in only:
            continue
        try:
            result, detail = case(logic, *arguments)
            if result is not None:
                known(result)
            passed = True
        except (Miss, runs.LockError) as error:
            result, detail, passed = None, str(error), False
        except cosim.CosimError as error:
            result, detail, passed = None, f"could not run: {error}", False
        failures += not passed
        lines.append(f"case {name}  {'pass' if passed else 'MISS'}  {detail}".replace("=", ":"))
    return failures, lines


def run(folder, only=None, files=None):
    """The cases that need no measured line, on the ideal line; returns (failures, unknown_outputs, lines)."""
    report = {}
    cases = line_free_cases(ideal_line(), report)
    failures, lines = run_cases(cosim.Logic(folder, files), cases, only)
    return failures, report.get("unknown_outputs"), lines


def run_line(logic, line, only=None):
    """The line-dependent cases on one corner's line, with a built logic or one built in a folder;
    returns (failures, lines)."""
    logic = logic if hasattr(logic, "run") else cosim.Logic(logic)
    return run_cases(logic, line_cases(line), only)


def main():
    parser = argparse.ArgumentParser(description="renquad_ctrl under cocotb, closed around the loop model.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--only", nargs="*")
    args = parser.parse_args()
    if not args.out:
        print("logic_bench: give --out or run it through signoff", file=sys.stderr)
        return 2
    start = time.process_time()
    try:
        failures, unknown, lines = run(Path(args.out) / "logic", args.only)
    except (cosim.CosimError, ValueError, OSError) as error:
        print(f"logic_bench: cannot run: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    misses = [line.split()[1] for line in lines if "  MISS  " in line]
    if misses:
        print("listed misses: " + ", ".join(misses))
    print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    children = os.times()
    print(f"cpu_minutes = {(time.process_time() - start + children.children_user + children.children_system) / 60:.3g}")
    return 0 if unknown is not None else 1


if __name__ == "__main__":
    sys.exit(main())
