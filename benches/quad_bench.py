#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import line_sweep  # noqa: E402
import loop_deck  # noqa: E402
import measure  # noqa: E402
import sensor_check  # noqa: E402

PERIOD_NS = 1.25
PHASES = ("clk0", "clk90", "clk180", "clk270")
TRIM_MID = 16
STEP_PS = 6.25                  # 200 steps a period wherever a spacing is measured
LOCK_STEP_PS = 12.5             # within 0.25 ps of 6.25 ps steps on a code step (line_sweep)
LOCK_CODES = (0, 16, 32, 40, 48, 56, 63)
LOCK_HOLD = 1
PAIR_MOVES = 2                  # extra codes read when the dither pair misses the period
BAND_MOVES = 1                  # extra bands searched when the expected band misses the period
CODE_EDGE_NS = 0.1
CLK_DELAY_NS = 0.3              # clk_div rises this long after a tap0 edge
LOGIC_DELAY_NS = 1.0            # qen, qsel and qswap follow clk_div within the 2 ns the flow allows
CMP_LOAD = "5f"

# UNTRIMMED RUN AND SENSOR WINDOWS
WARMUP_PERIODS = 2
STATE_NS = 3 * PERIOD_NS + 1.1
EN_LOW_NS = 0.5
TRIM_PROBE = 8                  # trim codes on and off alternate stages for the trim step

# COMPARATOR THRESHOLD
THRESHOLD_SPAN_V = 0.010        # first bracket, each side, about 7 ps at 800 MHz
THRESHOLD_HALVINGS = 6          # to 0.3 mV, about 0.2 ps
THRESHOLD_STROBE_NS = 2.0
THRESHOLD_READ_NS = 2.5         # after the strobe

# MODEL CALIBRATION
CAL_WAIT = 2                    # the model's sensor settles at once
CAL_CYCLES = 6000               # the edge calibration took up to 2031 cycles in run quadlogic

# SEQUENCE RUN
SEQUENCE_WAIT = 32              # CAL_WAIT at reset
SEQUENCE_SAMPLES = 8
SEQUENCE_SHIFT_PS = 2.5         # on p90 and p270, so adjacent spacings differ by 5 ps
SEQUENCE_STEPS = 50


class QuadError(RuntimeError):
    pass


# SPACINGS

def spacings_ps(wave, vdd, period_ns, start_ns, stop_ns):
    """Mean rising-edge spacings clk0-90, 90-180, 180-270 and 270 to the next clk0 in ps."""
    renamed = {"time": wave["time"]}
    for pin, phase in zip(sensor_check.PHASES, PHASES):
        renamed[f"v({pin})"] = wave[phase]
    try:
        found = sensor_check.spacings(renamed, vdd, period_ns * 1e-9, start_ns * 1e-9, stop_ns * 1e-9)
    except ValueError as error:
        raise QuadError(str(error)) from None
    return [value * 1e12 for value in found]


def spacing_error_ps(spacings, period_ps):
    """Largest distance of a spacing from a quarter period."""
    values = measure._vector("spacings", spacings)
    period_ps = measure._scalar("period_ps", period_ps, positive=True)
    if values.size != 4:
        raise ValueError(f"four spacings are needed, got {values.size}")
    if np.any(values <= 0) or abs(values.sum() - period_ps) > 1e-6 * period_ps:
        raise ValueError(f"spacings {values.tolist()} do not add up to the {period_ps} ps period")
    return float(np.max(np.abs(values - period_ps / 4)))


def line_delay_ps(time, tap0, tap360, vdd, start_ns, stop_ns):
    """Mean tap0 to tap360 delay of the tap0 edges in [start, stop), each tap360 edge paired with the
    tap0 edge that launched it (both counted from a quiet line)."""
    first = measure.crossings(time, tap0, vdd / 2, "rise")
    last = measure.crossings(time, tap360, vdd / 2, "rise")
    try:
        error = measure.cycle_phase_error_ps(first, last, PERIOD_NS * 1e-9, [start_ns * 1e-9, stop_ns * 1e-9])
    except ValueError as problem:
        raise QuadError(str(problem)) from None
    return float(error[0]) + PERIOD_NS * 1e3


def edge_phases_ps(wave, vdd, period_ns, start_ns, stop_ns):
    """Mean delay in ps of each rising edge of clk0 to clk270 after the tap0 edge before it."""
    period = period_ns * 1e-9
    time = wave["time"]
    launches = measure.crossings(time, wave["tap0"], vdd / 2, "rise")
    launches = launches[(launches >= start_ns * 1e-9 - period) & (launches < stop_ns * 1e-9)]
    if launches.size < 2:
        raise QuadError(f"tap0 has fewer than two rising edges before {stop_ns:.3f} ns")
    phases = []
    for phase in PHASES:
        edges = measure.crossings(time, wave[phase], vdd / 2, "rise")
        edges = edges[(edges >= start_ns * 1e-9) & (edges < stop_ns * 1e-9)]
        if edges.size < 2:
            raise QuadError(f"{phase} has fewer than two rising edges between {start_ns:.3f} and {stop_ns:.3f} ns")
        delays = [edge - launches[launches < edge][-1] for edge in edges if np.any(launches < edge)]
        if len(delays) < edges.size or max(delays) - min(delays) > period / 2:
            raise QuadError(f"{phase}'s edges do not follow one tap0 edge each")
        phases.append(float(np.mean(delays)) * 1e12)
    return phases


def trim_steps_ps(before, after, trims_before, trims_after):
    """Mean move of one trim code on its own edge and each edge's move, from the edge delays after tap0
    at two trim settings of one fine code."""
    before = measure._vector("before", before)
    after = measure._vector("after", after)
    if before.size != 4 or after.size != 4 or len(trims_before) != 4 or len(trims_after) != 4:
        raise ValueError("four edge delays and four trims are needed at each setting")
    steps = []
    for edge in range(4):
        change = trims_after[edge] - trims_before[edge]
        if change == 0:
            raise ValueError(f"trim{edge} does not move")
        steps.append(float(after[edge] - before[edge]) / change)
    if min(steps) <= 0:
        raise ValueError(f"a trim code moves its edge the wrong way: {', '.join(f'{s:.3f}' for s in steps)} ps")
    return float(np.mean(steps)), steps


# DITHER PAIR

def neighbour_code(code, fractional):
    """The code next to the lock code on the side where the period's crossing lies."""
    neighbour = code + 1 if fractional >= code else code - 1
    if not 0 <= neighbour <= 63:
        raise QuadError(f"lock code {code} sits at the end of its band, so the loop would move band")
    return neighbour


def pair_move(delays):
    """0 when the two codes' line delays {code: ps} lie either side of the period, else the side (+1 up,
    -1 down) on which the period lies."""
    if len(delays) != 2:
        raise ValueError(f"two codes are needed, got {sorted(delays)}")
    lower, upper = sorted(delays)
    if upper != lower + 1:
        raise ValueError(f"codes {lower} and {upper} are not neighbours")
    if delays[upper] <= delays[lower]:
        raise QuadError(f"code {upper} is not slower than code {lower}: {delays[upper]:.2f} and {delays[lower]:.2f} ps")
    period_ps = PERIOD_NS * 1e3
    if delays[lower] > period_ps:
        return -1
    if delays[upper] < period_ps:
        return 1
    return 0


