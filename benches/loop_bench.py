import concurrent.futures
import json
import math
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
# The coarse sweep of the loop's netlist (codes 0 and 63 of every band) names the two bands whose
# code range holds the lock delay nearest its middle. The coarse lock point reads five codes of each,
# clocked as the loop clocks the line: the lock period, each code held MODEL_HOLD periods, the loop
# deck's time step. On the blocks bench's longer period and a 25 ps step the line read about 25 ps long at ff,
# because its slow nodes settle further in a long phase, so the estimate fell 7 codes below the
# lock and the period step's start saw no "decrease" (doc/notes/loop-coarse-clock.md).
COARSE_CODES = (0, 16, 32, 48, 63)
# The model's codes of the locking band are swept at the loop's own clock and time step, each code
# held three periods: from this many below the coarse estimate (the acquisition's start and the
# coarse estimate's error) to the 775 MHz lock plus this many above it.
MODEL_CODES_BELOW, MODEL_CODES_ABOVE = 12, 4
MODEL_HOLD = 3
RESTART_UP = 15                # reset value of the restart table's up entries (rtl/renquad_ctrl_table.sv)


def model_codes(band_codes, band_delays_ns, coarse_code, period_s=PERIOD_S, step_period_s=STEP_PERIOD_S):
    """Codes of the locking band that the acquisition and the period step can visit, and the codes of
    the band above when the period step's slew runs past code 63.

    The slew of the period step is taken from the coarse sweep's smallest mean step between its codes.
    A slew past the top moves the logic one band up, to the restart table's reset code of that pair.
    """
    codes, delays = map(list, (band_codes, band_delays_ns))
    steps = [(delays[k + 1] - delays[k]) / (codes[k + 1] - codes[k]) for k in range(len(codes) - 1)]
    if not steps or min(steps) <= 0:
        raise ValueError(f"the coarse sweep's delays do not rise with the code: {delays}")
    slew = math.ceil((step_period_s - period_s) * 1e9 / min(steps))
    low = max(0, coarse_code - MODEL_CODES_BELOW)
    top = coarse_code + slew + MODEL_CODES_ABOVE
    above = []
    if top > 63:
        above = list(range(max(0, RESTART_UP - MODEL_CODES_ABOVE), RESTART_UP + (top - 63) + MODEL_CODES_ABOVE + 1))
    return list(range(low, min(63, top) + 1)), above


def lock_bands(ends, lock_ns=LOCK_DELAY_NS):
    """The LOCK_BANDS bands whose code range in the coarse sweep holds the lock delay nearest its middle."""
    return line_sweep.bands_for(ends, lock_ns, LOCK_BANDS)


def lock_sweep(env, folder, lock_ns):
    """The coarse sweep of the loop's line, then five codes of the lock bands on the loop's clock."""
    coarse = line_sweep.coarse_sweep(env["header"], env["netlist"], folder / "line")
    print(f"coarse sweep: {coarse['cpu_seconds'] / 60:.2f} CPU minutes", flush=True)
    ends = line_sweep.coarse_ends(coarse)
    table = line_sweep.sweep(env["header"], env["netlist"], folder / "line", env["corner"],
                             bands=lock_bands(ends, lock_ns), ends=ends, jobs=LOCK_BANDS, codes=COARSE_CODES,
                             step_ps=lock_ns * 1e3 / loop_deck.Deck.steps_per_cycle, period_ns=lock_ns,
                             hold=MODEL_HOLD, bypass=False)
    return ends, table


def lock_point(env, folder, lock_ns=LOCK_DELAY_NS):
    """Coarse band and code nearest the lock delay from the two bands that hold it nearest mid-range in
    the coarse sweep, swept side by side on the loop's clock at the lock period, with that band's table
    and the coarse sweep's ends, and the detector offset and the harmonic check's window after them."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        sweep = pool.submit(lock_sweep, env, folder, lock_ns)
        offset = pool.submit(detector_offset.offset, env["header"], env["netlist"], folder / "detector", env["corner"])
        harmonic = pool.submit(harmonic_check.window, env["header"], env["netlist"], folder / "harmonic", env["corner"])
        (ends, table), offset_ps, window = sweep.result(), offset.result()["detector_offset_ps"], harmonic.result()
    band, code = loop_deck.lock_point(table["band"], table["code"], table["delay_ns"], lock_ns)
    rows = [(c, d) for b, c, d in zip(table["band"], table["code"], table["delay_ns"]) if b == band]
    coarse = {"codes": [c for c, _ in sorted(rows)], "delays_ns": [d for _, d in sorted(rows)], "ends": ends}
    return band, code, coarse, offset_ps, window


def model_table(env, folder, band, codes, ends, above=(), period=PERIOD_S, name="model_line"):
    """The model's codes of the locking band, and of the band above where the period step reaches it, at
    the loop's clock (or another period) and time step, without device bypass.

    The blocks bench's 25 ps steps and long period read the delay about 7 ps long against this loop.
    """
    table = {"band": [], "code": [], "delay_ns": []}
    for swept, swept_codes in ((band, codes), (band + 1, above)):
        if not swept_codes:
            continue
        part = line_sweep.sweep(env["header"], env["netlist"], folder / name, env["corner"], bands=[swept],
                                ends=ends, jobs=1, codes=swept_codes, step_ps=period / 200 * 1e12,
                                period_ns=period * 1e9, hold=MODEL_HOLD, bypass=False)
        for key in table:
            table[key] += list(part[key])
    return table


def model_lock_code(table, band):
    """The whole code of the model's sweep nearest 1.25 ns, which must have room below it for the preset."""
    rows = [(b, c, d) for b, c, d in zip(table["band"], table["code"], table["delay_ns"]) if b == band]
    if not rows:
        raise ValueError(f"the model's sweep holds no code of the coarse band {band}")
    _, code = loop_deck.lock_point(*zip(*rows), LOCK_DELAY_NS)
    swept = {c for _, c, _ in rows}
    needed = set(range(code - START_OFFSET_CODES - 1, code + 3))
    if not needed <= swept:
        raise ValueError(f"the model's sweep (codes {min(swept)} to {max(swept)}) does not hold the acquisition's "
                         f"codes {min(needed)} to {max(needed)} around its lock code {code}")
    return code


