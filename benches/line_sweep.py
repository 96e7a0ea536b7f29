import math
import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy

from measure import STEP_CODES, line_figures, line_step_difference_ps

BANDS = range(10)

# Single-code steps at both node parities at the start, middle and end of a band (code 0 to 1 adds
# unit 0 on half cell A, 1 to 2 adds unit 1 on half cell B, and so on). The overlap is read from the
# curve through these codes.
CODES = STEP_CODES

# Extra periods in the window of a code that follows a jump (or the quiet line), so that the
# measured edge follows an edge of the same code. The half cells keep some memory of the last edge.
WARMUP = {0: 2, 31: 1, 61: 1}

# SECOND TEMPERATURE
# Codes 0 and 63 of every band swept again 30 C away, for the model's temperature coefficients. Code
# 63 follows a jump there, so it gets the main sweep's warm-up period after a jump.
DRIFT_CODES = (0, 63)
DRIFT_WARMUP = {0: 2, 63: 1}

PERIOD_MIN_NS = 1.25
SOURCE_EDGE_PS = 50.0
SOURCE_OHMS = 1000.0
CODE_EDGE_PS = 100.0
CODE_SETTLE_NS = 0.3  # code line edge plus the stage code buffers
# At a 12.5 ps cap without device bypass no single-code step of the sweep moved by more than 0.25 ps
# against the same sweep at 6.25 ps (tt). At 25 ps a step moved by up to 0.87 ps, and bypass costs up
# to 0.17 ps at any step while saving nothing at 12.5 ps.
STEP_MAX_PS = 12.5
BYPASS = False
START_NS = 0.5  # first source edge
# One band at a time. Each line deck holds about 1.45 GB, and sign-off runs three corners of this
# bench beside six loop decks of about 2 GB each, which took the machine past its 24 GB with two
# or four bands at a time a corner.
JOBS = 1

# COARSE SWEEP
# Codes 0 and 63 of every band in one transient on the netlist the bench runs, from which every bench
# takes its bands and each sweep its windows. The period holds band 9 code 63 of a drawn line at the
# slowest corner. The long phases read the slow bands up to 1.6% long against the blocks bench's own
# sweep (62 ps on band 9 code 63 at tt), while the coarse step with bypass costs a few ps
# (doc/notes/bench-band-choice.md).
COARSE_CODES = (0, 63)
COARSE_PERIOD_NS = 8.0
COARSE_HOLD = 2  # a warm-up period after each jump, then the measured one
COARSE_STEP_PS = 25.0
COARSE_BYPASS = True
COARSE_GUARD_NS = 0.1
# A window's longest delay is code 63's coarse delay with this margin, for the coarse reading's error
# and the longer phases of the coarse clock.
COARSE_MARGIN = 1.1

# BENCH LOADS
# det0, det360 and aux0 carry the pin charges measured at tt by sizing/pin_charge.py (the detector's
# clk and data pins, and the divider, the harmonic check's first pin and the route on aux0).
LOADS_FF = {"clk0": 25, "clk90": 25, "clk180": 25, "clk270": 25, "det0": 13.8, "det360": 11.4, "aux0": 11.3,
            "aux360": 6.6}

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SweepError(RuntimeError):
    def __init__(self, message, partial=None):
        super().__init__(message)
        self.partial = partial  # table of the bands that did measure, for diagnosis only


def plan(band, ends, extra_hold=0, period_ns=None, hold=1):
    """Clock period, periods per code, expected delay and expected tap0 launch delay for one band, from
    the coarse sweep's delays at codes 0 and 63 (ends, as given by coarse_ends).

    period_ns and hold clock the line as the loop does instead, for a sweep the model reads.
    """
    if band not in ends or 0 not in ends:
        raise SweepError("the coarse sweep holds no delays of band %d or band 0" % band)
    low, high = ends[band]
    expected = 0.5 * (low + high)
    longest = COARSE_MARGIN * high
    guard = 0.1 + 0.05 * expected
    window = longest + CODE_SETTLE_NS + 2 * guard
    # The period just exceeds a code window, so one edge measures a code and the line is never
    # clocked faster than its delay. A retry holds each code for one more period.
    period = max(window, PERIOD_MIN_NS) if period_ns is None else period_ns
    hold = hold + extra_hold
    # S0 sits on band 0 whatever band the line runs, so tap0 launches a quarter of band 0's delay
    # after the source edge. Timed from the swept band, band 9's codes changed after its edge.
    launch = 0.125 * sum(ends[0]) + 0.03
    return {"period": period, "hold": hold, "expected": expected, "longest": longest,
            "launch": launch, "guard": guard}