def at_code(reads, code):
    """The one read of a code among a run's reads."""
    found = [read for read in reads if read.get("code") == code]
    if len(found) != 1:
        raise ValueError(f"{len(found)} reads of code {code}, one is needed")
    return found[0]


def dither_error(reads, pair, period_ps):
    """Worse spacing error of the two dither codes: (error, its code, {code: error})."""
    if len(pair) != 2 or pair[0] == pair[1]:
        raise ValueError(f"a dither pair holds two codes, got {pair}")
    errors = {code: spacing_error_ps(at_code(reads, code)["spacings_ps"], period_ps) for code in pair}
    code = max(pair, key=lambda key: (errors[key], -key))
    return errors[code], code, errors


def mean_of_pair(reads, pair):
    """Spacings and line delay averaged over the two dither codes, where the calibration aims."""
    chosen = [at_code(reads, code) for code in pair]
    spacings = np.mean([read["spacings_ps"] for read in chosen], axis=0)
    return [float(value) for value in spacings], float(np.mean([read["delay_ps"] for read in chosen]))


def figures_of(record, period_ps=PERIOD_NS * 1e3):
    """spacing_error_ps and spacing_untrimmed_ps of a sample's record, each the worse of the dither codes."""
    try:
        pair = [int(code) for code in record["pair"]]
        untrimmed = record["untrimmed"]["reads"]
        trimmed = record["trimmed"]["reads"]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"the record lacks its dither pair or reads ({error})") from None
    return {"spacing_error_ps": dither_error(trimmed, pair, period_ps)[0],
            "spacing_untrimmed_ps": dither_error(untrimmed, pair, period_ps)[0]}


# SENSOR NULLS

def window_error_ps(low_fraction, spacing_ps, period_ps):
    """Window low time over a whole number of periods less the spacing it stands for, in ps."""
    return float(low_fraction) * period_ps - spacing_ps


def state_errors(states):
    """Window errors of path 1 and path 2 by sel and swap: [[(path 1, path 2) for swap 0 and 1] for sel 0
    to 3]. Every setting routes the phases through its own devices, so each one is read."""
    table = [[None, None] for _ in range(4)]
    for state in states:
        sel, swap = state["sel"], state["swap"]
        if sel not in range(4) or swap not in (0, 1):
            raise ValueError(f"no sensor setting sel {sel} swap {swap}")
        if table[sel][swap] is not None:
            raise ValueError(f"sel {sel} swap {swap} is read twice")
        table[sel][swap] = (float(state["path1_error_ps"]), float(state["path2_error_ps"]))
    if any(pair is None for row in table for pair in row):
        raise ValueError("every sel from 0 to 3 is needed with both swap values")
    return table


def null_offsets(errors, threshold_v, vdd, period_ps):
    """Null offset in ps for each sel and swap: qcmp is 1 when path 1's spacing less path 2's plus
    the offset is positive.

    The comparator reads 1 while filter1 less filter2 is below threshold_v, and a window error e
    lowers its filter by vdd e / period.
    """
    if len(errors) != 4 or any(len(row) != 2 for row in errors):
        raise ValueError("window errors of four sel values with both swap values are needed")
    vdd = measure._scalar("vdd", vdd, positive=True)
    period_ps = measure._scalar("period_ps", period_ps, positive=True)
    comparator = measure._scalar("threshold_v", threshold_v) * period_ps / vdd
    return [[first - second + comparator for first, second in row] for row in errors]


def chop_residuals(nulls):
    """Centre of each pair's chopped decision in ps: the first spacing less the second at which the two
    swap values disagree about equally, half the difference of the pair's two nulls."""
    if len(nulls) != 4 or any(len(pair) != 2 for pair in nulls):
        raise ValueError("nulls of four sel values with both swap values are needed")
    return [(pair[1] - pair[0]) / 2 for pair in nulls]


def threshold_bracket(trials):
    """Comparator threshold from trials of (filter1 less filter2 at the strobe in V, cmp, resolved).

    The threshold lies above every difference that read 1 and below every one that read 0. An
    unresolved trial lies on it. Returns (low, high).
    """
    ones = [dv for dv, cmp, resolved in trials if resolved and cmp == 1]
    zeros = [dv for dv, cmp, resolved in trials if resolved and cmp == 0]
    if not ones or not zeros:
        raise QuadError("the comparator read one level only, so its threshold lies outside the trials")
    low, high = max(ones), min(zeros)
    if low >= high:
        raise QuadError(f"the comparator read 1 at {low * 1e3:.3f} mV and 0 at {high * 1e3:.3f} mV")
    for dv, _, resolved in trials:
        if not resolved and low < dv < high:
            low = high = dv
    return low, high


def model_skews(spacings, delay_ps):
    """Stage skews the model's sensor adds to a quarter of the line delay, from measured spacings."""
    skews = [spacing - delay_ps / 4 for spacing in spacings[:3]]
    return skews + [-sum(skews)]


# DECKS

def code_sources(band, codes):
    """Band held, fine code stepped: codes are (time in ns, code) pairs, the first at time 0."""
    lines = [f"vband{k} band_{k} 0 {{vdd*{level}}}" for k, level in enumerate(line_sweep.thermometer(band, 9))]
    for k in range(63):
        levels = [(time, line_sweep.thermometer(code, 63)[k]) for time, code in codes]
        lines.append(step_source(f"vfine{k}", f"fine_{k}", levels))
    return lines


