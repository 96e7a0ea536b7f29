import json
import os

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
START_CODES = {"down": 1, "up": 62}
RUN_CYCLES = 13                 # divided cycles after the release
LOCK_HOLD = 6
CPU_SECONDS_A_NS = 8.5          # the loop deck at 200 steps a cycle, an upper bound for the preset
REG_TABLE_INDEX, REG_TABLE_DATA = 10, 11
BANDS = 9                       # restart entries per direction

# Edges launched in the last half of a divided cycle, and out of the line before the next clk_div edge,
# give the settled delay of that cycle's code.
SETTLED_FROM = 4.0              # input periods after the clk_div edge
TRACED = ("tap0", "tap360", "clk270")
NODES = {"input_p": "v(ckp)", "input_n": "v(ckn)", "gate": "v(xcore.line_in)", "tap0": "v(xcore.xline.tap0)",
         "tap360": "v(xcore.xline.tap360)", "clk0": "v(clk0)", "clk270": "v(clk270)", "clk_div": "v(clk_div)"}


def restart_entry(direction, band):
    """Restart table entry the logic reads when band saturates in direction."""
    return band if direction == "up" else BANDS + band - 1


class MoveDeck(loop_deck.Deck):
    """The loop deck with the pair's restart entry written, run for a fixed count of divided cycles."""

    cycles: int = RUN_CYCLES
    entry: int = 0
    restart_code: int = 0

    def writes(self):
        return [(loop_deck.REG_BAND, self.band), (loop_deck.REG_FINE, self.fine), (REG_TABLE_INDEX, self.entry),
                (REG_TABLE_DATA, self.restart_code), (loop_deck.REG_CTRL, 1), (loop_deck.REG_CTRL, 0)]

    @property
    def stop(self):
        return self.release_after + (self.cycles + 1) * self.write_slot

    def transient(self):
        step = self.period / self.steps_per_cycle
        tran = [f".tran {step:.6g} {self.stop:.6g}"]
        commands = ["set nostepsizelimit", f"stop when time > {self.fine_from:.6g}", "run",
                    "unset nostepsizelimit", "delete all", "resume"]
        return tran, commands

    def analog_vectors(self):
        return list(NODES.values())

    def result(self, folder):
        return {"folder": folder, "release_after": self.release_after, "fine_from": self.fine_from,
                "start": (self.band, self.fine), "vdd": self.vdd, "period": self.period, "stop": self.stop}


def simulated_ns(deck):
    return deck.stop * 1e9


