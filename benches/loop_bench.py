import concurrent.futures
import json
import sys
from pathlib import Path

import detector_offset
import harmonic_check
import line_sweep
import loop_deck

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import agreement, runs  # noqa: E402
from model.line import LineTable  # noqa: E402

PERIOD_S = 1.25e-9
STEP_PERIOD_S = 1 / 775e6
LOCK_DELAY_NS = 1.25
START_OFFSET_CODES = 8
LOCK_BANDS = 2
STEP_CYCLES = 24               # a slew of up to 13 codes, then 8 cycles after the first reversal
# Codes of the locking band swept at the loop's own time step for the model: both ends, and every
# code the acquisition and the period step visit.
MODEL_CODES_BELOW, MODEL_CODES_ABOVE = 9, 16
MODEL_HOLD = 3


def model_codes(lock_code):
    near = [code for code in range(lock_code - MODEL_CODES_BELOW, lock_code + MODEL_CODES_ABOVE + 1) if 0 <= code <= 63]
    return sorted({0, 1, 2, *near, 61, 62, 63})


def lock_point(env, folder):
    """Band and code nearest 1.25 ns from the two bands whose expected delay is nearest it, swept side
    by side, and the detector offset and the harmonic check's window after them."""
    bands = sorted(line_sweep.BANDS, key=lambda band: abs(line_sweep.plan(band, env["corner"])["expected"] - LOCK_DELAY_NS))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        sweep = pool.submit(line_sweep.sweep, env["header"], env["netlist"], folder / "line", env["corner"],
                            bands=bands[:LOCK_BANDS], jobs=LOCK_BANDS)
        offset = pool.submit(detector_offset.offset, env["header"], env["netlist"], folder / "detector", env["corner"])
        harmonic = pool.submit(harmonic_check.window, env["header"], env["netlist"], folder / "harmonic", env["corner"])
        table, offset_ps, window = sweep.result(), offset.result()["detector_offset_ps"], harmonic.result()
    band, code = loop_deck.lock_point(table["band"], table["code"], table["delay_ns"], LOCK_DELAY_NS)
    return band, code, offset_ps, window


def model_table(env, folder, band, code):
    """The model's codes of the locking band at the loop's clock and time step.

    The line sweep of the blocks bench takes 25 ps steps and a long period, which read the delay about
    7 ps long against this loop, so these codes are swept at 1.25 ns and 200 steps a cycle, each code
    held three periods. The sweep runs before the decks, because a line deck holds about 1.45 GB and
    three corners of two loop decks of 2 GB each leave no room for it beside them.
    """
    table = line_sweep.sweep(env["header"], env["netlist"], folder / "model_line", env["corner"], bands=[band], jobs=1,
                             codes=model_codes(code), step_ps=PERIOD_S / 200 * 1e12, period_ns=PERIOD_S * 1e9,
                             hold=MODEL_HOLD)
    return {key: table[key] for key in ("band", "code", "delay_ns")}


def transistor_runs(env, folder, band, code):
    """Acquisition from 8 codes below lock and the period step from the lock estimate, side by side."""
    start = code - START_OFFSET_CODES
    if start < 0:
        raise ValueError(f"lock code {code} of band {band} leaves no room to start {START_OFFSET_CODES} codes below")
    common = dict(header=env["header"], netlist=env["netlist"], vdd=float(env["vdd"]), period=PERIOD_S, band=band)
    decks = (("loop", loop_deck.Deck(fine=start, **common)),
             ("step", loop_deck.Deck(fine=code, step_period=STEP_PERIOD_S, step_cycles=STEP_CYCLES, **common)))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs_ = {name: pool.submit(deck.run, folder / name) for name, deck in decks}
        return {name: future.result() for name, future in runs_.items()}


def transistor_record(results, vdd):
    record = {}
    for name, key in (("loop", "acquisition"), ("step", "period_step")):
        band, fine, errors, launch = loop_deck.settled_record(results[name], PERIOD_S, vdd)
        first = 0 if launch is None else launch
        record[key] = {"codes": [runs.code_key(int(b), int(f)) for b, f in zip(band[first:], fine[first:])],
                       "error_ps": [float(error) for error in errors[first:]], "start": 0}
    return record


def model_record(folder, table, offset_ps, band, code, harmonic):
    line = LineTable.from_rows(list(zip(table["band"], table["code"], table["delay_ns"])), partial=True)
    return runs.responses(folder / "model", line, offset_ps, band, code - START_OFFSET_CODES, step_code=code, step_after=1,
                          harmonic=harmonic)


def run(env, folder, emit):
    vdd = float(env["vdd"])
    band, code, offset_ps, harmonic = lock_point(env, folder)
    emit("loop_band", band)
    emit("loop_lock_code_estimate", code)
    emit("loop_detector_offset_ps", offset_ps, "ps")

    table = model_table(env, folder, band, code)
    results = transistor_runs(env, folder, band, code)
    for name, value in loop_deck.figures(results["loop"], PERIOD_S, vdd).items():
        emit(name, value)

    transistors = transistor_record(results, vdd)
    model = model_record(folder, table, offset_ps, band, code, harmonic)
    (folder / "records.json").write_text(json.dumps({"transistors": transistors, "model": model}) + "\n")
    figure, details = agreement.model_step_error_pct(transistors, model)
    for response, shares in details.items():
        print(f"model agreement {response}: " + ", ".join(f"{name} {100 * share:.1f}%" for name, share in shares.items()),
              flush=True)
    emit("model_step_error_pct", figure, "%")
