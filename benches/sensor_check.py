#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

PHASES = ("p0", "p90", "p180", "p270")
SOURCE_OHMS = 1000.0
SAMPLER_LOAD = 25e-15
PHASE_EDGE = 60e-12  # 10 to 90%
CODE_EDGE = 100e-12
CLK_DELAY = 0.3e-9  # clk_div rise after a clk0 edge
START = 2e-9  # first phase edge
MEAN_PERIODS = 40
POWER_NODES = ["i(vsense)", "v(xdut.filter1)", "v(xdut.filter2)"] + [f"i(vprobe_{p})" for p in PHASES]
NODES = ["v(p0)", "v(p90)", "v(p180)", "v(p270)", "v(cmp)", "v(en)", "i(vsense)",
         "v(xdut.window1)", "v(xdut.window2)", "v(xdut.filter1)", "v(xdut.filter2)"]


# DECK

def parse_states(text):
    states = []
    for item in text.split(","):
        try:
            sel, swap = (int(v) for v in item.split(":"))
        except ValueError:
            raise ValueError(f"state {item!r} is not sel:swap") from None
        if sel not in range(4) or swap not in (0, 1):
            raise ValueError(f"state {item!r} is out of range")
        states.append((sel, swap))
    if not states:
        raise ValueError("no states given")
    return states


