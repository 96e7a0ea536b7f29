#!/usr/bin/env python3
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim, runs  # noqa: E402
from model.line import FINE_MAX, LineTable  # noqa: E402
from model.loop import DIVIDE, Scenario, preset_writes, table_writes  # noqa: E402
from model.quad import TRIM_MID  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "line_table_tt.csv"
DETECTOR_OFFSET_PS = -1.1       # blocks bench at tt, release 0.1

# The slowest and fastest lines the code plan allows (band 0 code 0 at 1.10 ns, band 9 code 63 at
# 2.8 ns), made by scaling the typical table as a whole.
SLOWEST_START_PS = 1100.0
FASTEST_END_PS = 2800.0

COLD_LIMIT = 400
RELOCK_LIMIT = 64
HOLD = 16
WALK_CODES = 20
REG_CTRL, REG_CAL_WAIT = 0, 12
CAL_REQUEST = 0x02
CAL_WAIT = 2                    # the model's sensor settles at once
CAL_CYCLES = 2000
CAL_STANDBY_AFTER = 113
SKEWS_PS = [4.0, -3.0, 2.5, -3.5]
# One stage 30 ps slow is beyond the 22 ps that a trim can take off it.
SKEWS_FAIL_PS = [30.0, -10.0, -10.0, -10.0]
TRIM_STEP_PS = 1.4
HARMONIC_TRACK_CYCLES = 200
HARMONIC_BROKEN_CYCLES = 300
# A harmonic cell that never reads one period, at every period and duty the blocks bench measures.
EMPTY_WINDOW = {"cases": [{"period_ps": period, "duty": duty, "low_ps": None, "high_ps": None}
                          for period in (1250.0, 2500.0) for duty in (0.4, 0.5, 0.6)]}


class Miss(Exception):
    pass


def check(condition, message):
    if not condition:
        raise Miss(message)


# HELPERS
def scenario(name, table, period_ps, **settings):
    return Scenario(name=name, rows=table.rows(), period_ps=period_ps, offset_ps=DETECTOR_OFFSET_PS,
                    delay_per_celsius=table.delay_per_celsius, **settings)


def codes(record, cycle):
    return record["band"][cycle], record["fine"][cycle]


def one_period(table, record, cycle=-1):
    """Line error from one period at a cycle, in fine steps of its band."""
    band, fine = codes(record, cycle)
    celsius = record["celsius"][cycle]
    error = table.delay_ps(band, fine, celsius) - DETECTOR_OFFSET_PS - record["period_ps"][cycle]
    return error / table.step_ps(band, min(fine, FINE_MAX - 1))


def held_lock(table, record, first):
    """Locked to one period from first to the end, the code within one of its final value."""
    check(first is not None, "never locked")
    check(all(record["locked"][first:]), f"locked dropped after cycle {first}")
    settled = runs.settled_from(record, first, hold=HOLD)
    steps = one_period(table, record)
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
def reset_case(logic, table, report):
    result = logic.run(scenario("reset", table, runs.PERIOD_800_PS, cycles=60,
                                events=[{"kind": "reset", "cycles": 2, "when": {"cycle": 40}}]))
    report["unknown_outputs"] = len(result["unknown_outputs"])
    record = result["record"]
    for cycle in (0, 1, 2, 42):
        check(codes(record, cycle) == (0, 0) and record["trims"][cycle] == [16] * 4
              and not record["locked"][cycle] and not record["cal_done"][cycle],
              f"outputs at cycle {cycle} are not the reset values")
    return result, "reset values at start and after an asynchronous reset"


def cold_case(logic, table, period_ps, duty=0.5, name=None):
    result = logic.run(scenario(name, table, period_ps, duty=duty, cycles=COLD_LIMIT + HOLD,
                                stop_after_locked=2 * HOLD,
                                writes=table_writes(table.restart_codes(), runs.TABLE_FIRST)))
    record = result["record"]
    first = result["locked_at"]
    check(first is not None and first <= COLD_LIMIT, f"no lock in {COLD_LIMIT} cycles")
    held_lock(table, record, first)
    return result, f"locked at cycle {first}, band {record['band'][-1]} fine {record['fine'][-1]}"


def lock_then(table, period_ps, name, events, after, point=None):
    """Preset at the lock point, track until locked, then the events; runs after cycles more."""
    band, fine = point or table.lock_point(period_ps + DETECTOR_OFFSET_PS)
    writes, release = preset_writes(band, fine, runs.PRESET_FIRST)
    writes = table_writes(table.restart_codes(), runs.TABLE_FIRST) + writes
    for event in events:
        event.setdefault("when", {"cycle": release + 1, "locked_for": 4})
    return scenario(name, table, period_ps, writes=writes, events=events, cycles=release + HOLD + after), release


