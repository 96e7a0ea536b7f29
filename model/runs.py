import dataclasses
import math

from model.cosim import Logic
from model.line import BANDS, FINE_MAX, LineTable
from model.loop import DIVIDE, Scenario, preset_writes, table_writes

PERIOD_800_PS = 1250.0
PERIOD_775_PS = 1e6 / 775
PERIOD_400_PS = 2500.0
START_OFFSET_CODES = 8
COLD_LOCK_CYCLES = 600          # beyond the 400-cycle row, so a slow lock still gives a figure
DUTIES = (0.4, 0.5, 0.6)
DRIFT_CELSIUS = 30.0
CELSIUS_RANGE = (-40.0, 125.0)
TRACK_CYCLES = 24               # tracking after a release before a step or a standby
TABLE_FIRST = 8                 # first edge of the restart table writes
PRESET_FIRST = TABLE_FIRST + 19
AFTER_CYCLES = 40
SETTLED_HOLD = 16
STANDBY_NS = 200.0


class LockError(RuntimeError):
    pass


def as_table(table):
    """A LineTable, or one read from a CSV file as the blocks bench writes it."""
    return table if isinstance(table, LineTable) else LineTable.read(table)


def code_key(band, fine):
    return band * (FINE_MAX + 1) + fine


def _logic(logic_or_folder):
    """A built logic (anything with run(scenario)), or one built in the given folder."""
    return logic_or_folder if hasattr(logic_or_folder, "run") else Logic(logic_or_folder)


def scenario(name, table, offset_ps, period_ps, **settings):
    """A scenario on a line table, starting at the table's temperature."""
    return Scenario(name=name, rows=table.rows(), period_ps=period_ps, offset_ps=offset_ps,
                    coefficients=table.coefficients, table_celsius=table.table_celsius,
                    partial_table=len(table.codes) < BANDS, **settings)


def settled_from(record, first, hold=SETTLED_HOLD):
    """First cycle from which every code stays in the final band within one fine code of the final one."""
    bands, fines = record["band"], record["fine"]
    final = (bands[-1], fines[-1])
    start = first
    for cycle in range(first, len(fines)):
        if bands[cycle] != final[0] or abs(fines[cycle] - final[1]) > 1:
            start = cycle + 1
    if len(fines) - start < hold:
        raise LockError(f"the code is still moving at cycle {start} of {len(fines)}")
    return start


def _check_preset(record, release, band, fine):
    if (record["band"][release], record["fine"][release]) != (band, fine):
        raise LockError(f"the preset band {band} fine {fine} did not reach the logic: band "
                        f"{record['band'][release]} fine {record['fine'][release]} at the release")


# MODEL RESPONSES FOR THE AGREEMENT FIGURE
def responses(logic, table, offset_ps, band, start_code, name="model", step_code=None,
              step_after=TRACK_CYCLES, harmonic=None, step_table=None):
    """Acquisition from start_code and the 800 to 775 MHz step, as the agreement figure takes them.

    The step run is released from step_code (start_code by default), and the step is launched on the
    first clk_div edge at least step_after cycles after the release at which the decision register
    holds "decrease". Both should match the transistor runs they are compared with. step_table, swept
    at the 775 MHz clock, serves the cycles after the step.
    """
    logic = _logic(logic)
    writes, release = preset_writes(band, start_code)
    step_writes, _ = preset_writes(band, start_code if step_code is None else step_code)
    out = {}
    acquisition = scenario(f"{name}_acquisition", table, offset_ps, PERIOD_800_PS, writes=writes,
                           cycles=release + AFTER_CYCLES, harmonic=harmonic)
    record = logic.run(acquisition)["record"]
    _check_preset(record, release, band, start_code)
    out["acquisition"] = _response(record, release)

    step = scenario(f"{name}_period_step", table, offset_ps, PERIOD_800_PS, writes=step_writes,
                    cycles=release + step_after + AFTER_CYCLES, harmonic=harmonic,
                    period_rows=[] if step_table is None else [[PERIOD_775_PS, step_table.rows()]],
                    events=[{"kind": "period", "period_ps": PERIOD_775_PS,
                             "when": {"cycle": release + step_after, "decrease": True}}])
    result = logic.run(step)
    fired = [cycle for cycle, kind in result["events"] if kind == "period"]
    if not fired:
        raise LockError("the period step never found a decrease decision")
    out["period_step"] = _response(result["record"], fired[0])
    return out


def _response(record, start):
    """One response from its start on, as the agreement figure takes it."""
    return {"codes": [code_key(b, f) for b, f in zip(record["band"][start:], record["fine"][start:])],
            "error_ps": record["settled_error_ps"][start:], "start": 0}


# COLD LOCK
def _note(notes, text):
    if notes is not None:
        notes.append(text)


def _held_lock(table, record, offset_ps, period_ps):
    """Cycle at which the lock held to the end of a run began, or None and the reason there is none.

    The lock must hold SETTLED_HOLD cycles and keep the line within three fine steps of one period,
    so a lock at two periods does not count.
    """
    locked, bands, fines = record["locked"], record["band"], record["fine"]
    band, fine = bands[-1], fines[-1]
    if band < 0 or fine < 0:
        raise LockError("band_therm or fine_therm is not a thermometer code at the end of the run")
    if not any(locked):
        return None, f"it never locked (band {band} fine {fine} at the end)"
    if not locked[-1]:
        return None, f"it was not locked at the end (band {band} fine {fine})"
    start = len(locked)
    while start > 0 and locked[start - 1]:
        start -= 1
    if len(locked) - start < SETTLED_HOLD:
        return None, f"its last lock, from cycle {start}, held only {len(locked) - start} cycles"
    error = table.delay_ps(band, fine) - offset_ps - period_ps
    if abs(error) > 3 * max(table.step_ps(band, min(fine, FINE_MAX - 1)), 1.0):
        return None, f"it locked at band {band} fine {fine}, {error:.0f} ps from one period"
    return start, None


