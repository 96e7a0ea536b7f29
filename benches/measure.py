import numbers

import numpy as np

FINE_CODES = 63
LINE_WINDOW_NS = (1.25, 2.5)
STEP_CODES = (0, 1, 2, 31, 32, 33, 61, 62, 63)  # start, middle and end of a band, both unit positions


# INPUT CHECKS

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _scalar(name, value, positive=False):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _index(name, value, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _waveform(time, values, values_name="values"):
    time = _vector("time", time, minimum=2)
    values = _vector(values_name, values, minimum=2)
    if values.size != time.size:
        raise ValueError(f"{values_name} has {values.size} samples but time has {time.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, values


def _edges(name, edges, needed):
    edges = _vector(name, edges, minimum=0)
    if edges.size < needed:
        raise ValueError(f"{name} has {edges.size} edges, the window needs {needed}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def _codes(codes):
    codes = _vector("codes", codes)
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    return codes.astype(int)


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if isinstance(names, str):
        raise ValueError("names must be a list of column names, not one string")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].lower().split()
    if not header or header[0] != "time":
        raise ValueError(f"{path} has no header line starting with time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path} repeats a column name, so it was not written with wr_singlescale")

    wanted = ["time"] + [name for name in names if name.lower() != "time"]
    columns = {}
    for name in wanted:
        if name.lower() not in header:
            raise ValueError(f"{path} has no column {name}")
        columns[name] = header.index(name.lower())

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, need at least 2")
    for number, row in enumerate(rows, start=2):
        if len(row.split()) != len(header):
            raise ValueError(f"{path} line {number} has {len(row.split())} fields, expected {len(header)}")
    try:
        data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number ({error})") from None
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        raise ValueError(f"{path} line {bad[0][0] + 2} holds NaN or an infinite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} has time going backwards")

    return {name: data[:, column].copy() for name, column in columns.items()}


# EDGES

def crossings(time, values, level, edge, hysteresis=None):
    """Interpolated times at which values crosses level on a rising or falling edge.

    An edge is counted once the signal has moved hysteresis past the level, and its time is
    the last crossing of the level itself before that. The default hysteresis is 2% of the
    signal's peak-to-peak.
    """
    time, values = _waveform(time, values)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if hysteresis is None:
        hysteresis = 0.02 * np.ptp(values)
        if hysteresis == 0:
            return np.empty(0)
    hysteresis = _scalar("hysteresis", hysteresis, positive=True)

    # falling edges are rising edges of the inverted signal
    if edge == "fall":
        values, level = -values, -level

    # Schmitt state: +1 above the upper threshold, -1 below the lower one
    state = np.zeros(values.size, dtype=int)
    state[values >= level + hysteresis] = 1
    state[values <= level - hysteresis] = -1
    decided = np.flatnonzero(state)
    previous = np.concatenate(([1 if values[0] >= level else -1], state[decided[:-1]]))
    arrivals = decided[(state[decided] == 1) & (previous == -1)]

    # last level crossing before each arrival
    upward = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    pick = upward[np.searchsorted(upward, arrivals, side="left") - 1]
    fraction = (level - values[pick]) / (values[pick + 1] - values[pick])
    return time[pick] + fraction * (time[pick + 1] - time[pick])


# LOOP FIGURES

def static_phase_error_ps(tap0_rises, tap360_rises, period_s, first, count):
    """abs(mean(t360 - t0 - period)) in ps, the k-th tap360 edge against the k-th tap0 edge."""
    first = _index("first", first, 0)
    count = _index("count", count, 1)
    period_s = _scalar("period_s", period_s, positive=True)
    tap0 = _edges("tap0_rises", tap0_rises, first + count)[first:first + count]
    tap360 = _edges("tap360_rises", tap360_rises, first + count)[first:first + count]

    delay = tap360 - tap0
    late = np.flatnonzero(delay <= 0)
    if late.size:
        raise ValueError(f"tap360 edge {first + late[0]} is not after its tap0 edge")
    return abs(float(np.mean(delay - period_s))) * 1e12


def cycle_phase_error_ps(tap0_rises, tap360_rises, period_s, bounds):
    """Mean of t360 - t0 - period in ps over the tap0 edges in each [bounds[k], bounds[k + 1]).

    The k-th tap360 edge is paired with the k-th tap0 edge, as in the static phase error.
    """
    period_s = _scalar("period_s", period_s, positive=True)
    tap0 = _edges("tap0_rises", tap0_rises, 1)
    tap360 = _edges("tap360_rises", tap360_rises, 1)
    bounds = _edges("bounds", bounds, 2)
    errors = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = np.flatnonzero((tap0 >= low) & (tap0 < high))
        if inside.size == 0:
            raise ValueError(f"no tap0 edge between {low:.4e} and {high:.4e}")
        if inside[-1] >= tap360.size:
            raise ValueError(f"tap0 edge {inside[-1]} has no tap360 edge")
        delay = tap360[inside] - tap0[inside]
        if np.any(delay <= 0):
            raise ValueError(f"a tap360 edge between {low:.4e} and {high:.4e} is not after its tap0 edge")
        errors.append(float(np.mean(delay - period_s)) * 1e12)
    return np.array(errors)


def cycle_detector_error_ps(tap0_rises, tap360_rises, windows):
    """Mean of t360[k] - t0[k + 1] in ps over the tap0 edges k inside each [start, stop) of windows.

    This is the error the detector sees, the line delay less the input period at that edge, so it
    stays right across an input period step.
    """
    tap0 = _edges("tap0_rises", tap0_rises, 2)
    tap360 = _edges("tap360_rises", tap360_rises, 1)
    try:
        windows = np.asarray(windows, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("windows is not numeric") from None
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] == 0:
        raise ValueError(f"windows must be (start, stop) pairs, got shape {windows.shape}")
    if not np.all(np.isfinite(windows)) or np.any(windows[:, 1] <= windows[:, 0]):
        raise ValueError("every window needs a finite start before its stop")
    errors = []
    for low, high in windows:
        inside = np.flatnonzero((tap0 >= low) & (tap0 < high))
        if inside.size == 0:
            raise ValueError(f"no tap0 edge between {low:.4e} and {high:.4e}")
        if inside[-1] + 1 >= tap0.size or inside[-1] >= tap360.size:
            raise ValueError(f"tap0 edge {inside[-1]} has no tap360 edge or no next tap0 edge")
        if np.any(tap360[inside] <= tap0[inside]):
            raise ValueError(f"a tap360 edge between {low:.4e} and {high:.4e} is not after its tap0 edge")
        errors.append(float(np.mean(tap360[inside] - tap0[inside + 1])) * 1e12)
    return np.array(errors)


def codes_at(edge_times, time, bits, vdd):
    """Thermometer code (number of bits above vdd/2) at each edge, with bits shaped (bit, sample)."""
    edge_times = _vector("edge_times", edge_times)
    time = _vector("time", time, minimum=2)
    vdd = _scalar("vdd", vdd, positive=True)
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bits is not numeric") from None
    if bits.ndim != 2 or bits.shape[0] < 1 or bits.shape[1] != time.size:
        raise ValueError(f"bits must have shape (bit, {time.size}), got {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise ValueError("bits contains NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if edge_times.min() < time[0] or edge_times.max() > time[-1]:
        raise ValueError("an edge time lies outside the waveform")

    high = np.array([np.interp(edge_times, time, bit) > vdd / 2 for bit in bits])
    broken = np.flatnonzero(np.any(high[1:] & ~high[:-1], axis=0))
    if broken.size:
        pattern = "".join("1" if bit else "0" for bit in high[:, broken[0]])
        raise ValueError(f"code at edge {broken[0]} is not a thermometer (bits from 0: {pattern})")
    return high.sum(axis=0)


def lock_cycles(codes, hold=16):
    """First index from which every later code is within one of the final code.

    Fails when fewer than hold codes remain from that index, because a loop still walking at
    the end of the run would otherwise read as locked on its last cycles.
    """
    codes = _codes(codes)
    hold = _index("hold", hold, 1)
    outside = np.flatnonzero(np.abs(codes - codes[-1]) > 1)
    start = int(outside[-1]) + 1 if outside.size else 0
    if codes.size - start < hold:
        raise ValueError(f"code settled at index {start} with {codes.size - start} codes left, need {hold}")
    return start


def dither_codes(codes, start, window=16):
    """Number of distinct codes in codes[start:start + window]."""
    codes = _codes(codes)
    start = _index("start", start, 0)
    window = _index("window", window, 1)
    if codes.size - start < window:
        raise ValueError(f"{max(codes.size - start, 0)} codes from index {start}, need {window}")
    return int(np.unique(codes[start:start + window]).size)


def dj_pp_ps(out_rises, ref_rises, period_s, first, count):
    """Peak-to-peak phase of output edges against the source edges, in ps.

    The phase of each output edge is taken modulo the period from the last source edge at or
    before it.
    """
    first = _index("first", first, 0)
    count = _index("count", count, 2)
    period_s = _scalar("period_s", period_s, positive=True)
    outputs = _edges("out_rises", out_rises, first + count)[first:first + count]
    references = _edges("ref_rises", ref_rises, 1)

    latest = np.searchsorted(references, outputs, side="right") - 1
    if latest[0] < 0:
        raise ValueError("an output edge comes before the first source edge")
    phase = np.mod(outputs - references[latest], period_s)

    # Cut the phase circle at its widest empty gap. Unwrapping around a median fails when the
    # cluster straddles zero, because the median then falls half a period away from it.
    ordered = np.sort(phase)
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + period_s])))
    return float(period_s - gaps.max()) * 1e12