def decks(env, band, start, coarse_code, period=PERIOD_S):
    """The acquisition deck from start and the period-step deck from the coarse estimate."""
    if start < 0:
        raise ValueError(f"the lock code of band {band} leaves no room to start {START_OFFSET_CODES} codes below")
    common = dict(header=env["header"], netlist=env["netlist"], vdd=float(env["vdd"]), period=period, band=band)
    return (loop_deck.Deck(fine=start, **common),
            loop_deck.Deck(fine=coarse_code, step_period=STEP_PERIOD_S, **common))


def transistor_runs(env, folder, band, coarse_code, coarse):
    """The period step from the coarse estimate beside the model's sweeps at 800 and 775 MHz, then the
    acquisition from 8 codes below the 800 MHz sweep's lock code; returns the runs, both tables and the
    lock code. The line's delay moves by about a picosecond between the two clocks, so the model takes
    the cycles after the step from the 775 MHz sweep."""
    codes, above = model_codes(coarse["codes"], coarse["delays_ns"], coarse_code)
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        _, step_deck = decks(env, band, 0, coarse_code)
        step = pool.submit(step_deck.run, folder / "step")
        slow = pool.submit(model_table, env, folder, band, codes, coarse["ends"], above, STEP_PERIOD_S,
                           "model_line_775")
        table = model_table(env, folder, band, codes, coarse["ends"], above)
        code = model_lock_code(table, band)
        acquisition_deck, _ = decks(env, band, code - START_OFFSET_CODES, coarse_code)
        acquisition = pool.submit(acquisition_deck.run, folder / "loop")
        return {"loop": acquisition.result(), "step": step.result()}, table, slow.result(), code


def transistor_record(results, vdd):
    """Both responses from the release or the step on, each checked against the reversal that ended its run."""
    record = {}
    for name, key in (("loop", "acquisition"), ("step", "period_step")):
        band, fine, errors, launch = loop_deck.settled_record(results[name], PERIOD_S, vdd)
        first = 0 if launch is None else launch
        codes = [runs.code_key(int(b), int(f)) for b, f in zip(band[first:], fine[first:])]
        seen = loop_deck.reversal_cycle(results[name], vdd) - first
        found = agreement.first_reversal(codes, 0)
        if seen != found:
            raise ValueError(f"the {name} deck stopped on a reversal at cycle {seen} after its start, but its codes "
                             f"first turn back at cycle {found}")
        record[key] = {"codes": codes, "error_ps": [float(error) for error in errors[first:]], "start": 0}
    return record


def model_record(folder, table, step_table, offset_ps, band, start_code, step_code, harmonic, celsius):
    line, slow = (LineTable.from_rows(list(zip(t["band"], t["code"], t["delay_ns"])), partial=True,
                                      table_celsius=celsius) for t in (table, step_table))
    return runs.responses(folder / "model", line, offset_ps, band, start_code, step_code=step_code, step_after=1,
                          harmonic=harmonic, step_table=slow)


def run(env, folder, emit):
    vdd = float(env["vdd"])
    band, coarse_code, coarse, offset_ps, harmonic = lock_point(env, folder)
    emit("loop_band", band)
    emit("loop_lock_code_estimate", coarse_code)
    emit("loop_detector_offset_ps", offset_ps, "ps")

    results, table, step_table, code = transistor_runs(env, folder, band, coarse_code, coarse)
    emit("loop_lock_code", code)
    emit("loop_model_codes", len(table["code"]))
    for name, value in loop_deck.figures(results["loop"], PERIOD_S, vdd).items():
        emit(name, value)

    transistors = transistor_record(results, vdd)
    model = model_record(folder, table, step_table, offset_ps, band, code - START_OFFSET_CODES, coarse_code, harmonic,
                         float(env["temp"]))
    (folder / "records.json").write_text(json.dumps({"transistors": transistors, "model": model}) + "\n")
    figure, details = agreement.model_step_error_pct(transistors, model)
    for response, shares in details.items():
        print(f"model agreement {response}: " + ", ".join(f"{name} {100 * share:.1f}%" for name, share in shares.items()),
              flush=True)
    emit("model_step_error_pct", figure, "%")


def run_slow_end(env, folder, emit, period):
    """One acquisition at a longer input period, from 8 codes below the coarse lock estimate, with no
    period step and no model: the dither jitter is largest at the slow end of the range."""
    vdd = float(env["vdd"])
    band, coarse_code, _, offset_ps, _ = lock_point(env, folder, lock_ns=period * 1e9)
    emit("loop_band", band)
    emit("loop_lock_code_estimate", coarse_code)
    emit("loop_detector_offset_ps", offset_ps, "ps")
    acquisition, _ = decks(env, band, coarse_code - START_OFFSET_CODES, coarse_code, period=period)
    for name, value in loop_deck.figures(acquisition.run(folder / "loop"), period, vdd).items():
        emit(name, value)