def walk_case(logic, table, codes_away, standby=False):
    band, fine = table.lock_point(runs.PERIOD_800_PS + DETECTOR_OFFSET_PS)
    target = fine + codes_away
    period = table.delay_ps(band, target) - DETECTOR_OFFSET_PS
    event = {"kind": "standby", "duration_ns": 200.0, "period_ps": period} if standby else \
            {"kind": "period", "period_ps": period}
    name = f"walk_{'standby' if standby else 'running'}_{'up' if codes_away > 0 else 'down'}"
    case, _ = lock_then(table, runs.PERIOD_800_PS, name, [event], after=60)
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


def band_move_case(logic, table, direction):
    band, _ = table.lock_point(runs.PERIOD_800_PS + DETECTOR_OFFSET_PS)
    start, target = ((56, 25) if direction > 0 else (8, 45))
    start_period = table.delay_ps(band, start) - DETECTOR_OFFSET_PS
    period = table.delay_ps(band + direction, target) - DETECTOR_OFFSET_PS
    name = f"band_move_{'up' if direction > 0 else 'down'}"
    case, _ = lock_then(table, start_period, name, [{"kind": "period", "period_ps": period}], after=60,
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
    settled = held_lock(table, record, start)
    return result, (f"one band move of {jump:+.1f} ps, within one code {settled - start} cycles "
                    f"after the change")


def rate_case(logic, table, first_ps, second_ps, standby):
    event = ({"kind": "standby", "duration_ns": 200.0, "period_ps": second_ps} if standby
             else {"kind": "period", "period_ps": second_ps})
    name = f"rate_{1e6 / first_ps:.0f}_to_{1e6 / second_ps:.0f}{'_standby' if standby else ''}"
    event["when"] = {"locked_for": HOLD}
    result = logic.run(scenario(name, table, first_ps, cycles=3 * COLD_LIMIT, stop_after_locked=0,
                                events=[event], writes=table_writes(table.restart_codes(), runs.TABLE_FIRST)))
    record = result["record"]
    start = event_cycle(result, event["kind"])
    steps = one_period(table, record)
    check(abs(steps) <= 3, f"the line ends {steps:.0f} fine steps from one period (band {record['band'][-1]} "
                           f"fine {record['fine'][-1]}, {record['delay_ps'][-1]:.0f} ps at a "
                           f"{record['period_ps'][-1]:.0f} ps period)")
    # A rate change may pass through loss of lock and a new band search, so the lock that counts
    # is the one held to the end.
    relocked = next((cycle for cycle in range(len(record["locked"]) - 1, start - 1, -1)
                     if not record["locked"][cycle]), start - 1) + 1
    check(relocked < len(record["locked"]), "not locked at the end")
    settled = held_lock(table, record, relocked)
    held = "locked throughout" if relocked <= start else f"locked again {relocked - start} cycles"
    return result, f"{held}, within one code {settled - start} cycles after the change"


def harmonic_track_case(logic, table, duty):
    """Cold lock at the duty, then tracking at one period with no harmonic restart, at both rates."""
    details = []
    for period in (runs.PERIOD_400_PS, runs.PERIOD_800_PS):
        name = f"harmonic_{1e6 / period:.0f}_duty{round(100 * duty)}"
        result = logic.run(scenario(name, table, period, duty=duty, cycles=COLD_LIMIT + HARMONIC_TRACK_CYCLES,
                                    stop_after_locked=HARMONIC_TRACK_CYCLES,
                                    writes=table_writes(table.restart_codes(), runs.TABLE_FIRST)))
        known(result)
        record, first = result["record"], result["locked_at"]
        check(first is not None, f"{name}: never locked")
        # A restart clears locked, so a lock held to the end saw none.
        check(all(record["locked"][first:]) and len(record["locked"]) - first > HARMONIC_TRACK_CYCLES,
              f"{name}: the lock from cycle {first} did not hold {HARMONIC_TRACK_CYCLES} cycles")
        check(all(record["one_period"][first:]), f"{name}: the harmonic cell read two periods in tracking")
        held_lock(table, record, first)
        details.append(f"{1e6 / period:.0f} MHz locked from cycle {first}")
    return None, ", ".join(details) + f", no restart in {HARMONIC_TRACK_CYCLES} cycles"


def harmonic_broken_case(logic, table):
    """A harmonic cell that never reads one period keeps restarting the search."""
    result = logic.run(scenario("harmonic_broken", table, runs.PERIOD_800_PS, cycles=HARMONIC_BROKEN_CYCLES,
                                harmonic=EMPTY_WINDOW,
                                writes=table_writes(table.restart_codes(), runs.TABLE_FIRST)))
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


def calibration_case(logic, table, beyond, standby=False, stuck=None):
    sensor = {"mode": "spacing", "skews_ps": SKEWS_FAIL_PS if beyond else SKEWS_PS, "trim_step_ps": TRIM_STEP_PS}
    if stuck is not None:
        sensor = {"mode": "stuck", "level": stuck}
    writes = {"kind": "writes", "writes": [(REG_CAL_WAIT, CAL_WAIT), (REG_CTRL, CAL_REQUEST)]}
    events = [writes, {"kind": "quad", "quad": sensor}]
    if standby:
        events.append({"kind": "standby", "duration_ns": 200.0})
    name = ("cal_fail" if beyond else f"cal_stuck_{'high' if stuck else 'low'}" if stuck is not None
            else "cal_standby" if standby else "cal_pass")
    case, _ = lock_then(table, runs.PERIOD_800_PS, name, events, after=CAL_CYCLES)
    case.events[0]["when"] = {"cycle": case.writes[-1][0] + 1, "locked_for": HOLD}
    case.events[1]["when"] = {"cycle": 0}
    if standby:
        # in the middle of the first pass, with a decision half done
        case.events[2]["when"] = {"cycle": case.writes[-1][0] + 1, "locked_for": HOLD + CAL_STANDBY_AFTER}
    result = logic.run(case)
    record = result["record"]
    start = event_cycle(result, "writes")
    done = next((cycle for cycle in range(start, len(record["cal_done"])) if record["cal_done"][cycle]), None)
    check(done is not None, f"cal_done never rose in {CAL_CYCLES} cycles")
    if beyond:
        check(record["cal_fail"][-1] == 1, "cal_fail is not set")
    elif stuck is not None:
        # The sensor probe moves pair 0 and puts it back, so the trims end where they started.
        check(record["cal_fail"][-1] == 1, "cal_fail is not set")
        check(record["trims"][-1] == [TRIM_MID] * 4, f"trims {record['trims'][-1]} not restored")
        check(len(set(record["fine"][done:])) > 1, "the fine code stopped moving after cal_fail")
    else:
        check(record["cal_fail"][-1] == 0, "cal_fail is set")
        stages = [skew + (trim - TRIM_MID) * TRIM_STEP_PS for skew, trim in zip(SKEWS_PS, record["trims"][-1])]
        spread = max(stages) - min(stages)
        check(spread <= 2 * TRIM_STEP_PS, f"trimmed stage spread {spread:.1f} ps, trims {record['trims'][-1]}")
    if standby:
        wake = event_cycle(result, "standby")
        check(start < wake < done, f"the standby at cycle {wake} did not fall inside the calibration")
    check(all(record["locked"][start:]), "the loop lost lock during calibration")
    held_lock(table, record, start)
    return result, f"cal_done at cycle {done} with cal_fail {record['cal_fail'][-1]}, trims {record['trims'][-1]}"


def relock_case(logic, table, period_ps):
    count = runs.relock_cycles(table, DETECTOR_OFFSET_PS, logic, periods=(period_ps,))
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


def lost_pulse_case(logic, table, period_ps):
    """One input pulse lost in lock: the harmonic check restarts the search once, through the gate's
    drain, and the loop locks again at one period within a cold lock's cycles plus RESTART_CYCLES."""
    name = f"lost_pulse_{1e6 / period_ps:.0f}"
    writes = table_writes(table.restart_codes(), runs.TABLE_FIRST)
    cold = logic.run(scenario(f"{name}_cold", table, period_ps, cycles=COLD_LIMIT + HOLD, stop_after_locked=2 * HOLD,
                              writes=writes))["locked_at"]
    check(cold is not None, "no cold lock to take the bound from")
    bound = cold + RESTART_CYCLES
    case, _ = lock_then(table, period_ps, name, [{"kind": "lost_pulse"}], after=bound + 3 * HOLD)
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
    held_lock(table, record, relocked)
    return result, (f"one restart, locked again {cycles} divided cycles after the lost pulse (bound {bound}, "
                    f"a cold lock's {cold} and {RESTART_CYCLES} for the restart)")


# RESTART CODES LEARNED FROM THE LINE
# The input period drifts at RAMP_PS a cycle across one band pair and stops half a fine step past
# each end of its overlap.
RAMP_PS = 2.0
RAMP_HOLD = 40
LEARN_CODES = 2
RESET_UP, RESET_DOWN = 15, 48   # reset values of the logic's restart table


def learn_pair(table, direction):
    """Lower band of the pair whose reset entry for a move in this direction is furthest from the
    table's own, among the pairs whose overlap lies between the 800 and 400 MHz periods."""
    equal = table.restart_codes()
    best = None
    for low in range(9):
        shortest = table.delay_ps(low + 1, 0) - DETECTOR_OFFSET_PS
        longest = table.delay_ps(low, FINE_MAX) - DETECTOR_OFFSET_PS
        if runs.PERIOD_800_PS <= shortest and longest <= runs.PERIOD_400_PS:
            error = abs(RESET_UP - equal[low]) if direction > 0 else abs(RESET_DOWN - equal[9 + low])
            if best is None or error > best[0]:
                best = (error, low)
    check(best is not None, "no band pair overlaps between the 800 and 400 MHz periods")
    return best[1]


def learn_case(logic, table, direction):
    """From the reset table, three band moves of alternate directions: the third lands within
    LEARN_CODES of the table's equal-delay code, because the first one taught the logic its entry."""
    low = learn_pair(table, direction)
    high = low + 1
    below = table.delay_ps(high, 0) - DETECTOR_OFFSET_PS - table.step_ps(high, 0) / 2
    above = table.delay_ps(low, FINE_MAX) - DETECTOR_OFFSET_PS + table.step_ps(low, FINE_MAX - 1) / 2
    start_band, start_code = (low, FINE_MAX - 8) if direction > 0 else (high, 8)
    start = table.delay_ps(start_band, start_code) - DETECTOR_OFFSET_PS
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
    result = logic.run(scenario(name, table, start, writes=writes, events=events, cycles=cycle))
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
    held_lock(table, record, moves[2])
    return result, (f"bands {low} and {high}, moves land {landed[0]:+d}, {landed[1]:+d} and {landed[2]:+d} codes from "
                    f"the equal delay (entries {entries[0]} and {entries[1]} of the reset table, then the learned "
                    f"entry {entries[2]})")


def cases(table, report):
    spread = {"tt": table, "slow": table.scaled(SLOWEST_START_PS / table.delay_ps(0, 0)),
              "fast": table.scaled(FASTEST_END_PS / table.delay_ps(9, FINE_MAX))}
    out = [("reset", reset_case, (table, report))]
    for corner, line in spread.items():
        for period in (runs.PERIOD_400_PS, runs.PERIOD_800_PS):
            name = f"cold_{1e6 / period:.0f}_{corner}"
            out.append((name, cold_case, (line, period, 0.5, name)))
    for duty in (0.4, 0.6):
        for period in (runs.PERIOD_400_PS, runs.PERIOD_800_PS):
            name = f"cold_{1e6 / period:.0f}_duty{round(100 * duty)}"
            out.append((name, cold_case, (table, period, duty, name)))
    for away in (WALK_CODES, -WALK_CODES):
        for standby in (False, True):
            name = f"walk_{'standby' if standby else 'running'}_{'up' if away > 0 else 'down'}"
            out.append((name, walk_case, (table, away, standby)))
    for direction in (1, -1):
        out.append((f"band_move_{'up' if direction > 0 else 'down'}", band_move_case, (table, direction)))
    for standby in (False, True):
        for first, second in ((runs.PERIOD_800_PS, runs.PERIOD_400_PS), (runs.PERIOD_400_PS, runs.PERIOD_800_PS)):
            name = f"rate_{1e6 / first:.0f}_to_{1e6 / second:.0f}{'_standby' if standby else ''}"
            out.append((name, rate_case, (table, first, second, standby)))
    for duty in (0.4, 0.6):
        out.append((f"harmonic_duty{round(100 * duty)}", harmonic_track_case, (table, duty)))
    out.append(("harmonic_broken", harmonic_broken_case, (table,)))
    out.append(("cal_pass", calibration_case, (table, False)))
    out.append(("cal_fail", calibration_case, (table, True)))
    out.append(("cal_standby", calibration_case, (table, False, True)))
    for level in (0, 1):
        out.append((f"cal_stuck_{'high' if level else 'low'}", calibration_case, (table, False, False, level)))
    for period in (runs.PERIOD_400_PS, runs.PERIOD_800_PS):
        out.append((f"relock_{1e6 / period:.0f}", relock_case, (table, period)))
    for period in (runs.PERIOD_800_PS, runs.PERIOD_400_PS):
        out.append((f"lost_pulse_{1e6 / period:.0f}", lost_pulse_case, (table, period)))
    for direction in (-1, 1):
        out.append((f"band_learn_{'up' if direction > 0 else 'down'}", learn_case, (table, direction)))
    return out


def run(folder, table_path=TABLE, only=None, files=None):
    """Every case, or those named in only; returns (failures, unknown_outputs, lines to print)."""
    table = LineTable.read(table_path)
    logic = cosim.Logic(folder, files)
    failures, lines, report = 0, [], {}
    for name, case, arguments in cases(table, report):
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
    return failures, report.get("unknown_outputs"), lines


def main():
    parser = argparse.ArgumentParser(description="renquad_ctrl under cocotb, closed around the loop model.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--only", nargs="*")
    args = parser.parse_args()
    if not args.out:
        print("logic_bench: give --out or run it through signoff", file=sys.stderr)
        return 2
    start = time.process_time()
    try:
        failures, unknown, lines = run(Path(args.out) / "logic", args.table, args.only)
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