def average_power_mw(time, current, vdd, start, stop):
    """Mean of vdd * current over [start, stop] in mW, with current positive out of the supply."""
    time, current = _waveform(time, current, "current")
    vdd = _scalar("vdd", vdd, positive=True)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if stop <= start:
        raise ValueError(f"stop {stop} is not after start {start}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} is outside the waveform ({time[0]} to {time[-1]})")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate(([np.interp(start, time, current)], current[inside],
                                     [np.interp(stop, time, current)]))
    charge = np.sum(np.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2)
    power = vdd * charge / (stop - start)

    # ngspice reports a source's current into its positive node, which would read negative here
    if power <= 0:
        raise ValueError(f"mean supply power is {power * 1e3:.4g} mW, the current sign is probably reversed")
    return power * 1e3


# LINE FIGURES

def _line_table(band, code, delay_ns):
    band = _vector("band", band, minimum=2)
    code = _vector("code", code, minimum=2)
    delay = _vector("delay_ns", delay_ns, minimum=2)
    if not band.size == code.size == delay.size:
        raise ValueError("band, code and delay_ns differ in length")
    if np.any(band != np.round(band)) or band.min() < 0:
        raise ValueError("band must hold whole numbers from 0")
    if np.any(code != np.round(code)) or code.min() < 0 or code.max() > FINE_CODES:
        raise ValueError(f"code must hold whole numbers from 0 to {FINE_CODES}")
    if np.any(delay <= 0):
        raise ValueError("delay_ns must be positive")

    table = {}
    for b, c, d in zip(band.astype(int), code.astype(int), delay):
        curve = table.setdefault(int(b), {})
        if c in curve:
            raise ValueError(f"band {b} code {c} is given twice")
        curve[int(c)] = float(d)

    bands = sorted(table)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"bands are not consecutive: {bands}")
    if len(bands) < 2:
        raise ValueError("band overlap needs at least two bands")
    curves = {}
    for b in bands:
        if len(table[b]) < 2:
            raise ValueError(f"band {b} has fewer than two codes")
        missing = [c for c in STEP_CODES if c not in table[b]]
        if missing:
            raise ValueError(f"band {b} lacks codes {', '.join(map(str, missing))}")
        codes = np.array(sorted(table[b]))
        curves[b] = (codes, np.array([table[b][c] for c in codes]))
    return curves


