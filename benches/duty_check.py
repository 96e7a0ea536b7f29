#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import line_sweep
import loop_deck
import measure

PERIODS_NS = (1.25, 2.5)
DUTIES = (0.4, 0.6)
TAPS = ("tap0", "tap90", "tap180", "tap270", "tap360")
WARMUP_PERIODS = 2  # line fill and the half cells' memory of the quiet line
MEASURED_PERIODS = 2
STEP_PS = 25.0  # the duty and tap order limits are tens of ps, far above this step's error

# LOCK POINTS
# The bench finds its own bands and codes. The coarse sweep of the run's netlist names the two bands
# whose code range holds each period nearest its middle, and a few codes of each are swept.
LOCK_BANDS = 2
LOCK_CODES = (0, 16, 32, 48, 63)


class DutyError(RuntimeError):
    pass


def cases(table, corner_name):
    """Band and code that lock at each period, from the line table of the same run."""
    found = []
    for period in PERIODS_NS:
        band, code = loop_deck.lock_point(table["band"], table["code"], table["delay_ns"], period)
        rows = [(c, d) for b, c, d in zip(table["band"], table["code"], table["delay_ns"]) if b == band]
        codes, delays = zip(*sorted(rows))
        expected = float(numpy.interp(code, codes, delays))
        for duty in DUTIES:
            found.append({"period_ns": period, "duty": duty, "band": band, "code": code,
                          "expected_ns": expected, "corner": corner_name})
    return found


def lock_bands(ends):
    """LOCK_BANDS bands for each period from the coarse sweep's ends; a period no band reaches fails."""
    found = set()
    for period in PERIODS_NS:
        found.update(line_sweep.bands_for(ends, period, LOCK_BANDS))
    return sorted(found)


def lock_table(header_path, netlist_path, workdir, corner_name, line_path=None):
    """Coarse table of the run's line and the line table of the lock bands, for the cases."""
    coarse = line_sweep.coarse_sweep(header_path, netlist_path, workdir, line_path=line_path)
    ends = line_sweep.coarse_ends(coarse)
    table = line_sweep.sweep(header_path, netlist_path, workdir, corner_name, line_path=line_path,
                             bands=lock_bands(ends), ends=ends, jobs=1, codes=LOCK_CODES, step_ps=STEP_PS, bypass=True)
    return coarse, table


def deck(header_path, netlist_path, line_path, case, data_path):
    """One case: the line at fixed codes, clocked at one period and duty, all five taps saved."""
    period, duty = case["period_ns"], case["duty"]
    start = 0.5
    pulses = WARMUP_PERIODS + MEASURED_PERIODS
    stop = start + pulses * period + case["expected_ns"] + period

    lines = ["* duty and tap order, band %d code %d, %g ns, %g%% duty" % (case["band"], case["code"], period,
                                                                            100 * duty),
             ".include %s" % header_path,
             ".include %s" % netlist_path,
             ".include %s" % line_path,
             "",
             "* SUPPLY",
             "vsupply supply 0 {vdd}",
             "",
             "* CLOCK SOURCE"]
    edge = line_sweep.SOURCE_EDGE_PS * 1e-3
    points = ["0 0"]
    for n in range(pulses + 1):
        rise = start + n * period
        fall = rise + duty * period
        points.append("%.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0" % (rise, rise + edge, fall, fall + edge))
    lines.append("vclock source 0 pwl(%s)" % " ".join(points))
    lines.append("rsource source line_in %g" % line_sweep.SOURCE_OHMS)
    lines.append("")

    lines.append("* CODES")
    for k, level in enumerate(line_sweep.thermometer(case["band"], 9)):
        lines.append("vband%d band_%d 0 {vdd*%d}" % (k, k, level))
    for k, level in enumerate(line_sweep.thermometer(case["code"], 63)):
        lines.append("vfine%d fine_%d 0 {vdd*%d}" % (k, k, level))
    lines += line_sweep.line_with_loads()

    vectors = "v(supply) " + " ".join("v(xline.%s)" % tap for tap in TAPS)
    lines += [".option klu method=trap bypass=1",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save %s" % vectors,
              "tran %.4fp %.4fn" % (STEP_PS, stop),
              "wrdata %s %s" % (data_path, vectors),
              ".endc",
              ".end"]
    first = start + WARMUP_PERIODS * period
    return "\n".join(lines) + "\n", [first + n * period for n in range(MEASURED_PERIODS)]