def step_source(name, node, levels):
    """PWL of a logic line in supplies from (time in ns, level) pairs, the first at time 0."""
    points = [f"0 {{vdd*{levels[0][1]}}}"]
    for (_, before), (time, level) in zip(levels, levels[1:]):
        if level != before:
            points.append(f"{time:.4f}n {{vdd*{before}}} {time + CODE_EDGE_NS:.4f}n {{vdd*{level}}}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def trim_sources(settings):
    """settings: (time in ns, [trim0, trim1, trim2, trim3]) pairs, the first at time 0."""
    lines = []
    for edge in range(4):
        for bit in range(5):
            levels = [(time, (trims[edge] >> bit) & 1) for time, trims in settings]
            lines.append(step_source(f"vtrim{edge}_{bit}", f"trim{edge}_{bit}", levels))
    return lines


def sensor_instance(pins):
    # The sensor is the first instance, so its devices take the first mismatch draws of the seed in
    # every deck of a sample, the sensor-only threshold decks included.
    return [f"xsensor {' '.join(pins)} sel_0 sel_1 swap en clk cmp supply 0 renquad_quad_sensor",
            f"ccmp cmp 0 {CMP_LOAD}"]


def line_deck(paths, title, band, codes, trims, controls, clk_rises, stop_ns, step_ps, vectors, data_path):
    """The sensor on the line with its tap loads, clocked at 800 MHz, the band held, the fine code, the
    trims and the sensor's controls stepped as given."""
    header, netlist, line = paths
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if line:
        lines.append(f".include {line}")
    lines += ["", "* SENSOR"] + sensor_instance(PHASES)
    lines += ["", "* SUPPLY", "vsupply supply 0 {vdd}", "", "* CLOCK SOURCE"]
    edge = line_sweep.SOURCE_EDGE_PS * 1e-3
    rise = line_sweep.START_NS
    lines.append(f"vclock source 0 pulse(0 {{vdd}} {rise:.4f}n {edge:.4f}n {edge:.4f}n "
                 f"{PERIOD_NS / 2 - edge:.4f}n {PERIOD_NS:.4f}n)")
    lines.append(f"rsource source line_in {line_sweep.SOURCE_OHMS:g}")
    lines += ["", "* CODES"] + code_sources(band, codes) + trim_sources(trims)
    lines += ["", "* SENSOR CONTROLS"]
    for name in ("en", "sel_0", "sel_1", "swap"):
        lines.append(step_source(f"v{name}", name, controls[name]))
    points = ["0 0"]
    for time in clk_rises:
        points.append(f"{time:.4f}n 0 {time + CODE_EDGE_NS:.4f}n {{vdd}} {time + 4 * PERIOD_NS:.4f}n {{vdd}} "
                      f"{time + 4 * PERIOD_NS + CODE_EDGE_NS:.4f}n 0")
    lines.append(f"vclk clk 0 pwl({' '.join(points)})")
    lines += line_sweep.line_with_loads(driven_trims=(0, 1, 2, 3))
    lines += [".option klu method=trap bypass=0",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors),
              f"tran {step_ps:.4f}p {stop_ns:.4f}n",
              f"wrdata {data_path} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, stem, text, header):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        line_sweep.simulate(str(folder / stem), text, header, str(folder))
    except line_sweep.SweepError as error:
        raise QuadError(str(error)) from None


def read(path, vectors):
    try:
        return measure.read_wrdata(path, vectors)
    except ValueError as error:
        raise QuadError(str(error)) from None


def clk_div_rises(band, ends, stop_ns):
    """clk_div rising edges, CLK_DELAY_NS after every eighth tap0 edge."""
    launch = line_sweep.plan(band, ends)["launch"]
    first = line_sweep.START_NS + launch + CLK_DELAY_NS
    return list(np.arange(first, stop_ns, 8 * PERIOD_NS))


# LOCK CODE
def coarse_ends(paths, folder):
    """Codes 0 and 63 of every band of the run's line, for the band search and the windows."""
    header, netlist, line = paths
    folder.mkdir(parents=True, exist_ok=True)
    if line is None:
        line = folder / "line_from_netlist.spice"
        line.write_text("* renquad_line comes from the netlist\n")
    try:
        coarse = line_sweep.coarse_sweep(header, netlist, str(folder), line_path=str(line))
        return line_sweep.coarse_ends(coarse), coarse["cpu_seconds"] / 60
    except line_sweep.SweepError as error:
        raise QuadError(str(error)) from None


def band_side(delays_ns):
    """0 when a band's delays, code 0 first, reach the period, else the way to the band that does."""
    delays = measure._vector("delays_ns", delays_ns)
    if delays.size < 2 or np.any(np.diff(delays) <= 0):
        raise QuadError(f"the line delay does not rise with the code: {', '.join(f'{d:.4f}' for d in delays)} ns")
    if delays[-1] < PERIOD_NS:
        return 1
    if delays[0] > PERIOD_NS:
        return -1
    return 0


def lock_band(paths, folder, ends, emit=print):
    """Band, lock code, crossing code and the points of the search. The search starts in the band whose
    code range in the coarse sweep holds the period nearest its middle, and moves one band when the period
    lies outside it at the loop's clock."""
    try:
        band = line_sweep.bands_for(ends, PERIOD_NS)[0]
    except line_sweep.SweepError as error:
        raise QuadError(str(error)) from None
    for attempt in range(BAND_MOVES + 1):
        points = lock_points(paths, folder, band, ends)
        codes, delays = zip(*points)
        side = band_side(delays)
        if side == 0:
            try:
                _, code = loop_deck.lock_point([band] * len(codes), codes, delays, PERIOD_NS)
            except ValueError as error:
                raise QuadError(f"band {band}: {error}") from None
            return band, code, float(np.interp(PERIOD_NS, delays, codes)), points
        if attempt == BAND_MOVES or band + side not in line_sweep.BANDS:
            break
        emit(f"band {band} spans {delays[0]:.4f} to {delays[-1]:.4f} ns, so band {band + side} is searched")
        band += side
    raise QuadError(f"band {band} spans {delays[0]:.4f} to {delays[-1]:.4f} ns and the search moves no further")


def lock_points(paths, folder, band, ends):
    """Line delay in ns at each of LOCK_CODES in one band, as (code, delay) pairs."""
    header = paths[0]
    for extra in (0, 1):
        timing = line_sweep.plan(band, ends, extra, period_ns=PERIOD_NS, hold=LOCK_HOLD)
        holds = [timing["hold"] + (2 if i == 0 else 1) for i in range(len(LOCK_CODES))]
        changes, pulses, stop = line_sweep.schedule(timing, holds)
        stem = f"lock_band{band}_hold{timing['hold']}"
        data = folder / f"{stem}.txt"
        fine = [f"vfine{k} fine_{k} 0 " + line_sweep.pwl([line_sweep.thermometer(code, 63)[k] for code in LOCK_CODES],
                                                          changes) for k in range(63)]
        text = lock_deck(paths, band, fine, pulses, stop, data)
        simulate(folder, stem, text, header)
        try:
            points = line_sweep.measure(str(data), changes, pulses, codes=LOCK_CODES)
        except line_sweep.SweepError as error:
            raise QuadError(str(error)) from None
        if points is not None:
            return points
    raise QuadError(f"band {band}: a lock search window holds no whole edge")


def lock_deck(paths, band, fine_lines, pulses, stop, data_path):
    header, netlist, line = paths
    lines = [f"* lock code search, band {band}", f".include {header}", f".include {netlist}"]
    if line:
        lines.append(f".include {line}")
    lines += ["", "* SENSOR, IDLE"] + sensor_instance(PHASES)
    lines += ["ven en 0 0", "vsel_0 sel_0 0 0", "vsel_1 sel_1 0 0", "vswap swap 0 0", "vclk clk 0 0"]
    lines += ["", "* SUPPLY", "vsupply supply 0 {vdd}", "", "* CLOCK SOURCE"]
    edge = line_sweep.SOURCE_EDGE_PS * 1e-3
    points = ["0 0"]
    for n in range(pulses):
        rise = line_sweep.START_NS + n * PERIOD_NS
        fall = rise + 0.5 * PERIOD_NS
        points.append(f"{rise:.4f}n 0 {rise + edge:.4f}n {{vdd}} {fall:.4f}n {{vdd}} {fall + edge:.4f}n 0")
    lines += [f"vclock source 0 pwl({' '.join(points)})", f"rsource source line_in {line_sweep.SOURCE_OHMS:g}"]
    lines += ["", "* CODES"] + code_sources(band, [(0.0, 0)])[:9] + fine_lines
    lines += trim_sources([(0.0, [TRIM_MID] * 4)])
    lines += line_sweep.line_with_loads(driven_trims=(0, 1, 2, 3))
    lines += [".option klu method=trap bypass=0",
              ".control",
              "set num_threads=1",
              "save v(supply) v(xline.tap0) v(xline.tap360)",
              f"tran {LOCK_STEP_PS:.4f}p {stop:.4f}n",
              f"wrdata {data_path} v(supply) v(xline.tap0) v(xline.tap360)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# SPACINGS AT THE DITHER CODES
READ_VECTORS = ["v(supply)"] + [f"v({phase})" for phase in PHASES] + ["v(xline.tap0)", "v(xline.tap360)"]


def read_plan(count, probe=False):
    """Times in ns of a run that reads count fine codes in turn, then the trim probe if asked."""
    first = line_sweep.START_NS + WARMUP_PERIODS * PERIOD_NS
    reads, changes = [(first, first + 2 * PERIOD_NS)], [0.0]
    for _ in range(count - 1):
        # Each change waits one more period, so that every edge launched in a read reaches tap360 first.
        change = reads[-1][0] + 3 * PERIOD_NS + 0.1
        start = change + line_sweep.CODE_SETTLE_NS + PERIOD_NS
        changes.append(change)
        reads.append((start, start + 2 * PERIOD_NS))
    plan = {"reads": reads, "changes": changes, "stop": reads[-1][0] + 3.5 * PERIOD_NS}
    if probe:
        # The first edge of a pin after a trim change is still up to 3.8 ps short of its move (run
        # quadtrial2, clk90 going from 16 to 8), so the probe is read from the second. Only the sampler
        # pins are read after it, because the trims act on the out buffers alone.
        plan["probe"] = reads[-1][0] + 3 * PERIOD_NS + 0.1
        start = plan["probe"] + line_sweep.CODE_SETTLE_NS + PERIOD_NS
        plan["probe_read"] = (start, start + 2 * PERIOD_NS)
        plan["stop"] = start + 2 * PERIOD_NS + 0.2
    return plan


def probe_trims():
    return [TRIM_MID + TRIM_PROBE, TRIM_MID - TRIM_PROBE, TRIM_MID + TRIM_PROBE, TRIM_MID - TRIM_PROBE]


def code_reads(wave, vdd, plan, codes):
    """Spacings and line delay of each code in its read window."""
    reads = []
    for code, window in zip(codes, plan["reads"], strict=True):
        reads.append({"code": int(code), "spacings_ps": spacings_ps(wave, vdd, PERIOD_NS, *window),
                      "delay_ps": line_delay_ps(wave["time"], wave["tap0"], wave["tap360"], vdd, *window)})
    return reads


def read_codes(paths, folder, stem, band, codes, ends, vdd, trims, probe=False):
    """Spacings and line delay at each fine code in turn with the sensor idle and the trims held, then
    the trim probe at the last code."""
    plan = read_plan(len(codes), probe)
    controls = {"en": [(0.0, 0)], "sel_0": [(0.0, 0)], "sel_1": [(0.0, 0)], "swap": [(0.0, 0)]}
    settings = [(0.0, list(trims))] + ([(plan["probe"], probe_trims())] if probe else [])
    data = folder / f"{stem}.txt"
    text = line_deck(paths, f"spacings at codes {', '.join(map(str, codes))} of band {band}, trims {list(trims)}",
                     band, list(zip(plan["changes"], codes)), settings, controls,
                     clk_div_rises(band, ends, plan["stop"]), plan["stop"], STEP_PS, READ_VECTORS, data)
    simulate(folder, stem, text, paths[0])
    wave = wave_of(read(data, READ_VECTORS))
    result = {"reads": code_reads(wave, vdd, plan, codes)}
    if probe:
        before = edge_phases_ps(wave, vdd, PERIOD_NS, *plan["reads"][-1])
        after = edge_phases_ps(wave, vdd, PERIOD_NS, *plan["probe_read"])
        result["edge_delays_ps"] = {"before": before, "after": after}
        result["trim_step_ps"], result["edge_trim_steps_ps"] = trim_steps_ps(before, after, trims, probe_trims())
    return result


def untrimmed(paths, folder, band, code, neighbour, ends, vdd, emit=print):
    """Untrimmed spacings at the lock code and its neighbour, the trim probe, and a code further on
    where the two codes' line delays miss the period."""
    mid = [TRIM_MID] * 4
    result = read_codes(paths, folder, "untrimmed", band, [code, neighbour], ends, vdd, mid, probe=True)
    pair = sorted([code, neighbour])
    for count in range(PAIR_MOVES + 1):
        delays = {entry: at_code(result["reads"], entry)["delay_ps"] for entry in pair}
        move = pair_move(delays)
        if move == 0:
            return result, pair
        if count == PAIR_MOVES:
            break
        further = pair[1] + 1 if move > 0 else pair[0] - 1
        if not 0 <= further <= 63:
            raise QuadError(f"the period lies beyond code {pair[0] if move < 0 else pair[1]}, the end of the band")
        emit(f"codes {pair[0]} and {pair[1]} read {delays[pair[0]]:.2f} and {delays[pair[1]]:.2f} ps, "
             f"so code {further} is read too")
        extra = read_codes(paths, folder, f"untrimmed_code{further}", band, [further], ends, vdd, mid)
        result["reads"] += extra["reads"]
        pair = sorted([further, pair[1] if move > 0 else pair[0]])
    raise QuadError(f"no two neighbouring codes around {code} hold the period after {PAIR_MOVES} more codes")


# SENSOR WINDOWS
# The sensor alone, its pins driven by tap loads as on the line, each of the eight states (sel 0 to 3,
# swap 0 and 1) enabled for STATE_NS. A release that lands between a path's lead and lag edges leaves that
# path's window inverted for one period, and the window trails the pins by up to 0.7 ns, so the last
# two whole windows of a state are read. Between states en is low for EN_LOW_NS while sel moves.
WINDOW_VECTORS = ["v(supply)"] + [f"v({phase})" for phase in PHASES] + ["v(xsensor.window1)", "v(xsensor.window2)"]


def window_plan():
    first = line_sweep.START_NS + 2 * PERIOD_NS + 0.1
    states = []
    for sel in range(4):
        for swap in (0, 1):
            rise = first + len(states) * (STATE_NS + EN_LOW_NS)
            states.append({"sel": sel, "swap": swap, "rise": rise, "fall": rise + STATE_NS})
    return {"states": states, "stop": states[-1]["fall"] + 0.2}


def window_deck(header, netlist, vdd, data_path):
    plan = window_plan()
    states = plan["states"]
    lines = ["* sensor windows", f".include {header}", f".include {netlist}", "", "* SENSOR"]
    lines += sensor_instance(PHASES)
    lines += ["", "* SUPPLY", "vsupply supply 0 {vdd}", "", "* PHASES THROUGH TAP LOADS AT TRIM 16"]
    edge = line_sweep.SOURCE_EDGE_PS * 1e-3
    middle = " ".join(["0"] * 4 + ["supply"])
    for index, phase in enumerate(PHASES):
        delay = line_sweep.START_NS + index * PERIOD_NS / 4
        lines += [f"vsource{index} source{index} 0 pulse(0 {{vdd}} {delay:.4f}n {edge:.4f}n {edge:.4f}n "
                  f"{PERIOD_NS / 2 - edge:.4f}n {PERIOD_NS:.4f}n)",
                  f"rsource{index} source{index} tap{index} {line_sweep.SOURCE_OHMS:g}",
                  f"xtap{index} tap{index} {middle} {phase} det{index} aux{index} supply 0 renquad_tap_load",
                  f"cload_{phase} {phase} 0 {line_sweep.LOADS_FF[phase]}f",
                  f"cload_det{index} det{index} 0 {line_sweep.LOADS_FF['det0']}f",
                  f"cload_aux{index} aux{index} 0 {line_sweep.LOADS_FF['aux360']}f"]
    controls = {"en": [(0.0, 0)], "sel_0": [(0.0, 0)], "sel_1": [(0.0, 0)], "swap": [(0.0, 0)]}
    for index, state in enumerate(states):
        controls["en"] += [(state["rise"], 1), (state["fall"], 0)]
        if index + 1 < len(states):
            change = state["fall"] + EN_LOW_NS / 2 - CODE_EDGE_NS / 2
            following = states[index + 1]
            controls["sel_0"].append((change, following["sel"] & 1))
            controls["sel_1"].append((change, following["sel"] >> 1))
            controls["swap"].append((change, following["swap"]))
    lines += ["", "* SENSOR CONTROLS"]
    for name in ("en", "sel_0", "sel_1", "swap"):
        lines.append(step_source(f"v{name}", name, controls[name]))
    first = line_sweep.START_NS + 0.25 + CLK_DELAY_NS
    lines.append(f"vclk clk 0 pulse(0 {{vdd}} {first:.4f}n {CODE_EDGE_NS:.4f}n {CODE_EDGE_NS:.4f}n "
                 f"{4 * PERIOD_NS - CODE_EDGE_NS:.4f}n {8 * PERIOD_NS:.4f}n)")
    lines.append(".ic " + " ".join(f"v(xsensor.{node})={0.75 * vdd:.5f}"
                                   for node in ("filter1_mid", "filter1", "filter2_mid", "filter2")))
    lines += [".option klu method=trap bypass=0",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(WINDOW_VECTORS),
              f"tran {STEP_PS:.4f}p {plan['stop']:.4f}n",
              f"wrdata {data_path} " + " ".join(WINDOW_VECTORS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", plan


def sensor_windows(header, netlist, folder, vdd):
    """Window error of each path in every sel and swap setting, and the filters' working level."""
    data = folder / "windows.txt"
    text, plan = window_deck(header, netlist, vdd, data)
    simulate(folder, "windows", text, header)
    wave = read(data, WINDOW_VECTORS)
    for phase in PHASES:
        wave[phase] = wave[f"v({phase})"]
    windows = {"time": wave["time"], "v(xdut.window1)": wave["v(xsensor.window1)"],
               "v(xdut.window2)": wave["v(xsensor.window2)"]}
    rows, levels = [], []
    for state in plan["states"]:
        spacing = spacings_ps(wave, vdd, PERIOD_NS, state["rise"], state["fall"])
        row = {"sel": state["sel"], "swap": state["swap"], "spacings_ps": spacing}
        swap = state["swap"]
        for path, spacing_index in ((1, (state["sel"] + swap) % 4), (2, (state["sel"] + 1 - swap) % 4)):
            start, stop = last_windows(wave["time"], windows[f"v(xdut.window{path})"], vdd, PERIOD_NS, state["fall"])
            fraction = sensor_check.window_fraction(windows, vdd, path, start * 1e-9, stop * 1e-9)
            row[f"path{path}_error_ps"] = window_error_ps(fraction, spacing[spacing_index], PERIOD_NS * 1e3)
            levels.append(vdd * (1 - fraction))
        rows.append(row)
    return {"states": rows, "filter_v": float(np.mean(levels))}


def last_windows(time, window, vdd, period_ns, before_ns, margin_ns=0.05):
    """Start and stop in ns of two whole periods that hold the last two whole low windows ending before
    before_ns, the later one at the end. Both must be shorter than half a period, so an inverted
    window is never read."""
    falls = measure.crossings(time, window, vdd / 2, "fall")
    rises = measure.crossings(time, window, vdd / 2, "rise")
    lows = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size and later[0] + margin_ns * 1e-9 < before_ns * 1e-9:
            lows.append((fall, later[0]))
    if len(lows) < 2:
        raise QuadError(f"fewer than two whole windows before {before_ns:.3f} ns")
    (first_fall, first_rise), (last_fall, last_rise) = lows[-2], lows[-1]
    for fall, rise in lows[-2:]:
        if rise - fall >= period_ns * 1e-9 / 2:
            raise QuadError(f"the window from {fall * 1e9:.3f} ns is low for {(rise - fall) * 1e12:.0f} ps, "
                            "more than half a period")
    if abs(last_fall - first_fall - period_ns * 1e-9) > 0.1 * period_ns * 1e-9:
        raise QuadError(f"the last two windows before {before_ns:.3f} ns are not one period apart")
    stop = last_rise * 1e9 + margin_ns
    return stop - 2 * period_ns, stop


def wave_of(data):
    wave = {"time": data["time"], "supply": data["v(supply)"]}
    for name in PHASES:
        wave[name] = data[f"v({name})"]
    for name in ("tap0", "tap360"):
        wave[name] = data[f"v(xline.{name})"]
    return wave


# COMPARATOR THRESHOLD
THRESHOLD_VECTORS = ["v(clk)", "v(cmp)", "v(xsensor.filter1)", "v(xsensor.filter2)", "v(xsensor.decide1)",
                     "v(xsensor.decide2)"]


def threshold_deck(header, netlist, common_v, difference_v, data_path):
    """The sensor alone, equal spacings from sources, filters preset around common_v, one strobe."""
    lines = ["* comparator threshold", f".include {header}", f".include {netlist}", "", "* SENSOR"]
    lines += sensor_instance(("p0", "p90", "p180", "p270"))
    lines += ["vsupply supply 0 {vdd}", "ven en 0 {vdd}", "vsel_0 sel_0 0 0", "vsel_1 sel_1 0 0", "vswap swap 0 0"]
    ramp = sensor_check.PHASE_EDGE / 0.8
    period = PERIOD_NS * 1e-9
    for index, pin in enumerate(("p0", "p90", "p180", "p270")):
        delay = 0.2e-9 + index * period / 4
        lines += [f"v{pin} source_{pin} 0 pulse(0 {{vdd}} {delay:.6e} {ramp:.4e} {ramp:.4e} "
                  f"{period / 2 - ramp:.6e} {period:.6e})",
                  f"r{pin} source_{pin} {pin} {sensor_check.SOURCE_OHMS:g}",
                  f"c{pin} {pin} 0 {sensor_check.SAMPLER_LOAD:.3g}"]
    strobe = THRESHOLD_STROBE_NS
    lines.append(f"vclk clk 0 pwl(0 0 {strobe:.4f}n 0 {strobe + CODE_EDGE_NS:.4f}n {{vdd}})")
    presets = {"filter1_mid": common_v + difference_v / 2, "filter1": common_v + difference_v / 2,
               "filter2_mid": common_v - difference_v / 2, "filter2": common_v - difference_v / 2,
               "toggle1": 0.0, "toggle2": 0.0}
    lines.append(".ic " + " ".join(f"v(xsensor.{node})={value:.6f}" for node, value in presets.items())
                 + " v(xsensor.follow1)={vdd} v(xsensor.follow2)={vdd}")
    lines += [".option klu method=trap bypass=0",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(THRESHOLD_VECTORS),
              f"tran {STEP_PS:.4f}p {strobe + THRESHOLD_READ_NS:.4f}n",
              f"wrdata {data_path} " + " ".join(THRESHOLD_VECTORS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def strobe_reading(data, vdd):
    """Filter1 less filter2 at the strobe's mid-supply crossing, cmp at the end, and whether the
    StrongARM had resolved by then."""
    strobes = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    if strobes.size != 1:
        raise QuadError(f"{strobes.size} strobes in a threshold trial")
    at = strobes[0]
    difference = float(np.interp(at, data["time"], data["v(xsensor.filter1)"])
                       - np.interp(at, data["time"], data["v(xsensor.filter2)"]))
    cmp = int(data["v(cmp)"][-1] > vdd / 2)
    resolved = abs(data["v(xsensor.decide1)"][-1] - data["v(xsensor.decide2)"][-1]) > vdd / 2
    return difference, cmp, bool(resolved)


def comparator_threshold(header, netlist, folder, common_v, vdd):
    """Threshold of filter1 less filter2 below which cmp reads 1, by halving the preset difference."""
    trials = []

    def trial(difference):
        stem = f"threshold_{len(trials):02d}"
        data = folder / f"{stem}.txt"
        simulate(folder, stem, threshold_deck(header, netlist, common_v, difference, data), header)
        reading = strobe_reading(read(data, THRESHOLD_VECTORS), vdd)
        trials.append(reading)
        return reading

    low, high = -THRESHOLD_SPAN_V, THRESHOLD_SPAN_V
    if trial(low)[1] != 1 or trial(high)[1] != 0:
        raise QuadError(f"the comparator threshold lies beyond {THRESHOLD_SPAN_V * 1e3:g} mV: trials {trials}")
    for _ in range(THRESHOLD_HALVINGS):
        middle = (low + high) / 2
        _, cmp, resolved = trial(middle)
        if not resolved:
            break
        low, high = (middle, high) if cmp == 1 else (low, middle)
    bracket = threshold_bracket(trials)
    return sum(bracket) / 2, bracket, trials


# MODEL CALIBRATION
def calibrate(folder, spacings, delay_ps, nulls, step_ps):
    """The logic's calibration under cocotb with the model's sensor on the measured spacings and nulls.

    The model's line dithers about delay_ps, because its detector offset is set to the measured line
    delay less the period, so its first three spacings average the measured ones.
    """
    import logic_bench
    from model import cosim

    ideal = logic_bench.ideal_line()
    line = logic_bench.Line(ideal.table, offset_ps=delay_ps - PERIOD_NS * 1e3)
    sensor = {"mode": "spacing", "skews_ps": model_skews(spacings, delay_ps), "null_ps": nulls,
              "trim_step_ps": step_ps}
    writes = {"kind": "writes", "writes": [(logic_bench.REG_CAL_WAIT, CAL_WAIT),
                                           (logic_bench.REG_CTRL, logic_bench.CAL_REQUEST)]}
    case, _ = logic_bench.lock_then(line, PERIOD_NS * 1e3, "quad_calibration", [writes, {"kind": "quad", "quad": sensor}],
                                    after=CAL_CYCLES)
    case.events[0]["when"] = {"cycle": case.writes[-1][0] + 1, "locked_for": logic_bench.HOLD}
    case.events[1]["when"] = {"cycle": 0}
    try:
        result = cosim.Logic(folder).run(case)
    except cosim.CosimError as error:
        raise QuadError(str(error)) from None
    return calibration_result(result)


def calibration_result(result):
    """Trims, cal_fail and the cycle of cal_done from a model record."""
    record = result["record"]
    starts = [cycle for cycle, kind in result["events"] if kind == "writes"]
    if not starts:
        raise QuadError("the calibration request was never written")
    done = next((cycle for cycle in range(starts[0] + 1, len(record["cal_done"])) if record["cal_done"][cycle]), None)
    if done is None:
        raise QuadError(f"cal_done never rose in {len(record['cal_done'])} cycles")
    trims = record["trims"][done]
    if None in trims or any(not 0 <= trim <= 31 for trim in trims):
        raise QuadError(f"unknown or impossible trims {trims} at cal_done")
    return {"trims": list(trims), "cal_fail": int(record["cal_fail"][done]), "cycles": done - starts[0],
            "locked": all(record["locked"][starts[0]:])}


# ONE SAMPLE
def spacing_text(reads):
    return "; ".join(f"code {read['code']}: line delay {read['delay_ps']:.2f} ps, spacings "
                     + ", ".join(f"{value:.2f}" for value in read["spacings_ps"]) for read in reads) + " ps"


def sample(header, netlist, line, folder, emit=print):
    vdd = measure.header_vdd(header)
    paths = (header, netlist, line)
    period_ps = PERIOD_NS * 1e3

    def spent():
        return f" ({line_sweep.cpu_minutes():.2f} CPU minutes so far)"

    ends, minutes = coarse_ends(paths, folder / "lock")
    emit(f"coarse sweep: {minutes:.2f} CPU minutes")
    band, code, fractional, points = lock_band(paths, folder / "lock", ends, emit)
    neighbour = neighbour_code(code, fractional)
    emit(f"lock search, band {band}: " + ", ".join(f"code {c} {d:.4f} ns" for c, d in points)
         + f"; crossing at {fractional:.2f}, lock code {code}, neighbour {neighbour}" + spent())

    before, pair = untrimmed(paths, folder / "untrimmed", band, code, neighbour, ends, vdd, emit)
    emit("untrimmed: " + spacing_text(before["reads"]) + spent())
    emit(f"dither codes {pair[0]} and {pair[1]}")
    emit("trim step: " + ", ".join(f"{s:.3f}" for s in before["edge_trim_steps_ps"])
         + f" ps a code on clk0 to clk270, mean {before['trim_step_ps']:.3f} ps")

    sensor = sensor_windows(header, netlist, folder / "windows", vdd)
    for row in sensor["states"]:
        emit(f"sensor sel {row['sel']} swap {row['swap']}: window error path 1 {row['path1_error_ps']:+.2f} ps, "
             f"path 2 {row['path2_error_ps']:+.2f} ps")
    threshold, bracket, trials = comparator_threshold(header, netlist, folder / "threshold", sensor["filter_v"], vdd)
    emit(f"comparator threshold {threshold * 1e3:+.3f} mV (filter1 less filter2, between {bracket[0] * 1e3:+.3f} "
         f"and {bracket[1] * 1e3:+.3f} mV, {len(trials)} trials at {sensor['filter_v']:.3f} V)" + spent())
    nulls = null_offsets(state_errors(sensor["states"]), threshold, vdd, period_ps)
    emit("null offsets by sel (swap 0, swap 1): " + "; ".join(
        f"{sel}: {pair[0]:+.2f}, {pair[1]:+.2f}" for sel, pair in enumerate(nulls)) + " ps")
    emit("chopped residual by sel: " + ", ".join(f"{value:+.2f}" for value in chop_residuals(nulls)) + " ps")

    target, delay = mean_of_pair(before["reads"], pair)
    emit(f"calibration target, mean of codes {pair[0]} and {pair[1]}: line delay {delay:.2f} ps, spacings "
         + ", ".join(f"{value:.2f}" for value in target) + " ps")
    calibration = calibrate(folder / "model", target, delay, nulls, before["trim_step_ps"])
    emit(f"model calibration: trims {calibration['trims']}, cal_fail {calibration['cal_fail']}, "
         f"cal_done after {calibration['cycles']} cycles, locked throughout {calibration['locked']}")

    after = read_codes(paths, folder / "trimmed", "trimmed", band, pair, ends, vdd, calibration["trims"])
    emit("trimmed: " + spacing_text(after["reads"]) + spent())
    record = {"band": band, "lock_code": code, "crossing_code": fractional, "pair": pair, "untrimmed": before,
              "sensor": sensor, "nulls": nulls, "threshold_v": threshold, "calibration": calibration,
              "trims": calibration["trims"], "cal_fail": calibration["cal_fail"], "trimmed": after}
    for name, reads in (("untrimmed", before["reads"]), ("trimmed", after["reads"])):
        worst, worst_code, errors = dither_error(reads, pair, period_ps)
        emit(f"{name} spacing error: " + ", ".join(f"code {c} {errors[c]:.2f} ps" for c in pair)
             + f", worse at code {worst_code}")
    record.update(figures_of(record, period_ps))
    return record


# SEQUENCE RUN
# The sensor alone at the logic's timing: qen falls at the edge of the last sample, qsel and qswap
# move one clk_div edge later and qen rises at the next, then SEQUENCE_WAIT edges pass and qcmp is
# sampled at eight.
SEQUENCE_VECTORS = ["v(p0)", "v(p90)", "v(p180)", "v(p270)", "v(clk)", "v(en)", "v(cmp)"]


def sequence_plan(wait=SEQUENCE_WAIT, samples=SEQUENCE_SAMPLES):
    """clk_div edge numbers of every half: (sel, swap, qen rise edge, sampled edges), the first half
    enabled from the start."""
    halves, edge = [], 0
    for sel in range(4):
        for swap in (0, 1):
            rise = edge if halves else None
            sampled = list(range(edge + wait + 1, edge + wait + 1 + samples))
            halves.append({"sel": sel, "swap": swap, "rise": rise, "sampled": sampled})
            edge = sampled[-1] + 2
    return halves


def sequence_deck(header, netlist, shift_ps, start, data_path, wait=SEQUENCE_WAIT):
    period = PERIOD_NS
    halves = sequence_plan(wait)
    edges = [0.2 + CLK_DELAY_NS + 8 * period * n for n in range(halves[-1]["sampled"][-1] + 2)]
    controls = {"en": [(0.0, 1)], "sel_0": [(0.0, 0)], "sel_1": [(0.0, 0)], "swap": [(0.0, 0)]}
    for previous, half in zip(halves, halves[1:]):
        fall = edges[previous["sampled"][-1]] + LOGIC_DELAY_NS
        change = edges[previous["sampled"][-1] + 1] + LOGIC_DELAY_NS
        controls["en"] += [(fall, 0), (edges[half["rise"]] + LOGIC_DELAY_NS, 1)]
        controls["sel_0"].append((change, half["sel"] & 1))
        controls["sel_1"].append((change, half["sel"] >> 1))
        controls["swap"].append((change, half["swap"]))
    stop = edges[halves[-1]["sampled"][-1]] + 0.5
    lines = ["* quadrature sensor at the logic's timing", f".include {header}", f".include {netlist}", ""]
    lines += sensor_instance(("p0", "p90", "p180", "p270"))
    lines += ["vsupply supply 0 {vdd}"]
    ramp = sensor_check.PHASE_EDGE / 0.8
    for index, pin in enumerate(("p0", "p90", "p180", "p270")):
        delay = (0.2 + index * period / 4 + shift_ps[index] * 1e-3) * 1e-9
        lines += [f"v{pin} source_{pin} 0 pulse(0 {{vdd}} {delay:.6e} {ramp:.4e} {ramp:.4e} "
                  f"{period * 1e-9 / 2 - ramp:.6e} {period * 1e-9:.6e})",
                  f"r{pin} source_{pin} {pin} {sensor_check.SOURCE_OHMS:g}",
                  f"c{pin} {pin} 0 {sensor_check.SAMPLER_LOAD:.3g}"]
    for name in ("en", "sel_0", "sel_1", "swap"):
        lines.append(step_source(f"v{name}", name, controls[name]))
    lines.append(f"vclk clk 0 pulse(0 {{vdd}} {edges[0]:.4f}n {CODE_EDGE_NS:.4f}n {CODE_EDGE_NS:.4f}n "
                 f"{4 * period - CODE_EDGE_NS:.4f}n {8 * period:.4f}n)")
    toggle, follow = ("{vdd}" if level else "0" for level in start)
    lines.append(f".ic v(xsensor.toggle1)={toggle} v(xsensor.follow1)={follow} "
                 f"v(xsensor.toggle2)={toggle} v(xsensor.follow2)={follow}")
    lines += [".option klu method=trap bypass=0",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(SEQUENCE_VECTORS),
              f"tran {period / SEQUENCE_STEPS:.5f}n {stop:.4f}n",
              f"wrdata {data_path} " + " ".join(SEQUENCE_VECTORS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", halves


def sequence_decisions(data, vdd, halves, period_ns=PERIOD_NS):
    """Per half: the spacings, the expected cmp, the samples the logic reads and where the qen rise
    fell against each path's lead and lag edges."""
    time = data["time"]
    clk = measure.crossings(time, data["v(clk)"], vdd / 2, "rise")
    rises = {pin: measure.crossings(time, data[f"v({pin})"], vdd / 2, "rise") for pin in ("p0", "p90", "p180", "p270")}
    enables = measure.crossings(time, data["v(en)"], vdd / 2, "rise")
    rows = []
    for half in halves:
        if half["sampled"][-1] >= clk.size:
            raise QuadError(f"the run ends before clk_div edge {half['sampled'][-1]}")
        first, last = clk[half["sampled"][0]], clk[half["sampled"][-1]]
        spacing = sensor_check.spacings(data, vdd, period_ns * 1e-9, first - 8 * period_ns * 1e-9, last)
        path1, path2, want = sensor_check.expected(spacing, half["sel"], half["swap"])
        samples = [int(np.interp(clk[edge] - 0.05e-9, time, data["v(cmp)"]) > vdd / 2) for edge in half["sampled"]]
        row = {"sel": half["sel"], "swap": half["swap"], "path1_ps": path1 * 1e12, "path2_ps": path2 * 1e12,
               "expected": want, "samples": samples, "wrong": sum(sample != want for sample in samples)}
        if half["rise"] is not None:
            release = enables[np.argmin(np.abs(enables - clk[half["rise"]]))]
            row["release_inside"] = [release_inside(rises, release, lead, period_ns * 1e-9)
                                     for lead in ((half["sel"] + half["swap"]) % 4, (half["sel"] + 1 - half["swap"]) % 4)]
        rows.append(row)
    return rows


def release_inside(rises, release, lead, period):
    """Whether a qen rise fell between a path's lead edge and its lag edge."""
    names = ("p0", "p90", "p180", "p270")
    before = rises[names[lead]][rises[names[lead]] <= release]
    if before.size == 0:
        raise QuadError(f"no {names[lead]} edge before the qen rise at {release:.4e} s")
    lag = rises[names[(lead + 1) % 4]]
    following = lag[lag > before[-1]]
    if following.size == 0:
        raise QuadError(f"no lag edge after {before[-1]:.4e} s")
    return bool(release < following[0])


def sequence(header, netlist, folder, direction, start):
    vdd = measure.header_vdd(header)
    shift = [0, direction * SEQUENCE_SHIFT_PS, 0, direction * SEQUENCE_SHIFT_PS]
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "sequence.txt"
    text, halves = sequence_deck(header, netlist, shift, start, data)
    simulate(folder, "sequence", text, header)
    return sequence_decisions(read(data, SEQUENCE_VECTORS), vdd, halves)


# SAMPLE LOGS
FIGURE = re.compile(r"^(spacing_error_ps|spacing_untrimmed_ps|cpu_minutes)\s*=\s*(\S+)")


def read_figures(text, source):
    """The figures one sample printed; each must be there once and be a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in found:
                raise ValueError(f"{source} prints {name} twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{source}: {name} is not a number ({value})") from None
            if not np.isfinite(found[name]):
                raise ValueError(f"{source}: {name} is not finite")
    missing = {"spacing_error_ps", "spacing_untrimmed_ps", "cpu_minutes"} - set(found)
    if missing:
        raise ValueError(f"{source} lacks {', '.join(sorted(missing))}")
    return found


def worst_of(samples):
    """Largest of each figure over samples {name: figures}, with the sample that gave it."""
    if not samples:
        raise ValueError("no sample to judge")
    out = {}
    for figure in ("spacing_error_ps", "spacing_untrimmed_ps"):
        name = max(samples, key=lambda key: samples[key][figure])
        out[figure] = (samples[name][figure], name)
    out["cpu_minutes"] = (sum(values["cpu_minutes"] for values in samples.values()), "all")
    return out


def read_record(path, printed):
    """A sample's record, whose worse dither code must give the figures its log printed."""
    try:
        record = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    found = figures_of(record)
    for name, value in found.items():
        # the log prints six significant digits
        if abs(value - printed[name]) > 1e-5 * max(1.0, abs(value)):
            raise ValueError(f"{path} gives {name} {value:.6g}, its log printed {printed[name]:.6g}")
    return record


def summary(folder, expected):
    """Figures and record of every sample: {name: (figures, record)}."""
    logs = sorted(Path(folder).glob("*_sample_*/command.log"))
    if len(logs) != expected:
        raise ValueError(f"{len(logs)} sample logs under {folder}, expected {expected}")
    found = {}
    for log in logs:
        figures = read_figures(log.read_text(), str(log))
        found[log.parent.name] = (figures, read_record(log.parent / "quad.json", figures))
    return found


def record_text(name, figures, record):
    reads = {stage: {read["code"]: read["spacings_ps"] for read in record[stage]["reads"]}
             for stage in ("untrimmed", "trimmed")}
    text = [f"{name}: dither codes {record['pair'][0]} and {record['pair'][1]}, trims {record['trims']}, "
            f"cal_fail {record['cal_fail']}, spacing_untrimmed_ps {figures['spacing_untrimmed_ps']:.2f}, "
            f"spacing_error_ps {figures['spacing_error_ps']:.2f}, cpu_minutes {figures['cpu_minutes']:.2f}"]
    for stage in ("untrimmed", "trimmed"):
        for code in record["pair"]:
            text.append(f"  {stage} code {code}: " + ", ".join(f"{value:.2f}" for value in reads[stage][code]) + " ps")
    return "\n".join(text)


# COMMAND LINE
def main():
    parser = argparse.ArgumentParser(description="Quadrature spacings before and after the logic's trim.")
    parser.add_argument("command", nargs="?", default="sample", choices=("sample", "sequence", "summary"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--line", default=os.environ.get("RENQUAD_QUAD_LINE", str(ROOT / "analog" / "line.spice")),
                        help="file holding renquad_line, or 'netlist' where the netlist holds it (an extracted line)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--direction", type=int, choices=(-1, 1), default=1)
    parser.add_argument("--start", default="0,0", help="toggle,follower at the start of the sequence run")
    parser.add_argument("--samples", type=int, default=8)
    args = parser.parse_args()

    if args.command == "summary":
        try:
            found = summary(args.out, args.samples)
            worst = worst_of({name: figures for name, (figures, _) in found.items()})
        except (OSError, ValueError) as error:
            print(f"quad_bench: {error}", file=sys.stderr)
            return 1
        for name, (figures, record) in found.items():
            print(record_text(name, figures, record))
        for name in ("spacing_error_ps", "spacing_untrimmed_ps"):
            print(f"worst {name} = {worst[name][0]:.6g}  ({worst[name][1]})")
        print(f"cpu_minutes = {worst['cpu_minutes'][0]:.6g}  (all samples)")
        return 0

    if not args.header or not args.out:
        print("quad_bench: give --header and --out, or run it through signoff", file=sys.stderr)
        return 2
    netlist = os.path.abspath(args.netlist or ROOT / "analog" / "quad_sensor.spice")
    header = os.path.abspath(args.header)
    folder = Path(args.out).resolve()
    for path in (header, netlist) + (() if args.line == "netlist" or args.command == "sequence" else (args.line,)):
        if not os.path.isfile(path):
            print(f"quad_bench: missing input {path}", file=sys.stderr)
            return 1
    try:
        if args.command == "sequence":
            start = tuple(int(value) for value in args.start.split(","))
            rows = sequence(header, netlist, folder / "sequence", args.direction, start)
            for row in rows:
                print("half " + json.dumps(row), flush=True)
            wrong = sum(row["wrong"] for row in rows)
            print(f"sequence_wrong_samples = {wrong}")
        else:
            line = None if args.line == "netlist" else os.path.abspath(args.line)
            result = sample(header, netlist, line, folder, emit=lambda text: print(text, flush=True))
            (folder / "quad.json").write_text(json.dumps(result, indent=1) + "\n")
            print(f"spacing_untrimmed_ps = {result['spacing_untrimmed_ps']:.6g}  $ ps")
            print(f"spacing_error_ps = {result['spacing_error_ps']:.6g}  $ ps")
    except (QuadError, ValueError, OSError) as error:
        print(f"quad_bench: failed after {line_sweep.cpu_minutes():.1f} CPU minutes: {error}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {line_sweep.cpu_minutes():.6g}  $ min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