def _equal_delay_code(codes, delays, target):
    if target < delays[0]:
        raise ValueError("target delay is below the band's code 0")
    if target > delays[-1]:
        slope = (delays[-1] - delays[0]) / FINE_CODES
        if slope <= 0:
            raise ValueError("band delay does not grow from code 0 to the last code")
        return FINE_CODES + (target - delays[-1]) / slope

    # last crossing, which is the conservative one on a non-monotonic curve
    below = np.flatnonzero(delays < target)
    if not below.size:
        return float(codes[0])
    i = below[-1]
    return codes[i] + (target - delays[i]) / (delays[i + 1] - delays[i]) * (codes[i + 1] - codes[i])


def line_figures(band, code, delay_ns):
    """Range, band overlap and fine step figures of a line-delay table.

    A step counts towards fine_step_max_ps when either of its two delays lies in the line window, so
    a step that crosses an end of the window is judged. fine_step_min_ps is the smallest signed step
    of every band.
    """
    curves = _line_table(band, code, delay_ns)
    bands = sorted(curves)
    every_delay = np.concatenate([delays for _, delays in curves.values()])

    # band overlap
    overlaps = []
    for b in bands[:-1]:
        target = curves[b + 1][1][0]
        if target < curves[b][1][0]:
            raise ValueError(f"band {b + 1} code 0 is faster than band {b} code 0")
        overlaps.append(FINE_CODES - _equal_delay_code(*curves[b], target))

    # steps between measured adjacent codes
    all_steps = []
    window_steps = []
    low, high = LINE_WINDOW_NS
    for codes, delays in curves.values():
        adjacent = np.flatnonzero(np.diff(codes) == 1)
        steps = (delays[adjacent + 1] - delays[adjacent]) * 1e3
        all_steps.append(steps)
        inside = (((delays[adjacent] >= low) & (delays[adjacent] <= high))
                  | ((delays[adjacent + 1] >= low) & (delays[adjacent + 1] <= high)))
        window_steps.append(steps[inside])
    all_steps = np.concatenate(all_steps)
    window_steps = np.concatenate(window_steps)
    if not all_steps.size:
        raise ValueError("no band has two adjacent codes measured")
    if not window_steps.size:
        raise ValueError(f"no adjacent codes measured with a delay within {low} to {high} ns")

    return {
        "line_min_ns": float(every_delay.min()),
        "line_max_ns": float(every_delay.max()),
        "band_overlap_codes": float(min(overlaps)),
        "fine_step_max_ps": float(np.abs(window_steps).max()),
        "fine_step_min_ps": float(all_steps.min()),
    }


