import concurrent.futures
import json

import numpy as np

import line_sweep
import loop_deck
import measure

SHORTEST_NS, LONGEST_NS = 1.25, 2.5     # the input periods of the specification's range
SWEEP_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
SWEEP_STEP_PS = 12.5
# The input period sits this far past the end code of the band the loop starts in, about three fine
# steps, so that band cannot lock and the lock lies a few codes from the pair's equal delay.
MARGIN_NS = 0.015
START_CODES = {"down": 2, "up": 61}
RUN_CYCLES = 30                 # divided cycles after the release
LOCK_HOLD = 6


class MoveDeck(loop_deck.Deck):
    """The loop deck run for a fixed count of divided cycles after the release, with no reversal stop."""

    cycles: int = RUN_CYCLES

    @property
    def stop(self):
        return self.release_after + (self.cycles + 1) * self.write_slot

    def transient(self):
        step = self.period / self.steps_per_cycle
        tran = [f".tran {step:.6g} {self.stop:.6g}"]
        commands = ["set nostepsizelimit", f"stop when time > {self.fine_from:.6g}", "run",
                    "unset nostepsizelimit", "delete all", "resume"]
        return tran, commands

    def result(self, folder):
        return {"folder": folder, "release_after": self.release_after, "fine_from": self.fine_from,
                "start": (self.band, self.fine), "vdd": self.vdd, "period": self.period, "stop": self.stop}


def start_points(table, margin_ns=MARGIN_NS, shortest_ns=SHORTEST_NS, longest_ns=LONGEST_NS):
    """Preset band and code and input period in ns for a move down and a move up.

    The move down starts at code 2 of the lowest band whose code 0 lies margin_ns above an input period
    of the range, with the period there; the move up at code 61 of the lowest band whose code 63 lies
    margin_ns below one, with the period there. Each needs the band it moves into to reach the period.
    """
    ends = {}
    for band, code, delay in zip(table["band"], table["code"], table["delay_ns"]):
        ends.setdefault(int(band), {})[int(code)] = float(delay)
    bands = sorted(band for band in ends if 0 in ends[band] and 63 in ends[band])
    points = {}
    for band in bands:
        period = ends[band][0] - margin_ns
        lower = ends.get(band - 1, {})
        if shortest_ns <= period <= longest_ns and lower.get(0, longest_ns) < period < lower.get(63, 0.0):
            points["down"] = (band, START_CODES["down"], period)
            break
    for band in bands:
        period = ends[band][63] + margin_ns
        upper = ends.get(band + 1, {})
        if shortest_ns <= period <= longest_ns and upper.get(0, longest_ns) < period < upper.get(63, 0.0):
            points["up"] = (band, START_CODES["up"], period)
            break
    return points


def equal_delay_code(table, band, delay_ns):
    """Fractional code of band whose delay equals delay_ns, from the swept codes."""
    rows = sorted((c, d) for b, c, d in zip(table["band"], table["code"], table["delay_ns"]) if b == band)
    codes, delays = zip(*rows)
    if not delays[0] <= delay_ns <= delays[-1]:
        return None
    return float(np.interp(delay_ns, delays, codes))


def move_figures(result, period, vdd, table, direction):
    """Band move cycle, landing code, equal-delay code, phase jump and cycles to lock after the move."""
    band, fine, errors, _ = loop_deck.settled_record(result, period, vdd)
    moves = np.flatnonzero(np.diff(band) != 0) + 1
    if moves.size == 0:
        raise ValueError(f"no band move in {band.size} divided cycles (band {band[0]}, fine {fine[0]} to {fine[-1]})")
    move = int(moves[0])
    old_band, new_band = int(band[move - 1]), int(band[move])
    end_code = 0 if direction == "down" else 63
    rows = {(int(b), int(c)): d for b, c, d in zip(table["band"], table["code"], table["delay_ns"])}
    equal = equal_delay_code(table, new_band, rows[(old_band, end_code)])
    codes = band[move:] * 64 + fine[move:]
    lock = measure.lock_cycles(codes, LOCK_HOLD)
    return {"move_cycle": move, "from_band": old_band, "to_band": new_band, "landing_code": int(fine[move]),
            "equal_delay_code": equal, "phase_jump_ps": float(errors[move] - errors[move - 1]),
            "cycles_to_lock": lock, "final_code": int(fine[-1]), "moves": int(moves.size),
            "codes": [[int(b), int(f)] for b, f in zip(band, fine)],
            "detector_error_ps": [round(float(e), 2) for e in errors]}


def run(env, folder, emit):
    """A move down and a move up on transistors at this corner, from presets one band off the lock."""
    vdd = float(env["vdd"])
    near = min(line_sweep.BANDS, key=lambda band: abs(line_sweep.plan(band, env["corner"])["expected"] - SHORTEST_NS))
    bands = [band for band in (near - 1, near, near + 1, near + 2) if band in line_sweep.BANDS]
    table = line_sweep.sweep(env["header"], env["netlist"], folder / "line", env["corner"], bands=bands,
                             jobs=2, codes=SWEEP_CODES, step_ps=SWEEP_STEP_PS, bypass=False)
    points = start_points(table)
    missing = [name for name in ("down", "up") if name not in points]
    if missing:
        raise ValueError(f"no preset band for the move {' or '.join(missing)} in bands {bands}")
    common = dict(header=env["header"], netlist=env["netlist"], vdd=vdd)
    decks = {name: MoveDeck(band=band, fine=code, period=period * 1e-9, **common)
             for name, (band, code, period) in points.items()}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(deck.run, folder / f"move_{name}") for name, deck in decks.items()}
        results = {name: future.result() for name, future in futures.items()}
    report = {}
    for name, result in results.items():
        figures = move_figures(result, decks[name].period, vdd, table, name)
        report[name] = figures | {"start": list(points[name])}
        print(f"band move {name} at {1e3 / points[name][2]:.0f} MHz: band {figures['from_band']} to {figures['to_band']} at cycle "
              f"{figures['move_cycle']}, landing code {figures['landing_code']}, equal delay at code "
              f"{figures['equal_delay_code']:.1f}, phase jump {figures['phase_jump_ps']:+.1f} ps, "
              f"{figures['cycles_to_lock']} cycles to lock, final code {figures['final_code']}", flush=True)
        emit(f"move_{name}_phase_jump_ps", figures["phase_jump_ps"], "ps")
        emit(f"move_{name}_cycles_to_lock", figures["cycles_to_lock"], "cycles")
    (folder / "band_moves.json").write_text(json.dumps(report, indent=1) + "\n")
