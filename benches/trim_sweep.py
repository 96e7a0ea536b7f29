#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tap_fixture  # noqa: E402
from tap_fixture import FixtureError  # noqa: E402,F401

TRIM_BITS = tap_fixture.TRIM_BITS
MID_SCALE = tap_fixture.MIDDLE_CODE
# Both sides of the carries into the 8 and 16 unit bits, and both ends
TRIMS = (0, 7, 8, 15, 16, 17, 31)
HOLD = 2  # periods a trim, so the measured edge follows an edge at the same trim
FIRST_EXTRA = 2  # periods from the quiet start
STEP_PS = 0.5
# A trim is applied this long before the source edge that opens its window, after the last falling
# edge of the window before has left the out buffer.
LEAD_NS = 0.35


class TrimError(RuntimeError):
    pass


def binary(value):
    return tap_fixture.binary(value)


def schedule(trims=TRIMS):
    """Change time (ns) of each trim, the source edge measured in its window, and the pulse count."""
    holds = [HOLD + (FIRST_EXTRA if i == 0 else 0) for i in range(len(trims))]
    firsts = [sum(holds[:i]) for i in range(len(holds))]
    changes = [0.0] + [tap_fixture.START_NS + first * tap_fixture.PERIOD_NS - LEAD_NS for first in firsts[1:]]
    measured = [first + hold - 1 for first, hold in zip(firsts, holds)]
    return changes, measured, sum(holds)


def deck(header_path, netlist_path, data_path, trims=TRIMS):
    """One tap load on a stage-like driver, its trim stepped through trims."""
    ports = tap_fixture.subckt_ports(Path(netlist_path).read_text(), "renquad_tap_load")
    if "trim_0" not in ports:
        raise TrimError("renquad_tap_load in %s has no trim ports" % netlist_path)
    changes, _, pulses = schedule(trims)
    stop = tap_fixture.START_NS + pulses * tap_fixture.PERIOD_NS
    lines = ["* trim sweep of one out buffer", ".include %s" % header_path, ".include %s" % netlist_path, "",
             "vsupply supply 0 {vdd}"]
    lines += [tap_fixture.trim_source("trim_%d" % bit, bit, trims, changes) for bit in range(TRIM_BITS)]
    lines += tap_fixture.driver()
    lines += tap_fixture.loaded_tap_load("dut", ports, ["trim_%d" % bit for bit in range(TRIM_BITS)])
    vectors = "v(supply) v(tap) v(out_dut)"
    lines += [".option klu method=trap bypass=0",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save %s" % vectors,
              "tran %gp %.4fn 0 %gp" % (STEP_PS, stop, STEP_PS),
              "wrdata %s %s" % (data_path, vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def delays(wave, trims=TRIMS):
    """tap to out rising delay (ns) at each trim, on the last edge of its window."""
    _, measured, pulses = schedule(trims)
    vdd = float(numpy.median(wave["v(supply)"]))
    tap = tap_fixture.crossings(wave["time"], wave["v(tap)"], vdd / 2)
    out = tap_fixture.crossings(wave["time"], wave["v(out_dut)"], vdd / 2)
    if len(tap) != pulses or len(out) != pulses:
        raise TrimError("%d source pulses, %d tap and %d out rising edges" % (pulses, len(tap), len(out)))
    result = (out - tap)[measured] * 1e9
    if numpy.any(result <= 0) or numpy.any(result >= 0.5 * tap_fixture.PERIOD_NS):
        raise TrimError("an out edge lies outside half a period after its tap edge")
    return [float(value) for value in result]


def sweep(header_path, netlist_path, workdir, trims=TRIMS):
    for path in (header_path, netlist_path):
        if not os.path.isfile(path):
            raise TrimError("missing input %s" % path)
    header_path, netlist_path = os.path.abspath(header_path), os.path.abspath(netlist_path)
    data = tap_fixture.simulate(workdir, "trim", deck(header_path, netlist_path, "trim.txt", trims))
    wave = tap_fixture.read_wave(data, ["v(supply)", "v(tap)", "v(out_dut)"])
    return {"trim": list(trims), "delay_ns": delays(wave, trims)}


def trim_figures(trim, delay_ns):
    """Smallest and largest step of one trim code in ps, over every pair of adjacent trims, the range
    from the lowest to the highest trim, and the reach below and above the middle code.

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
    at = dict(zip(trim.tolist(), delay.tolist()))
    low, high = int(trim[0]), int(trim[-1])
    return {"trim_step_min_ps": float(steps.min()),
            "trim_step_max_ps": float(steps.max()),
            "trim_step_mean_ps": (at[high] - at[low]) * 1e3 / (high - low),
            "trim_range_ps": (at[high] - at[low]) * 1e3,
            "trim_below_mid_ps": (at[MID_SCALE] - at[low]) * 1e3,
            "trim_above_mid_ps": (at[high] - at[MID_SCALE]) * 1e3,
            "steps": [(int(trim[i]), float(step)) for i, step in zip(adjacent, steps)]}


def cpu_minutes():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# BENCH
def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("trim_sweep: %s not set; run it through signoff" % ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"]) / "trim"
    try:
        result = sweep(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
        figures = trim_figures(result["trim"], result["delay_ns"])
    except (ValueError, RuntimeError) as error:
        print("trim_sweep: failed after %.1f CPU minutes: %s" % (cpu_minutes(), error), file=sys.stderr)
        return 1
    print("trim sweep: one tap load on a stage-like driver, %g ns clock, %s" % (
        tap_fixture.PERIOD_NS, os.environ["SIGNOFF_CORNER"]), flush=True)
    for trim, delay in zip(result["trim"], result["delay_ns"]):
        print("trim %2d: tap to out %.2f ps" % (trim, delay * 1e3), flush=True)
    for trim, step in figures["steps"]:
        print("trim %d to %d: %.3f ps" % (trim, trim + 1, step), flush=True)
    for name in ("trim_step_min_ps", "trim_step_max_ps", "trim_step_mean_ps", "trim_range_ps", "trim_below_mid_ps",
                 "trim_above_mid_ps"):
        print("%s = %.6g  $ ps" % (name, figures[name]), flush=True)
    print("cpu_minutes = %.6g  $ min" % cpu_minutes(), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