def line_step_difference_ps(table, reference):
    """Largest difference in ps between the single-code steps of two line tables of the same codes.

    Each table maps band, code and delay_ns to equal-length lists. Every band and code must be in both.
    """
    steps = []
    for name, source in (("table", table), ("reference", reference)):
        try:
            curves = _line_table(source["band"], source["code"], source["delay_ns"])
        except (KeyError, TypeError):
            raise ValueError(f"{name} lacks band, code or delay_ns") from None
        steps.append({(b, int(c)): (delays[i + 1] - delays[i]) * 1e3
                      for b, (codes, delays) in curves.items()
                      for i, c in enumerate(codes[:-1]) if codes[i + 1] == c + 1})
    if set(steps[0]) != set(steps[1]):
        raise ValueError("the two tables hold different bands or codes")
    if not steps[0]:
        raise ValueError("no band has two adjacent codes measured")
    return max(abs(steps[0][key] - steps[1][key]) for key in steps[0])


def header_vdd(path):
    """Supply voltage set by a model header's `.param vdd=` line."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"cannot read header {path}: {error.strerror}") from None
    for line in text.splitlines():
        if line.strip().lower().startswith(".param vdd="):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                raise ValueError(f"{path}: unreadable supply in '{line.strip()}'") from None
    raise ValueError(f"{path} sets no .param vdd")