def start_points(table, margin_ns=MARGIN_NS, shortest_ns=SHORTEST_NS, longest_ns=LONGEST_NS):
    """Preset band and code and input period in ns for a move down and a move up.

    The move down starts next to code 0 of the lowest band whose code 0 lies margin_ns above an input
    period of the range, with the period there; the move up next to code 63 of the lowest band whose
    code 63 lies margin_ns below one, with the period there. Each needs the band it moves into to reach
    the period.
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


def sweep_bands(coarse, directions):
    """Bands of the finer sweep: each preset band the coarse sweep finds and the band it moves into, and
    the bands between them. A move with no preset band in the coarse sweep fails."""
    points = start_points(coarse)
    missing = [name for name in directions if name not in points]
    if missing:
        raise ValueError(f"no preset band for the move {' or '.join(missing)} in the coarse sweep")
    ends = [points[name][0] + (-1 if name == "down" else 1) for name in directions]
    ends += [points[name][0] for name in directions]
    return list(range(min(ends), max(ends) + 1))


def equal_delay_code(table, band, delay_ns):
    """Fractional code of band whose delay equals delay_ns, from the swept codes."""
    rows = sorted((c, d) for b, c, d in zip(table["band"], table["code"], table["delay_ns"]) if b == band)
    codes, delays = zip(*rows)
    if not delays[0] <= delay_ns <= delays[-1]:
        return None
    return float(np.interp(delay_ns, delays, codes))


# EDGE DELAYS
def launched_by(inputs, outputs, nominal):
    """Index of the input edge that launched each output edge, and the output edge's delay from it.

    Each output edge is paired with the input edge nearest to it less nominal. The pairing fails when
    an output edge lies more than a quarter of the input period from its nominal delay, or when two
    output edges claim one input edge, since a wrong nominal or a lost pulse shows up that way.
    """
    inputs = measure._edges("input edges", inputs, 2)
    outputs = measure._edges("output edges", outputs, 1)
    nominal = measure._scalar("nominal", nominal)
    period = float(np.median(np.diff(inputs)))
    index = np.clip(np.searchsorted(inputs, outputs - nominal), 1, inputs.size - 1)
    index = np.where(np.abs(outputs - nominal - inputs[index - 1]) < np.abs(outputs - nominal - inputs[index]),
                     index - 1, index)
    delays = outputs - inputs[index]
    far = np.flatnonzero(np.abs(delays - nominal) > period / 4)
    if far.size:
        raise ValueError(f"output edge {far[0]} lies {delays[far[0]] * 1e12:.1f} ps after its input edge, "
                         f"{nominal * 1e12:.1f} ps expected")
    if np.any(np.diff(index) == 0):
        raise ValueError("two output edges pair with one input edge")
    return index, delays


def hop_nominal(inputs, outputs):
    """Typical delay of a hop shorter than one input period: the median from each output edge back to
    the last input edge before it."""
    inputs = measure._edges("input edges", inputs, 2)
    outputs = measure._edges("output edges", outputs, 1)
    outputs = outputs[outputs > inputs[0]]
    if outputs.size == 0:
        raise ValueError("no output edge after the first input edge")
    before = inputs[np.searchsorted(inputs, outputs) - 1]
    return float(np.median(outputs - before))


def chained_delays(edges, period, start):
    """Launching tap0 edge, time and delay from the receiver input of every tap0, tap360, clk0 and clk270
    edge from start on.

    edges holds the rising edges of input (the receiver's differential input), gate, tap0, tap360,
    clk0 and clk270. Each hop is paired on its own. Every earlier hop keeps two periods more of its
    edges, so each edge kept still has the edges that launched it.
    """
    missing = [name for name in ("input", "gate", "tap0", "tap360", "clk0", "clk270") if name not in edges]
    if missing:
        raise ValueError(f"no edges for {', '.join(missing)}")
    period = measure._scalar("period", period, positive=True)
    kept = {name: np.asarray(edges[name], dtype=float) for name in edges}
    for name, periods in (("input", 6), ("gate", 4), ("tap0", 2), ("tap360", 0), ("clk0", 0), ("clk270", 0)):
        kept[name] = kept[name][kept[name] >= start - periods * period]
    into_gate, gate_delay = launched_by(kept["input"], kept["gate"], hop_nominal(kept["input"], kept["gate"]))
    into_tap0, s0_delay = launched_by(kept["gate"], kept["tap0"], hop_nominal(kept["gate"], kept["tap0"]))
    tap0, tap0_delay = kept["tap0"], s0_delay + gate_delay[into_tap0]
    out = {"tap0": (tap0, tap0, tap0_delay)}
    # tap360 follows its tap0 edge by about a period, clk270 by three quarters plus its out buffer
    _, clk0_delay = launched_by(tap0, kept["clk0"], hop_nominal(tap0, kept["clk0"]))
    buffer = float(np.median(clk0_delay))
    for name, nominal in (("clk0", buffer), ("tap360", period), ("clk270", 0.75 * period + buffer)):
        # edges launched before start may have seen another code, so they are left out before pairing
        arrived = kept[name][kept[name] >= start + nominal - period / 4]
        index, delay = launched_by(tap0, arrived, nominal)
        out[name] = (tap0[index], arrived, delay + tap0_delay[index])
    cut = {name: tuple(array[launch >= start - 1e-15] for array in (launch, time, delay))
           for name, (launch, time, delay) in out.items()}
    return cut


def settled_delays(launches, times, delays, divided, period, settled_from=SETTLED_FROM):
    """Settled delay of each divided cycle [divided[k], divided[k + 1]): the median over the edges
    launched settled_from periods or more into the cycle that arrive before its end. A cycle without
    such an edge reads nan."""
    launches, times, delays = (np.asarray(values, dtype=float) for values in (launches, times, delays))
    divided = measure._edges("clk_div edges", divided, 2)
    settled = np.full(divided.size - 1, np.nan)
    for k, (start, end) in enumerate(zip(divided[:-1], divided[1:])):
        inside = (launches >= start + settled_from * period) & (times < end)
        if inside.any():
            settled[k] = np.median(delays[inside])
    return settled


def edge_errors(launches, times, delays, divided, settled):
    """Error in ps of each edge against the settled delay of the cycle it was launched in.

    An edge that arrives after the next clk_div edge may see both codes, so it is judged against the
    span of the two cycles' settled delays. Returns (cycle, launch, delay, error) rows of the edges of
    the cycles that have the settled delays they need; the rest are left out.
    """
    launches, times, delays = (np.asarray(values, dtype=float) for values in (launches, times, delays))
    divided = np.asarray(divided, dtype=float)
    rows = []
    for launch, time, delay in zip(launches, times, delays):
        k = int(np.searchsorted(divided, launch, side="right")) - 1
        if k < 0 or k >= len(settled) or np.isnan(settled[k]):
            continue
        low = high = settled[k]
        if time >= divided[k + 1]:
            if k + 1 >= len(settled) or np.isnan(settled[k + 1]):
                continue
            low, high = min(settled[k], settled[k + 1]), max(settled[k], settled[k + 1])
        error = delay - high if delay > high else delay - low if delay < low else 0.0
        rows.append((k, launch, delay, error * 1e12))
    if not rows:
        raise ValueError("no edge has a settled delay to compare with")
    return np.array(rows)


def worst(errors_ps):
    """Error of largest magnitude, with its sign."""
    errors_ps = measure._vector("errors", errors_ps)
    return float(errors_ps[np.argmax(np.abs(errors_ps))])


# FIGURES OF A RUN
def move_figures(result, period, vdd, table, direction):
    """Band move cycle, landing code, equal-delay code, the error of every traced edge against its
    settled delay, the insertion delay to clk0 before and after the move, and cycles to lock."""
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
    try:
        lock = measure.lock_cycles(codes, LOCK_HOLD)
    except ValueError as error:
        print(f"band move {direction}: no lock within the run ({error})", flush=True)
        lock = None

    wave = measure.read_wrdata(result["folder"] / "loop.txt", list(NODES.values()))
    time = wave["time"]
    if time[-1] < result["stop"] * (1 - 1e-6):
        raise ValueError(f"the run ended at {time[-1] * 1e9:.2f} ns, before its stop at {result['stop'] * 1e9:.2f} ns")
    edges = {name: measure.crossings(time, wave[node], vdd / 2, "rise") for name, node in NODES.items()
             if name not in ("input_p", "input_n")}
    edges["input"] = measure.crossings(time, wave["v(ckp)"] - wave["v(ckn)"], 0.0, "rise")
    divided = edges.pop("clk_div")
    divided = divided[divided > result["release_after"]]
    # The override can reach the line a divided cycle late, so the edges are read from the release edge on.
    traced = chained_delays(edges, period, divided[0])

    figures = {"move_cycle": move, "from_band": old_band, "to_band": new_band, "landing_code": int(fine[move]),
               "equal_delay_code": equal, "phase_jump_ps": float(errors[move] - errors[move - 1]),
               "cycles_to_lock": lock, "final_code": int(fine[-1]), "moves": int(moves.size),
               "codes": [[int(b), int(f)] for b, f in zip(band, fine)]}
    move_edge = divided[move]
    for name in TRACED:
        settled = settled_delays(*traced[name], divided, period)
        judged = edge_errors(*traced[name], divided, settled)
        around = judged[(judged[:, 0] >= move - 1) & (judged[:, 0] <= move + 1)]
        figures[f"{name}_worst_ps"] = worst(judged[:, 3])
        figures[f"{name}_move_worst_ps"] = worst(around[:, 3])
        figures[f"{name}_edges"] = [[int(k), round(float(launch - move_edge) * 1e9, 4), round(float(delay) * 1e12, 2),
                                     round(float(error), 2)] for k, launch, delay, error in around]
    insertion = settled_delays(*traced["clk0"], divided, period)
    if np.isnan(insertion[move - 1]) or np.isnan(insertion[-1]):
        raise ValueError("no settled clk0 edge before or after the move")
    figures["insertion_before_ps"] = float(insertion[move - 1] * 1e12)
    figures["insertion_after_ps"] = float(insertion[-1] * 1e12)
    figures["insertion_step_ps"] = figures["insertion_after_ps"] - figures["insertion_before_ps"]
    figures["insertion_span_ps"] = float((np.nanmax(insertion[move - 1:]) - np.nanmin(insertion[move - 1:])) * 1e12)
    return figures


def run(env, folder, emit):
    """Band moves on transistors at this corner, from presets next to a band end one band off the lock.

    RENQUAD_LOOP_BAND_MOVES names the move (down or up); any other value runs both, one after the other.
    """
    vdd = float(env["vdd"])
    wanted = os.environ.get("RENQUAD_LOOP_BAND_MOVES", "")
    directions = [wanted] if wanted in ("down", "up") else ["down", "up"]
    coarse = line_sweep.coarse_sweep(env["header"], env["netlist"], folder / "line")
    ends = line_sweep.coarse_ends(coarse)
    bands = sweep_bands(coarse, directions)
    table = line_sweep.sweep(env["header"], env["netlist"], folder / "line", env["corner"], bands=bands, ends=ends,
                             jobs=1, codes=SWEEP_CODES, step_ps=SWEEP_STEP_PS, bypass=False)
    print(f"line sweep of bands {bands}: {line_sweep.cpu_minutes():.1f} CPU minutes", flush=True)
    (folder / "line_table.json").write_text(json.dumps({name: table[name] for name in ("band", "code", "delay_ns")}) + "\n")
    points = start_points(table)
    missing = [name for name in directions if name not in points]
    if missing:
        raise ValueError(f"no preset band for the move {' or '.join(missing)} in bands {bands}")

    report = {}
    for name in directions:
        band, code, period = points[name]
        end_code, new_band = (0, band - 1) if name == "down" else (63, band + 1)
        rows = {(int(b), int(c)): d for b, c, d in zip(table["band"], table["code"], table["delay_ns"])}
        restart = int(round(equal_delay_code(table, new_band, rows[(band, end_code)])))
        deck = MoveDeck(header=env["header"], netlist=env["netlist"], vdd=vdd, band=band, fine=code,
                        period=period * 1e-9)
        deck.entry, deck.restart_code = restart_entry(name, band), restart
        print(f"band move {name}: {simulated_ns(deck):.0f} ns simulated, {(deck.stop - deck.release_after) * 1e9:.0f} ns "
              f"of them at {deck.steps_per_cycle} steps a cycle, budget {simulated_ns(deck) * CPU_SECONDS_A_NS / 60:.0f} "
              f"CPU minutes", flush=True)
        result = deck.run(folder / f"move_{name}")
        figures = move_figures(result, deck.period, vdd, table, name)
        report[name] = figures | {"start": [band, code, period], "restart_code": restart}
        lock = figures["cycles_to_lock"]
        print(f"band move {name} at {1e3 / period:.0f} MHz: band {figures['from_band']} to {figures['to_band']} at cycle "
              f"{figures['move_cycle']}, landing code {figures['landing_code']}, equal delay at code "
              f"{figures['equal_delay_code']:.1f}, phase jump {figures['phase_jump_ps']:+.1f} ps, "
              f"{'no lock' if lock is None else f'{lock} cycles to lock'}, final code {figures['final_code']}", flush=True)
        for traced in TRACED:
            print(f"band move {name} {traced}: worst edge {figures[f'{traced}_move_worst_ps']:+.1f} ps around the move, "
                  f"{figures[f'{traced}_worst_ps']:+.1f} ps over the run; edges (cycle, launch ns from the move, "
                  f"delay ps, error ps): {figures[f'{traced}_edges']}", flush=True)
        print(f"band move {name} insertion delay to clk0: {figures['insertion_before_ps']:.1f} ps before, "
              f"{figures['insertion_after_ps']:.1f} ps after, span {figures['insertion_span_ps']:.1f} ps", flush=True)
        emit(f"move_{name}_edge_error_ps", max(abs(figures[f"{traced}_worst_ps"]) for traced in TRACED), "ps")
        emit(f"move_{name}_insertion_step_ps", figures["insertion_step_ps"], "ps")
        emit(f"move_{name}_phase_jump_ps", figures["phase_jump_ps"], "ps")
        if lock is not None:
            emit(f"move_{name}_cycles_to_lock", lock, "cycles")
        (folder / f"band_moves_{name}.json").write_text(json.dumps(report[name], indent=1) + "\n")