def thermometer(code, width):
    return [1 if k < code else 0 for k in range(width)]


def line_with_loads(driven_trims=()):
    """Trims at mid-scale, the line instance and its bench loads, for a deck that drives line_in and the codes.

    The out buffers in driven_trims (0 to 3 for clk0 to clk270) get no trim sources, because the deck
    drives their trims itself.
    """
    lines = []
    for buffer in range(4):
        if buffer in driven_trims:
            continue
        for j in range(5):
            lines.append("vtrim%d_%d trim%d_%d 0 {vdd*%d}" % (buffer, j, buffer, j, 1 if j == 4 else 0))
    lines += ["", "* LINE AND ITS LOADS"]
    bus = ["band_%d" % k for k in range(9)] + ["fine_%d" % k for k in range(63)]
    bus += ["trim%d_%d" % (buffer, j) for buffer in range(4) for j in range(5)]
    # The supply net must not be called vdd here. On an instance line this long, ngspice replaces a
    # late node token that matches a parameter name (the header's vdd) by its value.
    lines.append("xline line_in %s clk0 clk90 clk180 clk270 det0 det360 aux0 aux360 supply 0 renquad_line" % " ".join(bus))
    for node, value in LOADS_FF.items():
        lines.append("cload_%s %s 0 %gf" % (node, node, value))
    lines.append("")
    return lines


def schedule(timing, holds):
    """Code change times (ns), pulse count and stop time (ns) for code windows of holds periods each.

    Each code is applied just ahead of the tap0 edge that opens its window.
    """
    period = timing["period"]
    firsts = [sum(holds[:i]) for i in range(len(holds))]
    changes = [0.0] + [START_NS + firsts[i] * period + timing["launch"] - CODE_SETTLE_NS - timing["guard"]
                       for i in range(1, len(holds))]
    pulses = sum(holds)
    stop = START_NS + (pulses - 1) * period + timing["launch"] + timing["longest"] + 0.5
    return changes, pulses, stop


def pwl(levels, changes):
    """PWL of a code line that takes levels[i] (0 or 1, in supplies) from changes[i] on."""
    edge = CODE_EDGE_PS * 1e-3
    points = ["0 {vdd*%d}" % levels[0]]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            points.append("%.4fn {vdd*%d} %.4fn {vdd*%d}" % (changes[i], levels[i - 1], changes[i] + edge, levels[i]))
    return "pwl(%s)" % " ".join(points)


