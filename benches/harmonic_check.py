import os
import pathlib
import re
import subprocess

import numpy

import line_sweep
import measure

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
CELL_PATH = REPOSITORY / "analog" / "harmonic.spice"

PERIODS_PS = (1250.0, 2500.0)
DUTIES = (0.4, 0.5, 0.6)
SWEEP = (0.2, 2.7)          # delay range in periods
COARSE_POINTS = 11          # a quarter of a period apart
ROUND_POINTS = 12           # new delays a refinement round, shared by the open brackets
RESOLUTION_PS = 2.5
ROUNDS = 10
EDGE_PS = 40.0
LOAD = "10f"
READ = 0.9                  # share of a period from a sampling edge to its read
SETTLE = 0.25               # share of a period added to the delay when the pulse count is set
CLEAR_PS = 600.0
RELEASE_PS = 200.0
HELD_READ_PS = 50.0         # one_period is read this long before clr falls
MAX_STEP_PS = 100.0
TIMEOUT_S = 300
VECTORS = ("v(one_period)", "v(first)", "v(last)", "v(clr)")

DEFINED = re.compile(r"^\s*\.subckt\s+renquad_harmonic\s", re.IGNORECASE | re.MULTILINE)
SPICE_ERROR = re.compile(r"^\s*(error|.*fatal|.*singular matrix|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


class HarmonicError(RuntimeError):
    pass


# STIMULUS

def pulses(period, high, delay):
    """Pulses on first for one point, so that the samples of the last two falling edges both see the
    line's steady count of edges in flight."""
    return max(2, int(numpy.ceil((delay + SETTLE * period - high) / period)) + 1)


def schedule(points):
    """Timing of every point in one transient, in ps at mid-swing: clr high with the line empty,
    pulses on first, the same pulses on last delayed by the point's delay, and the two read times."""
    segments, start = [], 0.0
    for point in points:
        period, delay = point["period_ps"], point["delay_ps"]
        high = point["duty"] * period
        if not 2 * EDGE_PS < high < period - 2 * EDGE_PS:
            raise ValueError(f"a duty of {point['duty']} leaves no room for the {EDGE_PS:g} ps edges")
        if delay < 0:
            raise ValueError(f"negative delay {delay} ps")
        release = start + CLEAR_PS
        begin = release + RELEASE_PS
        first = [(begin + k * period, begin + k * period + high) for k in range(pulses(period, high, delay))]
        reads = [fall + READ * period for _, fall in first[-2:]]
        last = []
        while begin + delay + len(last) * period <= reads[-1]:
            rise = begin + delay + len(last) * period
            last.append((rise, rise + high))
        segments.append(dict(point, clear=(start, release), first=first, last=last, reads=reads,
                             held_read=release - HELD_READ_PS))

        # the next clr rises after the read and falls once last has settled low
        settled = max([reads[-1]] + [fall + EDGE_PS for _, fall in last])
        start = max(reads[-1] + EDGE_PS, settled + 2 * EDGE_PS - CLEAR_PS)
    return segments, start + CLEAR_PS


def pwl(crossings, initial=0):
    """PWL source text for a rail-to-rail signal that starts at initial and toggles at each
    mid-swing crossing (ps)."""
    level = initial
    points = [(0.0, level)]
    for crossing in crossings:
        if crossing - EDGE_PS / 2 <= points[-1][0]:
            raise ValueError(f"the edge at {crossing:.1f} ps comes too close to the one before")
        points += [(crossing - EDGE_PS / 2, level), (crossing + EDGE_PS / 2, 1 - level)]
        level = 1 - level
    text = [f"{time:.3f}p {'{vdd}' if value else '0'}" for time, value in points]
    return "pwl(" + "\n+ ".join(" ".join(text[k:k + 6]) for k in range(0, len(text), 6)) + ")"


def deck(header_path, netlist_path, cell_path, segments, stop_ps, data_name):
    lines = ["* renquad harmonic check",
             f".include {header_path}",
             f".include {netlist_path}"]
    if cell_path is not None:
        lines.append(f".include {cell_path}")
    first = [time for segment in segments for pulse in segment["first"] for time in pulse]
    last = [time for segment in segments for pulse in segment["last"] for time in pulse]
    clear = [time for segment in segments for time in segment["clear"]][1:]
    lines += [".option method=trap",
              "",
              "* SUPPLY",
              "vsupply vdd 0 {vdd}",
              "",
              "* SOURCES",
              "vfirst first 0 " + pwl(first),
              "vlast last 0 " + pwl(last),
              "vclr clr 0 " + pwl(clear, initial=1),
              "",
              "* CELL",
              "xcell first last clr one_period vdd 0 renquad_harmonic",
              f"cload one_period 0 {LOAD}",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(VECTORS),
              f"tran 1p {stop_ps:.3f}p 0 {MAX_STEP_PS:g}p",
              f"wrdata {data_name} " + " ".join(VECTORS),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(text, folder, name, header_path):
    """Run one deck and return its waveforms."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=line_sweep.environment(header_path))
    except subprocess.TimeoutExpired:
        raise HarmonicError(f"ngspice ran past {TIMEOUT_S} s on {folder / name}.sp") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise HarmonicError(f"ngspice exited with {result.returncode}, see {folder / name}.log")
    error = SPICE_ERROR.search(log)
    if error:
        raise HarmonicError(f"ngspice reported '{error.group(0).strip()}', see {folder / name}.log")
    return read_wave(data)


def read_wave(path):
    try:
        return measure.read_wrdata(path, list(VECTORS))
    except ValueError as error:
        raise HarmonicError(str(error)) from None


def readings(wave, segments):
    """one_period as a share of the supply at both reads of every point (one row a point), and
    while clr holds it."""
    time = wave["time"]
    supply = float(numpy.max(wave["v(clr)"]))
    if supply <= 0:
        raise HarmonicError("clr never rises, so the supply cannot be read")
    if time[-1] * 1e12 < segments[-1]["reads"][-1]:
        raise HarmonicError(f"the waveform ends at {time[-1] * 1e12:.0f} ps, before the last read")
    at = numpy.array([segment["reads"] for segment in segments]) * 1e-12
    reads = numpy.interp(at, time, wave["v(one_period)"]) / supply
    held = numpy.interp([segment["held_read"] * 1e-12 for segment in segments], time, wave["v(one_period)"]) / supply
    return reads, held


# TRANSITIONS

def symbol(reads):
    """1 or 0 when both reads of a point agree near a rail, x otherwise."""
    if all(level > 0.8 for level in reads):
        return "1"
    if all(level < 0.2 for level in reads):
        return "0"
    return "x"


def ones(reads):
    """True for every point whose reads are both above half the supply."""
    return [bool(numpy.all(numpy.asarray(row) > 0.5)) for row in reads]


def shape(delays_ps, reads, period_ps):
    """Brackets of the 0 to 1 and the 1 to 0 change along a rising delay sweep, and the pattern read.

    A point whose two reads differ shows as x and counts as 0. The cell counts edges in flight
    modulo two, so a third edge in the line makes it read 1 again from twice the period plus the
    high time. A last run of 1 is taken as that third edge when it starts at least 3/4 of a period
    above the 1 to 0 change. Any other pattern gives no brackets.
    """
    pattern = "".join(symbol(row) for row in reads)
    runs = re.fullmatch(r"(0+x?)(1+)(x?0+x?)(1*)", pattern)
    if runs is None:
        return None, None, pattern
    rise = len(runs.group(1))
    fall = rise + len(runs.group(2))
    low = (delays_ps[rise - 1], delays_ps[rise])
    high = (delays_ps[fall - 1], delays_ps[fall])
    if runs.group(4):
        third = fall + len(runs.group(3))
        if delays_ps[third] - high[1] < 0.75 * period_ps:
            return None, None, pattern
    return low, high, pattern


def narrow(bracket, inside, reads):
    """Sub-bracket that holds the first change from the bracket's lower end."""
    delays = [bracket[0]] + list(inside) + [bracket[1]]
    bits = [bracket[2]] + ones(reads) + [not bracket[2]]
    for k in range(len(delays) - 1):
        if bits[k] != bits[k + 1]:
            return (delays[k], delays[k + 1], bits[k])
    raise AssertionError("a bracket lost its change")


def search(cases, run):
    """Coarse sweep and bisection for every case, given run(points, name) -> (reads, held)."""
    points = []
    for case in cases:
        case["delays"] = list(numpy.linspace(SWEEP[0] * case["period_ps"], SWEEP[1] * case["period_ps"],
                                             COARSE_POINTS))
        points += [dict(period_ps=case["period_ps"], duty=case["duty"], delay_ps=delay) for delay in case["delays"]]
    reads, held = run(points, "coarse")

    brackets = {}
    for index, case in enumerate(cases):
        rows = slice(index * COARSE_POINTS, (index + 1) * COARSE_POINTS)
        case["held_high"] = bool(numpy.all(numpy.asarray(held[rows]) > 0.8))
        low, high, case["pattern"] = shape(case["delays"], reads[rows], case["period_ps"])
        if low is not None:
            brackets[(index, "low")] = (low[0], low[1], False)
            brackets[(index, "high")] = (high[0], high[1], True)

    # every open bracket in one deck a round
    for number in range(ROUNDS):
        open_keys = [key for key, bracket in brackets.items() if bracket[1] - bracket[0] > RESOLUTION_PS]
        if not open_keys:
            break
        splits = max(1, ROUND_POINTS // len(open_keys))
        points, inside = [], {}
        for key in open_keys:
            lower, upper, _ = brackets[key]
            inside[key] = [lower + (upper - lower) * k / (splits + 1) for k in range(1, splits + 1)]
            points += [dict(period_ps=cases[key[0]]["period_ps"], duty=cases[key[0]]["duty"], delay_ps=delay)
                       for delay in inside[key]]
        reads, _ = run(points, f"round{number + 1}")
        for position, key in enumerate(open_keys):
            brackets[key] = narrow(brackets[key], inside[key], reads[position * splits:(position + 1) * splits])
    if any(bracket[1] - bracket[0] > RESOLUTION_PS for bracket in brackets.values()):
        raise HarmonicError(f"a change is still wider than {RESOLUTION_PS} ps after {ROUNDS} rounds")

    result = []
    for index, case in enumerate(cases):
        entry = dict(period_ps=case["period_ps"], duty=case["duty"], low_ps=None, high_ps=None,
                     pattern=case["pattern"], held_high=case["held_high"])
        if (index, "low") in brackets:
            for kind in ("low", "high"):
                lower, upper, _ = brackets[(index, kind)]
                entry[f"{kind}_ps"] = round(float(lower + upper) / 2, 1)
        result.append(entry)
    return {"cases": result}


# MEASUREMENT

def window(header_path, netlist_path, folder, corner, cell_path=None, periods_ps=PERIODS_PS, duties=DUTIES):
    """Delays at which one_period reads 1 on both reads, for every period and duty.

    Returns {"cases": [{"period_ps", "duty", "low_ps", "high_ps", "pattern", "held_high"}, ...]}.
    one_period reads 1 for low_ps < delay <= high_ps, and 0 elsewhere in the sweep below twice the
    period plus the high time. A case whose pattern is not 0, 1, 0 has None for low_ps and high_ps.
    The cell comes from the netlist when it defines renquad_harmonic, from cell_path or
    analog/harmonic.spice otherwise.
    """
    for path in (header_path, netlist_path):
        if not os.path.isfile(path):
            raise HarmonicError(f"missing input {path}")
    netlist_path = os.path.abspath(netlist_path)
    if cell_path is None and not DEFINED.search(pathlib.Path(netlist_path).read_text()):
        cell_path = CELL_PATH
    if cell_path is not None:
        if not os.path.isfile(cell_path):
            raise HarmonicError(f"missing input {cell_path}")
        cell_path = os.path.abspath(cell_path)
    header_path = os.path.abspath(header_path)

    def run(points, name):
        segments, stop = schedule(points)
        stem = f"harmonic_{corner}_{name}"
        text = deck(header_path, netlist_path, cell_path, segments, stop, f"{stem}.txt")
        return readings(simulate(text, folder, stem, header_path), segments)

    cases = [dict(period_ps=float(period), duty=float(duty)) for period in periods_ps for duty in duties]
    return search(cases, run)