def cold_lock_cycles(table, detector_offset_ps, folder, period_ps=PERIOD_400_PS, duties=DUTIES,
                     cycles=COLD_LOCK_CYCLES, harmonic=None, notes=None):
    """Divided cycles from the first cycle of reset to the lock that holds, worst over duties.

    harmonic is the harmonic cell's measured window (None for the ideal cell). A duty with no lock
    held at one period within its run counts as the run length, and the reason is appended to notes.
    """
    table, logic = as_table(table), _logic(folder)
    worst = None
    for duty in duties:
        name = f"cold_{period_ps:.0f}ps_duty{round(100 * duty)}"
        result = logic.run(scenario(name, table, detector_offset_ps, period_ps, duty=duty, cycles=cycles,
                                    stop_after_locked=SETTLED_HOLD, harmonic=harmonic,
                                    writes=table_writes(table.restart_codes(), TABLE_FIRST)))
        count, reason = _held_lock(table, result["record"], detector_offset_ps, period_ps)
        if count is None:
            count = cycles
            _note(notes, f"Cold lock {name} counts as its {cycles}-cycle run, because {reason}.")
        worst = count if worst is None else max(worst, count)
    return worst


# RELOCK FROM STANDBY
def drifts(celsius, span=DRIFT_CELSIUS, limits=CELSIUS_RANGE):
    """Temperature changes of span degrees that stay within the specified range."""
    return [change for change in (span, -span) if limits[0] <= celsius + change <= limits[1]]


def relock_start(table, offset_ps, period_ps, change):
    """Band, code and input period from which a drift of change degrees walks the lock past a band end.

    The code starts half the drift, in codes, inside the end it walks to, in the band whose end lies
    nearest the period's own lock while its delay stays between the 800 and 400 MHz periods, so the
    relock counts one band move with the logic's reset restart table."""
    best = None
    for band in range(BANDS):
        middle = FINE_MAX // 2
        drift_ps = (table.delay_ps(band, middle, table.table_celsius + change)
                    - table.delay_ps(band, middle, table.table_celsius))
        codes = math.ceil(abs(drift_ps) / table.step_ps(band, middle) / 2)
        downward = drift_ps > 0                 # a longer line locks at a lower code
        if (band == 0 and downward) or (band == BANDS - 1 and not downward):
            continue
        fine = min(codes, FINE_MAX) if downward else max(FINE_MAX - codes, 0)
        period = table.delay_ps(band, fine) - offset_ps
        if PERIOD_800_PS <= period <= PERIOD_400_PS and (best is None or abs(period - period_ps) < best[0]):
            best = (abs(period - period_ps), band, fine, period)
    if best is None:
        raise LockError(f"no band end between the 800 and 400 MHz periods for a drift of {change:+g} C")
    return best[1:]


def relock_cycles(table, detector_offset_ps, folder, periods=(PERIOD_400_PS, PERIOD_800_PS), harmonic=None,
                  notes=None, reference_settle_ps=None):
    """Divided cycles from the wake request to the code within one fine code of its final value.

    The table is the corner's, measured at the corner's temperature, with every band's temperature
    coefficient. The loop starts tracking near the band end nearest each period (relock_start) with the
    logic's reset restart table, enters standby, drifts 30 C each way the range allows, and wakes, so
    every relock takes a band move. The wake wait counts in divided cycles at the input rate, and includes
    the detector reference's settling (reference_settle_ps, from the corner's wake run). Worst case.
    A drift whose code does not settle within the run counts as the wake wait and every cycle run after
    the wake, and the reason is appended to notes.
    """
    table = dataclasses.replace(as_table(table), celsius=None)
    celsius = table.table_celsius
    for band in range(BANDS):
        table.coefficient(band)
    logic = _logic(folder)
    worst = None
    for nominal_ps in periods:
        for change in drifts(celsius):
            band, fine, period_ps = relock_start(table, detector_offset_ps, nominal_ps, change)
            writes, release = preset_writes(band, fine, PRESET_FIRST)
            name = f"relock_{nominal_ps:.0f}ps_{'warmer' if change > 0 else 'cooler'}"
            drift = scenario(name, table, detector_offset_ps, period_ps, writes=writes, harmonic=harmonic,
                             reference_settle_ps=reference_settle_ps,
                             cycles=release + TRACK_CYCLES + 1 + 3 * AFTER_CYCLES,
                             events=[{"kind": "standby", "duration_ns": STANDBY_NS,
                                      "celsius": celsius + change, "when": {"cycle": release + TRACK_CYCLES}}])
            record = logic.run(drift)["record"]
            _check_preset(record, release, band, fine)
            wake = release + TRACK_CYCLES
            # The logic ignores the decision register's reset value at the first edge after wake.
            if (record["band"][wake], record["fine"][wake]) != (record["band"][wake - 1], record["fine"][wake - 1]):
                raise LockError(f"{name}: the codes were not held through standby and the first decision")
            wait = math.ceil(record["wake_ps"][wake] / (DIVIDE * period_ps))
            try:
                count = wait + settled_from(record, wake) - wake
            except LockError as error:
                count = wait + len(record["fine"]) - wake
                _note(notes, f"Relock {name} counts as the wake wait and its {len(record['fine']) - wake} cycles "
                             f"after the wake, because {error}.")
            if record["band"][-1] == band:
                _note(notes, f"Relock {name} from band {band} code {fine} made no band move.")
            worst = count if worst is None else max(worst, count)
    return worst