def high_time(time, values, level, start, stop):
    """Time that values spends above level within [start, stop), with linear interpolation."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window %g to %g s lies outside the waveform" % (start, stop))
    inside = (time > start) & (time < stop)
    t = numpy.concatenate([[start], time[inside], [stop]])
    v = numpy.concatenate([[numpy.interp(start, time, values)], values[inside], [numpy.interp(stop, time, values)]])
    above = v - level
    total = 0.0
    for t0, t1, a0, a1 in zip(t[:-1], t[1:], above[:-1], above[1:]):
        if a0 >= 0 and a1 >= 0:
            total += t1 - t0
        elif a0 >= 0 or a1 >= 0:
            share = max(a0, a1) / abs(a1 - a0)
            total += share * (t1 - t0)
    return total


def case_figures(wave, level, launches, period, expected):
    """Worst high time error of tap360 against tap0, worst quarter-position error of the middle
    taps, and the count of missing rising edges, over the measured periods of one case.

    Each window opens at a source rise (launches, in s) and lasts one period. tap0's high time is
    taken from the window that holds its edge and tap360's from the window one expected line delay
    later, so both see the same pulse. A tap with no rising edge where one is due counts as missing.
    """
    time = wave["time"]
    rises = {tap: measure.crossings(time, wave[tap], level, "rise") for tap in TAPS}
    duty_errors, order_errors, missing = [], [], 0
    for launch in launches:
        near = rises["tap0"][(rises["tap0"] >= launch) & (rises["tap0"] < launch + period)]
        if not near.size:
            missing += len(TAPS)
            continue
        start = near[0]
        late = rises["tap360"][numpy.abs(rises["tap360"] - start - expected) < 0.5 * period]
        high0 = high_time(time, wave["tap0"], level, start - 0.25 * period, start + 0.75 * period)
        end = start + expected
        high360 = high_time(time, wave["tap360"], level, end - 0.25 * period, end + 0.75 * period)
        duty_errors.append(abs(high360 - high0))
        if len(late) != 1:
            missing += 1
            continue
        delay = late[0] - start
        for quarter, tap in enumerate(TAPS[1:4], start=1):
            due = start + quarter * delay / 4
            found = rises[tap][numpy.abs(rises[tap] - due) < 0.5 * period]
            if len(found) != 1:
                missing += 1
                continue
            order_errors.append(abs(found[0] - due) / (delay / 4) * 100)
    return {"duty_high_error_ps": max(duty_errors) * 1e12 if duty_errors else None,
            "tap_order_error_pct": max(order_errors) if order_errors else None,
            "missing_pulses": missing}


def worst(results):
    """Worst of every figure over the cases; a figure that no case could measure raises."""
    figures = {"missing_pulses": sum(result["missing_pulses"] for result in results)}
    for name in ("duty_high_error_ps", "tap_order_error_pct"):
        values = [result[name] for result in results if result[name] is not None]
        if not values:
            raise DutyError("no case measured %s (%d missing pulses)" % (name, figures["missing_pulses"]))
        figures[name] = max(values)
    return figures


def read_wave(path):
    """Tap waveforms of one case and half the supply, from its wrdata file."""
    names = ["v(supply)"] + ["v(xline.%s)" % tap for tap in TAPS]
    try:
        data = measure.read_wrdata(path, names)
    except ValueError as error:
        raise DutyError(str(error))
    wave = {"time": data["time"]}
    wave.update({tap: data["v(xline.%s)" % tap] for tap in TAPS})
    return wave, 0.5 * float(numpy.median(data["v(supply)"]))


def run_case(job):
    header_path, netlist_path, line_path, workdir, case = job
    stem = os.path.join(workdir, "duty_%s_%dps_%d" % (case["corner"], round(case["period_ns"] * 1e3),
                                                       round(case["duty"] * 100)))
    text, launches = deck(header_path, netlist_path, line_path, case, stem + ".txt")
    line_sweep.simulate(stem, text, header_path, workdir)
    wave, level = read_wave(stem + ".txt")
    result = case_figures(wave, level, [t * 1e-9 for t in launches], case["period_ns"] * 1e-9,
                          case["expected_ns"] * 1e-9)
    result.update(case)
    return result


def check(header_path, netlist_path, workdir, corner_name, table, line_path=None, jobs=line_sweep.JOBS):
    """Duty and tap order at every period and duty; returns the worst figures and every case."""
    line_path = line_path or os.path.join(line_sweep.REPOSITORY, "analog", "line.spice")
    for path in (header_path, netlist_path, line_path):
        if not os.path.isfile(path):
            raise DutyError("missing input %s" % path)
    os.makedirs(workdir, exist_ok=True)
    jobs_list = [(os.path.abspath(header_path), os.path.abspath(netlist_path), os.path.abspath(line_path),
                  os.path.abspath(workdir), case) for case in cases(table, corner_name)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run_case, jobs_list))
    figures = worst(results)
    figures["cases"] = results
    return figures


# BENCH
def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("duty_check: %s not set; run it through signoff" % ", ".join(missing))
    header, netlist, corner = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        coarse, table = lock_table(header, netlist, folder / "line", corner)
        print("coarse sweep: %.2f CPU minutes, bands %s" % (coarse["cpu_seconds"] / 60, sorted(set(table["band"]))),
              flush=True)
        line_sweep.write_table(table, folder / "line" / "line_table.csv")
        duty = check(header, netlist, folder / "duty", corner, table)
    except (ValueError, RuntimeError) as error:
        print("duty_check: failed after %.1f CPU minutes: %s" % (line_sweep.cpu_minutes(), error), file=sys.stderr)
        return 1
    for case in duty["cases"]:
        shown = {name: "none" if case[name] is None else "%.1f" % case[name]
                 for name in ("duty_high_error_ps", "tap_order_error_pct")}
        print("duty case %g ns %d%%: band %d code %d, duty_high_error_ps %s, tap_order_error_pct %s, "
              "missing_pulses %d" % (case["period_ns"], round(100 * case["duty"]), case["band"], case["code"],
                                     shown["duty_high_error_ps"], shown["tap_order_error_pct"],
                                     case["missing_pulses"]), flush=True)
    for name in ("duty_high_error_ps", "tap_order_error_pct", "missing_pulses"):
        print("%s = %.6g" % (name, duty[name]), flush=True)
    print("cpu_minutes = %.6g  $ min" % line_sweep.cpu_minutes(), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
