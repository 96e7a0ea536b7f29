#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy

import line_sweep

TRIM_BITS = 5
MID_SCALE = 16
# Both sides of the carries into the 8 and 16 unit bits, and both ends
TRIMS = (0, 7, 8, 15, 16, 17, 31)
STAGE = 0  # clk0's out buffer
FINE_CODE = 32
LOCK_DELAY_NS = 1.25
# Two periods a trim, so that the measured edge follows an edge at the same trim. A trim unit moves
# the line by about a picosecond, which the line sweep's 12.5 ps step resolves only to 0.15 ps.
HOLD = 2
FIRST_EXTRA = 2  # line fill after the quiet line
STEP_PS = 6.25


class TrimError(RuntimeError):
    pass


def locking_band(corner_name):
    """The band whose expected delay is nearest 1.25 ns, as the loop bench picks it."""
    return min(line_sweep.BANDS, key=lambda band: abs(line_sweep.plan(band, corner_name)["expected"] - LOCK_DELAY_NS))


def binary(value):
    return [(value >> bit) & 1 for bit in range(TRIM_BITS)]


def deck(header_path, netlist_path, line_path, band, timing, data_path, trims=TRIMS, stage=STAGE, code=FINE_CODE):
    """Text of the trim transient, the time at which each trim is applied and the pulse count."""
    holds = [timing["hold"] + (FIRST_EXTRA if i == 0 else 0) for i in range(len(trims))]
    changes, pulses, stop = line_sweep.schedule(timing, holds)
    code_lines = ["vfine%d fine_%d 0 {vdd*%d}" % (k, k, level)
                  for k, level in enumerate(line_sweep.thermometer(code, 63))]
    code_lines += ["vtrim%d_%d trim%d_%d 0 %s" % (stage, bit, stage, bit,
                                                  line_sweep.pwl([binary(trim)[bit] for trim in trims], changes))
                   for bit in range(TRIM_BITS)]
    title = "trim sweep, stage %d, band %d, fine code %d" % (stage, band, code)
    text = line_sweep.transient(title, (header_path, netlist_path, line_path), band, timing, pulses, stop, code_lines,
                                data_path, STEP_PS, False, driven_trims=(stage,))
    return text, changes, pulses


def sweep(header_path, netlist_path, workdir, corner_name, line_path=None, trims=TRIMS, stage=STAGE):
    """Line delay at each trim of one stage, the other stages at mid-scale; a run whose windows held no
    whole edge is repeated once with one more period a trim."""
    line_path = line_path or os.path.join(line_sweep.REPOSITORY, "analog", "line.spice")
    for path in (header_path, netlist_path, line_path):
        if not os.path.isfile(path):
            raise TrimError("missing input %s" % path)
    os.makedirs(workdir, exist_ok=True)
    header_path, netlist_path, line_path, workdir = map(os.path.abspath, (header_path, netlist_path, line_path, workdir))
    band = locking_band(corner_name)
    for extra_hold in (0, 1):
        timing = line_sweep.plan(band, corner_name, extra_hold, hold=HOLD)
        stem = os.path.join(workdir, "trim_%s_stage%d_band%d_hold%d" % (corner_name, stage, band, timing["hold"]))
        text, changes, pulses = deck(header_path, netlist_path, line_path, band, timing, stem + ".txt", trims, stage)
        line_sweep.simulate(stem, text, header_path, workdir)
        points = line_sweep.measure(stem + ".txt", changes, pulses, codes=trims)
        if points is not None:
            return {"band": band, "stage": stage, "code": FINE_CODE, "period_ns": timing["period"],
                    "trim": [trim for trim, _ in points], "delay_ns": [delay for _, delay in points]}
    raise TrimError("%s: a trim window holds no whole edge" % stem)


def trim_figures(trim, delay_ns):
    """Smallest and largest step of one trim code in ps, over every pair of adjacent trims, and the range
    from the lowest to the highest trim.

    Every trim of TRIMS must be there once.
    """
    try:
        trim = numpy.asarray(trim, dtype=float)
        delay = numpy.asarray(delay_ns, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("trim and delay_ns must be numeric") from None
    if trim.ndim != 1 or delay.ndim != 1 or trim.size != delay.size:
        raise ValueError("trim and delay_ns must be lists of equal length")
    if not numpy.all(numpy.isfinite(trim)) or not numpy.all(numpy.isfinite(delay)):
        raise ValueError("trim or delay_ns holds NaN or an infinite value")
    if numpy.any(trim != numpy.round(trim)) or numpy.any(trim < 0) or numpy.any(trim >= 2 ** TRIM_BITS):
        raise ValueError("trim must hold whole numbers from 0 to %d" % (2 ** TRIM_BITS - 1))
    if numpy.any(delay <= 0):
        raise ValueError("delay_ns must be positive")
    trim = trim.astype(int)
    if len(set(trim.tolist())) != trim.size:
        raise ValueError("a trim is given twice")
    missing = sorted(set(TRIMS) - set(trim.tolist()))
    if missing:
        raise ValueError("trims %s are missing" % ", ".join(map(str, missing)))

    order = numpy.argsort(trim)
    trim, delay = trim[order], delay[order]
    adjacent = numpy.flatnonzero(numpy.diff(trim) == 1)
    steps = (delay[adjacent + 1] - delay[adjacent]) * 1e3
    return {"trim_step_min_ps": float(steps.min()),
            "trim_step_max_ps": float(steps.max()),
            "trim_range_ps": float(delay[-1] - delay[0]) * 1e3,
            "steps": [(int(trim[i]), float(step)) for i, step in zip(adjacent, steps)]}


# BENCH
def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("trim_sweep: %s not set; run it through signoff" % ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        result = sweep(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder / "trim",
                       os.environ["SIGNOFF_CORNER"])
        figures = trim_figures(result["trim"], result["delay_ns"])
    except (ValueError, RuntimeError) as error:
        print("trim_sweep: failed after %.1f CPU minutes: %s" % (line_sweep.cpu_minutes(), error), file=sys.stderr)
        return 1
    print("trim sweep: stage %d, band %d, fine code %d, %.4g ns clock" % (
        result["stage"], result["band"], result["code"], result["period_ns"]), flush=True)
    for trim, delay in zip(result["trim"], result["delay_ns"]):
        print("trim %2d: %.4f ns" % (trim, delay), flush=True)
    for trim, step in figures["steps"]:
        print("trim %d to %d: %.3f ps" % (trim, trim + 1, step), flush=True)
    for name in ("trim_step_min_ps", "trim_step_max_ps", "trim_range_ps"):
        print("%s = %.6g  $ ps" % (name, figures[name]), flush=True)
    print("cpu_minutes = %.6g  $ min" % line_sweep.cpu_minutes(), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