def transient(title, paths, band, timing, pulses, stop, code_lines, data_path, step_ps, bypass, driven_trims=(),
              celsius=None):
    """Deck of the line with its loads, clocked from the source for pulses periods, band fixed and the
    fine and driven trim lines given by code_lines. With band None, code_lines drive the band lines too."""
    header_path, netlist_path, line_path = paths
    lines = ["* %s" % title,
             ".include %s" % header_path,
             ".include %s" % netlist_path,
             ".include %s" % line_path,
             ""]
    if celsius is not None:
        # A .temp after the header's overrides its temperature; run_band checks the log for it.
        lines += [".temp %g" % celsius, ""]
    lines += ["* SUPPLY",
             "vsupply supply 0 {vdd}",
             "",
             "* CLOCK SOURCE"]
    edge = SOURCE_EDGE_PS * 1e-3
    points = ["0 0"]
    for n in range(pulses):
        rise = START_NS + n * timing["period"]
        fall = rise + 0.5 * timing["period"]
        points.append("%.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0" % (rise, rise + edge, fall, fall + edge))
    lines.append("vclock source 0 pwl(%s)" % " ".join(points))
    lines.append("rsource source line_in %g" % SOURCE_OHMS)
    lines.append("")

    lines.append("* CODES")
    if band is not None:
        for k, level in enumerate(thermometer(band, 9)):
            lines.append("vband%d band_%d 0 {vdd*%d}" % (k, k, level))
    lines += code_lines
    lines += line_with_loads(driven_trims)

    lines += [".option klu method=trap bypass=%d" % (1 if bypass else 0),
              ".control",
              "set num_threads=1",
              "save v(supply) v(xline.tap0) v(xline.tap360)",
              "tran %.4fp %.4fn" % (step_ps, stop),
              "wrdata %s v(supply) v(xline.tap0) v(xline.tap360)" % data_path,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def deck(header_path, netlist_path, line_path, band, timing, data_path, codes=CODES, step_ps=STEP_MAX_PS,
         bypass=BYPASS, warmup=None, celsius=None):
    """Text of one band's transient, the time at which each code is applied and the pulse count."""
    warmup = WARMUP if warmup is None else warmup
    holds = [timing["hold"] + warmup.get(code, 0) for code in codes]
    changes, pulses, stop = schedule(timing, holds)
    code_lines = ["vfine%d fine_%d 0 %s" % (k, k, pwl([thermometer(code, 63)[k] for code in codes], changes))
                  for k in range(63)]
    text = transient("line sweep, band %d" % band, (header_path, netlist_path, line_path), band, timing, pulses,
                     stop, code_lines, data_path, step_ps, bypass, celsius=celsius)
    return text, changes, pulses


def rising_edges(time, voltage, threshold):
    above = voltage >= threshold
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def measure(data_path, changes, pulses, codes=CODES, skip=0):
    """Pair every tap360 rising edge with the tap0 edge that launched it; one delay per code. The first
    skip edges launched in a code's window never count."""
    try:
        data = numpy.loadtxt(data_path)
    except (OSError, ValueError) as error:
        raise SweepError("no waveform in %s: %s" % (data_path, error))
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 100:
        raise SweepError("garbled waveform in %s" % data_path)
    time = data[:, 0]
    threshold = 0.5 * numpy.median(data[:, 1])
    # A tap may rise while the line leaves its operating point, before any source edge (band 6 at ff
    # from the quiet line); such a crossing is no pulse.
    tap0, tap360 = (edges[edges >= START_NS * 1e-9] for edges in (rising_edges(time, data[:, column], threshold)
                                                                  for column in (3, 5)))
    if len(tap0) != pulses or len(tap360) != pulses:
        raise SweepError("%s: %d source pulses, %d tap0 and %d tap360 rising edges" % (
            data_path, pulses, len(tap0), len(tap360)))
    delays = tap360 - tap0
    if numpy.any(delays <= 0):
        raise SweepError("%s: tap360 edge ahead of its launching tap0 edge" % data_path)

    settle = CODE_SETTLE_NS * 1e-9
    bounds = [c * 1e-9 for c in changes[1:]] + [math.inf]
    result = []
    for i, code in enumerate(codes):
        opens = changes[i] * 1e-9 + (settle if i else 0.0)
        launched = [n for n in range(pulses) if opens <= tap0[n] < bounds[i]]
        valid = [n for n in launched[skip:] if tap360[n] <= bounds[i]]
        if not valid:
            return None
        result.append((code, float(delays[valid[-1]]) * 1e9))
    return result


def run_band(job):
    """One band; a band whose windows held no whole edge is run once more with a longer hold."""
    header_path, netlist_path, line_path, workdir, corner_name, band, clocking = job
    for extra_hold in (0, 1):
        timing = plan(band, clocking["ends"], extra_hold, period_ns=clocking["period_ns"], hold=clocking["hold"])
        stem = os.path.join(workdir, "line_%s_band%d_hold%d" % (corner_name, band, timing["hold"]))
        text, changes, pulses = deck(header_path, netlist_path, line_path, band, timing, stem + ".txt",
                                     codes=clocking["codes"], step_ps=clocking["step_ps"],
                                     bypass=clocking["bypass"], warmup=clocking["warmup"],
                                     celsius=clocking["celsius"])
        simulate(stem, text, header_path, workdir)
        if clocking["celsius"] is not None:
            check_temperature(stem + ".log", clocking["celsius"])
        points = measure(stem + ".txt", changes, pulses, codes=clocking["codes"])
        if points is not None:
            return band, timing, points
    raise SweepError("%s: a code window holds no whole edge" % stem)


def simulate(stem, text, header_path, workdir):
    """Write stem.sp and run it in batch; its waveform goes to stem.txt and its output to stem.log."""
    with open(stem + ".sp", "w") as handle:
        handle.write(text)
    if os.path.exists(stem + ".txt"):
        os.remove(stem + ".txt")
    with open(stem + ".log", "w") as log:
        status = subprocess.run(["ngspice", "-b", stem + ".sp"], stdout=log, stderr=subprocess.STDOUT,
                                cwd=workdir, env=environment(header_path)).returncode
    if status != 0:
        raise SweepError("ngspice failed on %s.sp (exit %d), see %s.log" % (stem, status, stem))


def check_temperature(log_path, celsius):
    """The temperature ngspice reports for every analysis of a run must be the one asked for."""
    try:
        with open(log_path) as handle:
            found = [float(value) for value in re.findall(r"analysis at TEMP = ([-+0-9.eE]+)", handle.read())]
    except (OSError, ValueError) as error:
        raise SweepError("cannot read the temperature in %s: %s" % (log_path, error))
    if not found or any(abs(value - celsius) > 1e-6 for value in found):
        raise SweepError("%s: the run was at %s C, not %g C" % (log_path, found or "no reported temperature", celsius))


def cpu_minutes():
    """CPU time of this process and every simulation it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def environment(header_path):
    env = dict(os.environ)
    beside = os.path.dirname(os.path.abspath(header_path))
    if "SPICE_USERINIT_DIR" not in env and os.path.exists(os.path.join(beside, ".spiceinit")):
        env["SPICE_USERINIT_DIR"] = beside
    return env


def sweep(header_path, netlist_path, workdir, corner_name, line_path=None, bands=BANDS, *, ends, jobs=JOBS,
          codes=CODES, step_ps=STEP_MAX_PS, period_ns=None, hold=1, bypass=BYPASS, warmup=None, celsius=None):
    """Measure the line at one corner and return the delay table with a note of the method.

    ends holds the coarse sweep's delays at codes 0 and 63 of the same netlist (coarse_ends), which
    set every band's clock period, code hold and windows. codes, step_ps, period_ns, hold and bypass replace the blocks
    bench's own settings, so that the loop bench can read the codes near lock at the loop's clock, time
    step and device settings. warmup replaces the extra periods by code, and celsius the header's
    temperature. The corner name only names the files.
    """
    missing = [band for band in set(bands) | {0} if band not in ends]
    if missing:
        raise SweepError("the coarse sweep holds no delays of bands %s" % missing)
    clocking = {"codes": tuple(codes), "step_ps": step_ps, "period_ns": period_ns, "hold": hold, "bypass": bypass,
                "warmup": warmup, "celsius": celsius, "ends": ends}
    line_path = line_path or os.path.join(REPOSITORY, "analog", "line.spice")
    for path in (header_path, netlist_path, line_path):
        if not os.path.isfile(path):
            raise SweepError("missing input %s" % path)
    os.makedirs(workdir, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs_list = [(os.path.abspath(header_path), os.path.abspath(netlist_path), os.path.abspath(line_path),
                  os.path.abspath(workdir), corner_name, band, clocking) for band in bands]
    # Longest bands first keeps the pool busy to the end. Every band runs even when one fails, so
    # that the error lists all failures and carries the bands that did measure.
    jobs_list.sort(key=lambda job: -sum(ends[job[-2]]))
    results, failures = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_band, job) for job in jobs_list]
        for future in futures:
            try:
                results.append(future.result())
            except SweepError as error:
                failures.append(str(error))
    results.sort(key=lambda result: result[0])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    table = {"band": [], "code": [], "delay_ns": []}
    periods = {}
    for band, timing, points in results:
        periods[band] = {"period_ns": round(timing["period"], 4), "periods_per_code": timing["hold"]}
        for code, delay in points:
            table["band"].append(band)
            table["code"].append(code)
            table["delay_ns"].append(delay)
    table["corner"] = corner_name
    table["clock"] = periods
    table["cpu_seconds"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    table["method"] = (
        "One transient a band on the schematic line with its tap loads, from a quiet line, with a "
        "continuous clock through %g ohm with %g ps edges at the listed period (%s). The "
        "fine code steps through %s with every trim at 16, "
        "each code held for the listed number of periods and applied just ahead of a tap0 edge, with "
        "extra periods after the quiet line and after each jump. Delay is tap0 to "
        "tap360 at half the supply on rising edges, each tap360 edge paired by index with the tap0 edge "
        "that launched it, both counts equal to the source pulses. Each code uses the last edge launched "
        "at least %g ns after its code change that arrives before the next change. Trap, steps of at "
        "most %g ps%s%s." % (SOURCE_OHMS, SOURCE_EDGE_PS,
                         "%g times the band's code 63 delay in the coarse sweep plus the code settling time "
                         "and guards, at least 1.25 ns" % COARSE_MARGIN if period_ns is None else "the loop's clock",
                         ", ".join(map(str, codes)), CODE_SETTLE_NS, step_ps,
                         "" if bypass else ", without device bypass",
                         "" if celsius is None else ", at %g C" % celsius))
    if failures:
        raise SweepError("; ".join(failures), partial=table)
    return table


def write_table(table, path):
    with open(path, "w") as out:
        out.write("band,code,delay_ns\n")
        out.writelines("%d,%d,%.6f\n" % row for row in zip(table["band"], table["code"], table["delay_ns"]))


def read_table(path):
    try:
        rows = numpy.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError("no line table in %s: %s" % (path, error))
    if rows.shape[1] != 3:
        raise SweepError("%s has %d columns, expected band, code and delay_ns" % (path, rows.shape[1]))
    return {"band": rows[:, 0].tolist(), "code": rows[:, 1].tolist(), "delay_ns": rows[:, 2].tolist()}


# COARSE SWEEP
def coarse_windows(bands=BANDS):
    """(band, code) of every coarse window in order. Each band takes its two codes in the order the band
    before left off, so the fine lines and the band lines never change together."""
    windows = []
    for index, band in enumerate(bands):
        codes = COARSE_CODES if index % 2 == 0 else COARSE_CODES[::-1]
        windows += [(band, code) for code in codes]
    return windows


def coarse_timing(period_ns=COARSE_PERIOD_NS, hold=COARSE_HOLD):
    """Windows of the coarse sweep, which assume nothing of the line: each code changes just ahead of a
    source edge, and the edge before must be out of the line by then."""
    return {"period": period_ns, "hold": hold, "launch": 0.0, "guard": COARSE_GUARD_NS,
            "longest": period_ns - CODE_SETTLE_NS - COARSE_GUARD_NS}


def coarse_deck(header_path, netlist_path, line_path, windows, timing, data_path, step_ps=COARSE_STEP_PS,
                bypass=COARSE_BYPASS):
    """Text of the coarse transient, the time at which each window's codes are applied and the pulse count."""
    holds = [timing["hold"] + (1 if i == 0 else 0) for i in range(len(windows))]
    changes, pulses, stop = schedule(timing, holds)
    code_lines = ["vband%d band_%d 0 %s" % (k, k, pwl([thermometer(band, 9)[k] for band, _ in windows], changes))
                  for k in range(9)]
    code_lines += ["vfine%d fine_%d 0 %s" % (k, k, pwl([thermometer(code, 63)[k] for _, code in windows], changes))
                   for k in range(63)]
    text = transient("coarse line sweep", (header_path, netlist_path, line_path), None, timing, pulses, stop,
                     code_lines, data_path, step_ps, bypass)
    return text, changes, pulses


def coarse_sweep(header_path, netlist_path, workdir, line_path=None, bands=BANDS, period_ns=COARSE_PERIOD_NS,
                 step_ps=COARSE_STEP_PS, bypass=COARSE_BYPASS, name="coarse"):
    """Delays at codes 0 and 63 of every band from one transient, also written to NAME_table.csv in the
    workdir; a window that holds no whole edge is run once more with one more period a code, and then fails."""
    line_path = line_path or os.path.join(REPOSITORY, "analog", "line.spice")
    for path in (header_path, netlist_path, line_path):
        if not os.path.isfile(path):
            raise SweepError("missing input %s" % path)
    os.makedirs(workdir, exist_ok=True)
    header_path, netlist_path, line_path, workdir = (os.path.abspath(path)
                                                     for path in (header_path, netlist_path, line_path, workdir))
    windows = coarse_windows(bands)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for hold in (COARSE_HOLD, COARSE_HOLD + 1):
        timing = coarse_timing(period_ns, hold)
        stem = os.path.join(workdir, "%s_hold%d" % (name, hold))
        text, changes, pulses = coarse_deck(header_path, netlist_path, line_path, windows, timing, stem + ".txt",
                                            step_ps, bypass)
        simulate(stem, text, header_path, workdir)
        points = measure(stem + ".txt", changes, pulses, codes=windows, skip=1)
        if points is not None:
            break
    else:
        raise SweepError("%s: a coarse window holds no whole edge at %g ns a period" % (stem, period_ns))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    rows = sorted((band, code, delay) for (band, code), delay in points)
    table = {"band": [row[0] for row in rows], "code": [row[1] for row in rows], "delay_ns": [row[2] for row in rows]}
    table["cpu_seconds"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    table["method"] = (
        "One transient of the line with its tap loads through codes 0 and 63 of bands %s, each code held "
        "%d periods of %g ns (one more after the quiet line) with its last edge read, trap, steps of at most "
        "%g ps%s." % (", ".join(map(str, bands)), hold, period_ns, step_ps,
                      " with device bypass" if bypass else ""))
    write_table(table, os.path.join(workdir, "%s_table.csv" % name))
    return table


def coarse_ends(table, bands=BANDS):
    """{band: (code 0 delay, code 63 delay)} in ns for the bands asked for and band 0, checked."""
    try:
        rows = list(zip(table["band"], table["code"], table["delay_ns"]))
    except (KeyError, TypeError) as error:
        raise SweepError("not a line table: %s" % error)
    ends = {}
    for band, code, delay in rows:
        if code in COARSE_CODES and (int(band), int(code)) not in ends:
            ends[int(band), int(code)] = float(delay)
    found = {}
    for band in sorted(set(bands) | {0}):
        if (band, 0) not in ends or (band, 63) not in ends:
            raise SweepError("the coarse table holds no code 0 or code 63 of band %d" % band)
        low, high = ends[band, 0], ends[band, 63]
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise SweepError("band %d of the coarse table runs from %s to %s ns" % (band, low, high))
        found[band] = (low, high)
    return found


def bands_for(ends, target_ns, count=1):
    """The count bands whose code range holds target_ns nearest its middle, best first. The first must
    hold it; the others may lie beside it."""
    if not ends:
        raise SweepError("an empty coarse table")
    position = {band: (target_ns - low) / (high - low) for band, (low, high) in ends.items()}
    ranked = sorted(position, key=lambda band: (abs(position[band] - 0.5), band))
    if not 0 <= position[ranked[0]] <= 1:
        raise SweepError("no band of the line reaches %g ns (%.4f to %.4f ns over the coarse sweep)" % (
            target_ns, min(low for low, _ in ends.values()), max(high for _, high in ends.values())))
    return ranked[:count]


def ends_difference_ps(table, reference):
    """Largest difference in ps at codes 0 and 63 between two tables, over the bands both hold."""
    bands = sorted(set(int(b) for b in table["band"]) & set(int(b) for b in reference["band"]))
    ours, theirs = coarse_ends(table, bands=bands), coarse_ends(reference, bands=bands)
    return max(abs(a - b) * 1e3 for band in bands for a, b in zip(ours[band], theirs[band]))


# RESOLUTION RUN
# The whole sweep at another step, with its figures and, against the table of a bench run, the largest
# change of a single-code step. It runs outside sign-off, once, to show the bench's resolution. With
# --coarse only the coarse sweep runs, at the given step, period and bypass, and --reference then
# gives its largest error at codes 0 and 63.
if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("workdir")
    parser.add_argument("corner")
    parser.add_argument("--line")
    parser.add_argument("--bands", type=int, nargs="*", default=list(BANDS))
    parser.add_argument("--step-ps", type=float, default=STEP_MAX_PS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--reference", help="line_table.csv of a run at another step")
    parser.add_argument("--coarse", action="store_true", help="run the coarse sweep alone")
    parser.add_argument("--coarse-step-ps", type=float, default=COARSE_STEP_PS)
    parser.add_argument("--coarse-period-ns", type=float, default=COARSE_PERIOD_NS)
    parser.add_argument("--no-bypass", action="store_true", help="the coarse sweep without device bypass")
    arguments = parser.parse_args()
    coarse = coarse_sweep(arguments.header, arguments.netlist, arguments.workdir, arguments.line,
                          period_ns=arguments.coarse_period_ns, step_ps=arguments.coarse_step_ps,
                          bypass=not arguments.no_bypass)
    print("coarse cpu_minutes = %.4g" % (coarse["cpu_seconds"] / 60))
    if arguments.coarse:
        for band, (low, high) in coarse_ends(coarse).items():
            print("band %d: code 0 %.4f ns, code 63 %.4f ns" % (band, low, high))
        if arguments.reference:
            print("coarse_error_ps = %.4g" % ends_difference_ps(coarse, read_table(arguments.reference)))
        raise SystemExit(0)
    result = sweep(arguments.header, arguments.netlist, arguments.workdir, arguments.corner, arguments.line,
                   arguments.bands, ends=coarse_ends(coarse), jobs=arguments.jobs, step_ps=arguments.step_ps)
    write_table(result, os.path.join(arguments.workdir, "line_table.csv"))
    for name, value in line_figures(result["band"], result["code"], result["delay_ns"]).items():
        print("%s = %.6g" % (name, value))
    if arguments.reference:
        print("step_difference_ps = %.4g" % line_step_difference_ps(result, read_table(arguments.reference)))
    print("cpu_minutes = %.4g" % (result["cpu_seconds"] / 60))