def deck(header, netlist, freq, shift_ps, states, window, idle, start_state, steps):
    if len(shift_ps) != 4:
        raise ValueError("give one shift for each of the four phases")
    period = 1 / freq
    ramp = PHASE_EDGE / 0.8
    slot = window + idle
    stop = len(states) * slot
    lines = ["* renquad quadrature sensor check", f".include {header}", f".include {netlist}",
             ".option method=trap klu", "vsupply vdd 0 {vdd}", "vsense vdd vdd_dut 0"]

    # phases through a source impedance, each pin loaded by its sampler
    for index, name in enumerate(PHASES):
        delay = START + index * period / 4 + shift_ps[index] * 1e-12
        lines += [f"v{name} source_{name} 0 pulse(0 {{vdd}} {delay:.6e} {ramp:.4e} {ramp:.4e} "
                  f"{period / 2 - ramp:.6e} {period:.6e})",
                  f"r{name} source_{name} {name} {SOURCE_OHMS:g}",
                  f"c{name} {name} 0 {SAMPLER_LOAD:.3g}"]
    lines.append(f"vclk clk 0 pulse(0 {{vdd}} {START + CLK_DELAY:.6e} {CODE_EDGE:.3g} {CODE_EDGE:.3g} "
                 f"{4 * period - CODE_EDGE:.6e} {8 * period:.6e})")

    # sel and swap move in the middle of each idle slot, en is low for the slot
    def steps_of(values, name):
        points = [f"0 {values[0]}"]
        for k in range(1, len(values)):
            t = k * slot + idle / 2
            points += [f"{t:.6e} {values[k - 1]}", f"{t + CODE_EDGE:.6e} {values[k]}"]
        return f"v{name} {name} 0 pwl(" + " ".join(p.replace(" 1", " {vdd}") for p in points) + ")"

    lines.append(steps_of([s & 1 for s, _ in states], "sel_0"))
    lines.append(steps_of([s >> 1 for s, _ in states], "sel_1"))
    lines.append(steps_of([w for _, w in states], "swap"))
    points = ["0 {vdd}"]
    for k in range(1, len(states)):
        t = k * slot
        points += [f"{t:.6e} {{vdd}}", f"{t + CODE_EDGE:.6e} 0", f"{t + idle:.6e} 0",
                   f"{t + idle + CODE_EDGE:.6e} {{vdd}}"]
    lines.append("ven en 0 pwl(" + " ".join(points) + ")")
    lines += ["ccmp cmp 0 5f", "xdut p0 p90 p180 p270 sel_0 sel_1 swap en clk cmp vdd_dut 0 renquad_quad_sensor"]
    if start_state is not None:
        toggle, follow = ("{vdd}" if v else "0" for v in start_state)
        lines.append(f".ic v(xdut.toggle1)={toggle} v(xdut.follow1)={follow} "
                     f"v(xdut.toggle2)={toggle} v(xdut.follow2)={follow}")
    lines += [f".tran {period / steps:.4e} {stop:.6e}", ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata sensor.txt " + " ".join(NODES), ".endc", ".end"]
    plan = dict(period=period, slot=slot, idle=idle, window=window, states=states)
    return "\n".join(lines) + "\n", plan


def power_deck(header, netlist, freq, idle, active, steps):
    """Equal spacings, en low for idle and then high with sel 0 and swap 0, a probe on every pin."""
    period = 1 / freq
    ramp = PHASE_EDGE / 0.8
    lines = ["* renquad quadrature sensor power and input charge", f".include {header}", f".include {netlist}",
             ".option method=trap klu", "vsupply vdd 0 {vdd}", "vsense vdd vdd_dut 0"]
    for index, name in enumerate(PHASES):
        delay = START + index * period / 4
        lines += [f"v{name} source_{name} 0 pulse(0 {{vdd}} {delay:.6e} {ramp:.4e} {ramp:.4e} "
                  f"{period / 2 - ramp:.6e} {period:.6e})",
                  f"r{name} source_{name} node_{name} {SOURCE_OHMS:g}",
                  f"c{name} node_{name} 0 {SAMPLER_LOAD:.3g}",
                  f"vprobe_{name} node_{name} {name} 0"]
    lines.append(f"vclk clk 0 pulse(0 {{vdd}} {START + CLK_DELAY:.6e} {CODE_EDGE:.3g} {CODE_EDGE:.3g} "
                 f"{4 * period - CODE_EDGE:.6e} {8 * period:.6e})")
    lines += [f"ven en 0 pwl(0 0 {idle:.6e} 0 {idle + CODE_EDGE:.6e} {{vdd}})", "vsel0 sel_0 0 0", "vsel1 sel_1 0 0",
              "vswap swap 0 0", "ccmp cmp 0 5f",
              "xdut p0 p90 p180 p270 sel_0 sel_1 swap en clk cmp vdd_dut 0 renquad_quad_sensor",
              f".tran {period / steps:.4e} {idle + active:.6e}", ".control", "set num_threads=1", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata sensor.txt " + " ".join(POWER_NODES), ".endc", ".end"]
    return "\n".join(lines) + "\n", dict(period=period, idle=idle, stop=idle + active)


def simulate(text, folder, names=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sensor.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sensor.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sensor.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see sensor.log")
    return measure.read_wrdata(folder / "sensor.txt", names or NODES)


# MEASUREMENTS

def spacings(wave, vdd, period, start, stop):
    """Mean rising-edge spacings 0-90, 90-180, 180-270 and 270-0 at the pins between start and stop."""
    rises = []
    for name in PHASES:
        edges = measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, "rise")
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size < 2:
            raise ValueError(f"{name} has fewer than two rising edges between {start:.3e} and {stop:.3e}")
        rises.append(edges)
    reference = rises[0][0]

    # mean phase of each pin, each edge unwrapped next to the pin's first one
    phase = []
    for r in rises:
        offset = (r - reference) % period
        offset = offset[0] + (offset - offset[0] + period / 2) % period - period / 2
        phase.append(float(np.mean(offset)))
    phase = [0.0] + [(p - phase[0]) % period for p in phase[1:]]
    result = [phase[k + 1] - phase[k] for k in range(3)] + [period - phase[3]]
    if abs(sum(result) - period) > 1e-15 or min(result) <= 0:
        raise ValueError("the pins are not in the order clk0, clk90, clk180, clk270")
    return result


def window_fraction(wave, vdd, path, start, stop):
    """Share of the time the window gate of a path is low, from its mean voltage."""
    time, values = wave["time"], wave[f"v(xdut.window{path})"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"window{path} has no samples between {start:.3e} and {stop:.3e}")
    mean = np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    return 1 - mean / vdd


def expected(spacing, sel, swap):
    """Spacings each path should show, and the cmp value, for one sel and swap."""
    first, second = spacing[sel], spacing[(sel + 1) % 4]
    path1, path2 = (first, second) if swap == 0 else (second, first)
    if path1 == path2:
        return path1, path2, None
    return path1, path2, int(path1 > path2)


def level_at(wave, name, time):
    return float(np.interp(time, wave["time"], wave[name]))


def settling_ns(times, values, tolerance, origin=None):
    """Time from origin (times[0] by default) after which every value stays within tolerance of the last one.

    The last three values must all be settled, otherwise the run was too short to tell.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < 2 or times.size != values.size:
        raise ValueError("settling needs matching times and values, at least two")
    origin = times[0] if origin is None else origin
    outside = np.flatnonzero(np.abs(values - values[-1]) > tolerance)
    if outside.size == 0:
        return (times[0] - origin) * 1e9
    if outside[-1] >= times.size - 3:
        raise ValueError("the values do not stay settled for three samples before the end")
    return (times[outside[-1] + 1] - origin) * 1e9


def slowest_settling_ns(times, filters, tolerance, origin=None):
    return max(settling_ns(times, values, tolerance, origin) for values in filters)


def windows(wave, vdd, plan):
    period, slot, idle = plan["period"], plan["slot"], plan["idle"]
    rows = []
    for k, (sel, swap) in enumerate(plan["states"]):
        begin = k * slot + (idle if k else 0)
        end = (k + 1) * slot
        stop = end - 2e-9
        start = stop - MEAN_PERIODS * period
        spacing = spacings(wave, vdd, period, start, stop)
        want1, want2, want = expected(spacing, sel, swap)
        row = dict(window=k, sel=sel, swap=swap, spacings_ps=[round(s * 1e12, 2) for s in spacing])
        for path, want_s in ((1, want1), (2, want2)):
            got = window_fraction(wave, vdd, path, start, stop)
            row[f"path{path}_error_ps"] = round((got - want_s / period) * period * 1e12, 2)
            early = window_fraction(wave, vdd, path, begin + 3 * period, begin + 11 * period)
            row[f"path{path}_early_error_ps"] = round((early - want_s / period) * period * 1e12, 2)
        row["cmp"] = int(level_at(wave, "v(cmp)", end - 1e-9) > vdd / 2)
        row["expected"] = want
        row["right"] = want is None or row["cmp"] == want
        keep = (wave["time"] >= start) & (wave["time"] <= stop)
        charge = np.trapezoid(wave["i(vsense)"][keep], wave["time"][keep])
        row["current_ua"] = round(1e6 * float(charge) / (wave["time"][keep][-1] - wave["time"][keep][0]), 1)

        # filters read just before each strobe
        strobes = START + CLK_DELAY + 8 * period * np.arange(int(end / (8 * period)) + 1)
        strobes = strobes[(strobes > begin) & (strobes < end)] - 50e-12
        one_ps = vdd * 1e-12 / period
        both = [np.interp(strobes, wave["time"], wave[f"v(xdut.filter{p})"]) for p in (1, 2)]
        try:
            row["settle_1ps_ns"] = round(slowest_settling_ns(strobes, both, one_ps, begin), 1)
        except ValueError:
            row["settle_1ps_ns"] = None  # still moving at the end of the window
        rows.append(row)
    return rows


def edge_charge(wave, name, edge, period):
    """Charge drawn by a pin from just before a rising source edge to half a period later."""
    keep = (wave["time"] >= edge - 20e-12) & (wave["time"] <= edge + period / 2 - 20e-12)
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"no samples around the edge at {edge:.3e}")
    return float(np.trapezoid(wave[f"i(vprobe_{name})"][keep], wave["time"][keep]))


def power_figures(wave, vdd, plan):
    period, idle, stop = plan["period"], plan["idle"], plan["stop"]
    frame = 16 * 8 * period
    if idle < frame + 4 * period or stop - idle < frame + 4 * period:
        raise ValueError("idle and active time must each cover 16 clk_div periods")

    def mean_current(start, end):
        keep = (wave["time"] >= start) & (wave["time"] <= end)
        return float(np.trapezoid(wave["i(vsense)"][keep], wave["time"][keep])) / (end - start)

    result = dict(idle_ua=round(1e6 * mean_current(idle - frame, idle), 3),
                  active_ua=round(1e6 * mean_current(stop - frame, stop), 1))
    for tag, moment in (("idle", idle - 4 * period), ("active", stop - 4 * period)):
        caps = []
        for index, name in enumerate(PHASES):
            first = START + index * period / 4
            edge = first + np.floor((moment - first) / period) * period
            caps.append(round(edge_charge(wave, name, edge, period) / vdd * 1e15, 2))
        result[f"input_ff_{tag}"] = caps
    strobes = START + CLK_DELAY + 8 * period * np.arange(int(stop / (8 * period)) + 1)
    strobes = strobes[(strobes > idle) & (strobes < stop)] - 50e-12
    filters = [np.interp(strobes, wave["time"], wave[f"v(xdut.filter{p})"]) for p in (1, 2)]
    for share in (1.0, 0.5):
        tolerance = share * vdd * 1e-12 / period
        try:
            result[f"settle_{share:g}ps_ns"] = round(slowest_settling_ns(strobes, filters, tolerance, idle), 1)
        except ValueError:
            result[f"settle_{share:g}ps_ns"] = None  # not settled within the active time
    return result


# SELF-TEST

def self_test():
    vdd, period = 1.8, 1.25e-9
    time = np.linspace(0, 60 * period, 60 * 400 + 1)

    def clock(offset_ps):
        # 60 ps linear edges centred on the offset and half a period later
        t = (time - offset_ps * 1e-12 + period / 4) % period - period / 4
        rise = np.clip((t + 30e-12) / 60e-12, 0, 1)
        fall = np.clip((t - period / 2 + 30e-12) / 60e-12, 0, 1)
        return vdd * (rise - fall)

    # pins with spacings 320, 305, 310 and 315 ps, in both orders of the first two
    for first, second in ((320, 305), (305, 320)):
        offsets = [0, first, first + second, first + second + 310]
        wave = {"time": time}
        for name, offset in zip(PHASES, offsets):
            wave[f"v({name})"] = clock(offset)
        got = spacings(wave, vdd, period, 5 * period, 50 * period)
        want = [first, second, 310, 1250 - first - second - 310]
        assert np.allclose(np.array(got) * 1e12, want, atol=0.5), (got, want)

    # pins out of order must fail
    wave["v(p90)"], wave["v(p180)"] = wave["v(p180)"].copy(), wave["v(p90)"].copy()
    try:
        spacings(wave, vdd, period, 5 * period, 50 * period)
        raise AssertionError("swapped pins were accepted")
    except ValueError:
        pass

    # window low for 300 ps of every period reads 0.24, and a 600 ps window reads twice that
    for low_ps in (300, 600):
        phase = (time % period) / period
        wave = {"time": time, "v(xdut.window1)": np.where(phase < low_ps / 1250, 0.0, vdd)}
        got = window_fraction(wave, vdd, 1, 10 * period, 50 * period)
        assert abs(got - low_ps / 1250) < 0.002, (low_ps, got)

    # expected decision follows the longer spacing and flips with swap
    spacing = [315e-12, 310e-12, 315e-12, 310e-12]
    assert expected(spacing, 0, 0)[2] == 1 and expected(spacing, 0, 1)[2] == 0
    assert expected(spacing, 1, 0)[2] == 0 and expected(spacing, 1, 1)[2] == 1
    assert expected(spacing, 3, 0) == (310e-12, 315e-12, 0)
    assert expected([312.5e-12] * 4, 2, 1)[2] is None

    # settling of a 36 ns exponential to 1 mV from 0.4 V is about 36 ns times ln(400)
    strobes = np.arange(0, 600e-9, 10e-9)
    got = settling_ns(strobes, 1.4 + 0.4 * np.exp(-strobes / 36e-9), 1e-3)
    assert 200 <= got <= 220, got
    fast = 1.4 + 0.4 * np.exp(-strobes / 18e-9)
    slow = 1.4 + 0.4 * np.exp(-strobes / 36e-9)
    assert slowest_settling_ns(strobes, [fast, slow], 1e-3) == slowest_settling_ns(strobes, [slow, fast], 1e-3) == got
    try:
        settling_ns(strobes, 0.4 * np.exp(-strobes / 360e-9), 1e-3)
        raise AssertionError("a run that never settles was accepted")
    except ValueError:
        pass

    # 7.2 fC drawn in a 30 ps pulse after the edge reads 7.2 fC, and none before it
    edge = 20 * period
    pulse = 7.2e-15 / (30e-12 * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - edge - 60e-12) / 30e-12) ** 2)
    wave = {"time": time, "i(vprobe_p90)": pulse}
    assert abs(edge_charge(wave, "p90", edge, period) - 7.2e-15) < 0.05e-15
    assert abs(edge_charge(wave, "p90", edge - period, period)) < 0.05e-15

    # garbled states and missing columns fail
    for bad in ("4:0", "0:2", "0-1", ""):
        try:
            parse_states(bad)
            raise AssertionError(f"state {bad!r} was accepted")
        except ValueError:
            pass
    try:
        window_fraction({"time": time}, vdd, 2, 0, period)
        raise AssertionError("a missing window column was accepted")
    except KeyError:
        pass
    print("sensor_check self-test passed")


# COMMAND LINE

def header_and_vdd(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SystemExit("sensor_check: give --header or set SIGNOFF_HEADER")
    try:
        return header, measure.header_vdd(header)
    except ValueError as error:
        raise SystemExit(f"sensor_check: {error}")


def main():
    parser = argparse.ArgumentParser(description="Transistor checks of renquad_quad_sensor.")
    parser.add_argument("command", choices=("run", "power", "self-test"))
    parser.add_argument("--header")
    parser.add_argument("--netlist", default=str(ROOT / "analog" / "quad_sensor.spice"))
    parser.add_argument("--freq", type=float, default=800e6)
    parser.add_argument("--shift", default="0,2.5,0,2.5", help="ps added to the p0..p270 edges")
    parser.add_argument("--states", default="0:0,0:1,1:0,1:1,2:0,2:1,3:0,3:1", help="sel:swap per window")
    parser.add_argument("--window", type=float, default=250e-9)
    parser.add_argument("--idle", type=float, default=20e-9)
    parser.add_argument("--start", default="1,1", help="toggle,follower start values, or none")
    parser.add_argument("--steps", type=int, default=50, help="time steps per input period")
    parser.add_argument("--folder")
    args = parser.parse_args()
    if args.command == "self-test":
        self_test()
        return

    header, vdd = header_and_vdd(args)
    folder = Path(args.folder) if args.folder else Path(tempfile.mkdtemp(prefix="sensor_check_"))
    if args.command == "power":
        text, plan = power_deck(header, args.netlist, args.freq, 200e-9, 300e-9, args.steps)
        print(json.dumps(power_figures(simulate(text, folder, POWER_NODES), vdd, plan)))
        return
    start = None if args.start == "none" else tuple(int(v) for v in args.start.split(","))
    text, plan = deck(header, args.netlist, args.freq, [float(v) for v in args.shift.split(",")],
                      parse_states(args.states), args.window, args.idle, start, args.steps)
    rows = windows(simulate(text, folder), vdd, plan)
    for row in rows:
        print(json.dumps(row))
    wrong = sum(not row["right"] for row in rows)
    print(f"sensor_check: {len(rows) - wrong} of {len(rows)} decisions right")
    sys.exit(1 if wrong else 0)


if __name__ == "__main__":
    main()
