#!/usr/bin/env python3
import argparse
import json
import os
import random
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

LEGAL = ("1000", "1100", "1110", "1111", "0111", "0011", "0001", "0000")  # counts 0 to 7, s0 first
EARLY_FIRST_PS = 100.0  # detector clock to early, fastest
EARLY_LAST_PS = 200.0  # detector clock to early, slowest
CLK_DIV_LOAD = 20e-15  # logic bridge, sensor clock and wire
DECISION_LOAD = 5e-15
FRAMES = 4
EDGE = 100e-12
NODES = ("s0_b", "s1_b", "s2", "s3_b", "x0", "x1", "x2", "x3", "y0", "y1", "y2", "y3")
DEVICE = ("{name} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_01v8 w={w} l=0.15 "
          "ad={a:.3g} as={a:.3g} pd={p:.3g} ps={p:.3g}")


# DECK

def inverter(name, out, inp, supply, wn):
    n = DEVICE.format(name=name + "n", d=out, g=inp, s="0", b="0", kind="n", w=wn, a=0.29 * wn, p=2 * wn + 0.58)
    p = DEVICE.format(name=name + "p", d=out, g=inp, s=supply, b=supply, kind="p", w=2 * wn,
                      a=0.58 * wn, p=4 * wn + 0.58)
    return [n, p]


def pattern(edges, first, seed=7):
    """Value early takes after each clock edge, with count 4 alternating between frames."""
    rng = random.Random(seed)
    values = [rng.randint(0, 1) for _ in range(edges)]
    for frame in range(FRAMES + 1):
        four = first + 8 * frame + 4
        if four + 1 < edges:
            values[four] = frame % 2
            values[four - 1] = values[four + 1] = 1 - frame % 2
    return values


def deck(header, netlist, period, delay_ps, reset="normal", start=None, clock_start=2e-9, release=None, duty=0.5):
    if reset not in ("normal", "none", "pulse"):
        raise ValueError(f"unknown reset mode {reset!r}")
    if not 2 * EDGE < duty * period < period - 2 * EDGE:
        raise ValueError(f"a clk duty of {duty} leaves no room for the 100 ps edges")
    first = {"normal": 4, "none": 0, "pulse": 7}[reset]
    if release is not None:
        first = 0
    edges = first + 8 * FRAMES + 2
    stop = clock_start + (edges + 0.2) * period
    lines = ["* renquad divider check", f".include {header}", f".include {netlist}", ".option method=trap", "",
             "vsup vdd_drive 0 {vdd}", "vdut vdd_dut 0 {vdd}",
             f"vck clock_source 0 pulse(0 {{vdd}} {clock_start:g} {EDGE:g} {EDGE:g} {duty * period - EDGE:g} {period:g})"]

    # aux buffer model and the clk current probe
    lines += inverter("xa1", "clock_a", "clock_source", "vdd_drive", 0.6)
    lines += inverter("xa2", "clock_b", "clock_a", "vdd_drive", 1.0)
    lines += ["cwire clock_b 0 3f", "vprobe clock_b clk 0"]

    # reset, driven through an inverter
    if release is not None:
        reset_source = f"0 0 {release:g} 0 {release + EDGE:g} {{vdd}}"
    elif reset == "normal":
        release = clock_start + (first - 0.4) * period
        reset_source = f"0 0 {release:g} 0 {release + EDGE:g} {{vdd}}"
    elif reset == "none":
        reset_source = "0 {vdd}"
    else:
        assert_at = clock_start + 3.6 * period
        release = clock_start + 6.6 * period
        reset_source = (f"0 {{vdd}} {assert_at:g} {{vdd}} {assert_at + EDGE:g} 0 "
                        f"{release:g} 0 {release + EDGE:g} {{vdd}}")
    lines.append(f"vrst reset_source 0 pwl({reset_source})")
    lines += inverter("xr", "rst", "reset_source", "vdd_drive", 0.5)

    # early, delay_ps after every source edge, driven through an inverter
    values = pattern(edges, first)
    points, level = [(0.0, 1 - values[0])], 1 - values[0]
    for edge in range(1, edges):
        if 1 - values[edge] != level:
            at = clock_start + edge * period + delay_ps * 1e-12
            points += [(at - EDGE / 2, level), (at + EDGE / 2, 1 - level)]
            level = 1 - level
    lines.append("vearly early_source 0 pwl(" + " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in points) + ")")
    lines += inverter("xe", "early", "early_source", "vdd_drive", 0.6)
    lines += ["cearly early 0 2f", "xdut clk rst early clk_div decision vdd_dut 0 renquad_divider",
              f"cdiv clk_div 0 {CLK_DIV_LOAD:g}", f"cdecision decision 0 {DECISION_LOAD:g}"]
    if start is not None:
        lines.append(".ic " + " ".join(f"v(xdut.{node})={value}" for node, value in start.items()))

    step = period / 200
    saved = "v(clk) v(early) v(clk_div) v(decision) v(rst) i(vdut) i(vprobe) " + " ".join(f"v(xdut.{n})" for n in NODES)
    lines += [".control", f"tran {step:g} {stop:g} 0 {step:g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata divider.txt {saved}", "quit", ".endc", ".end"]
    plan = dict(period=period, clock_start=clock_start, first=first, values=values, release=release)
    return "\n".join(lines) + "\n", plan


def start_state(state, vdd):
    """.ic values that put the ring in a given s0 s1 s2 s3 state."""
    if len(state) != 4 or set(state) - {"0", "1"}:
        raise ValueError(f"state must be four binary digits, got {state!r}")
    s0, s1, s2, s3 = (int(bit) for bit in state)
    level = {0: "0", 1: f"{vdd:g}"}
    return {"s0_b": level[1 - s0], "clk_div": level[s0], "s1_b": level[1 - s1], "s2": level[s2],
            "s3_b": level[1 - s3]}


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "divider.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "divider.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see divider.log")
    names = ["v(clk)", "v(early)", "v(clk_div)", "v(decision)", "v(rst)", "i(vdut)", "i(vprobe)"]
    return measure.read_wrdata(folder / "divider.txt", names + [f"v(xdut.{n})" for n in NODES])


# MEASUREMENTS

def clock_edges(wave, vdd, plan):
    """Rising clk crossings at the port, keyed by the index of the source edge."""
    edges = {}
    for time in measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise"):
        index = round((time - plan["clock_start"]) / plan["period"])
        if index >= 0 and abs(time - plan["clock_start"] - index * plan["period"]) < 0.3 * plan["period"]:
            edges[index] = time
    if len(edges) < 9:
        raise ValueError(f"clk has {len(edges)} rising edges, need at least 9")
    return edges


def states(wave, vdd, times):
    """Ring state s0 s1 s2 s3 at each time, from the mixed-polarity state nodes."""
    nodes = (("v(clk_div)", True), ("v(xdut.s1_b)", False), ("v(xdut.s2)", True), ("v(xdut.s3_b)", False))
    result = []
    for time in times:
        bits = [(np.interp(time, wave["time"], wave[node]) > vdd / 2) == true for node, true in nodes]
        result.append("".join("1" if bit else "0" for bit in bits))
    return result


def sequence(wave, vdd, plan, edges):
    """State just before each following edge, for every edge from the first count on."""
    last = wave["time"][-1]
    used = [e for e in sorted(edges) if e >= plan["first"] and edges[e] + 0.95 * plan["period"] < last]
    return used, states(wave, vdd, [edges[e] + 0.9 * plan["period"] for e in used])


def duty_and_delay(wave, vdd, edges, first):
    """Mean clk_div duty, mean clk to clk_div delay on both edges, and rises that miss count 0."""
    rises = measure.crossings(wave["time"], wave["v(clk_div)"], vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave["v(clk_div)"], vdd / 2, "fall")
    if rises.size < 2:
        raise ValueError(f"clk_div has {rises.size} rising edges, need at least 2")
    keys = np.array(sorted(edges))
    times = np.array([edges[k] for k in keys])

    def launch(t):
        index = np.searchsorted(times, t) - 1
        if index < 0:
            raise ValueError("clk_div moves before the first clk edge")
        return keys[index], t - times[index]

    misplaced = sum((launch(t)[0] - first) % 8 != 0 for t in rises)
    duty = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size == 1:
            duty.append((inside[0] - a) / (b - a))
    return dict(duty=float(np.mean(duty)) if duty else float("nan"),
                clk_to_rise_ps=1e12 * float(np.mean([launch(t)[1] for t in rises])),
                clk_to_fall_ps=1e12 * float(np.mean([launch(t)[1] for t in falls])) if falls.size else float("nan"),
                misplaced_rises=int(misplaced), rises=rises)


def decision_errors(wave, vdd, plan, rises, edges):
    """Compare decision at every clk_div rise with the early value of count 4 of the frame before."""
    keys = np.array(sorted(edges))
    times = np.array([edges[k] for k in keys])
    checked, wrong = 0, 0
    for rise in rises:
        edge = keys[np.searchsorted(times, rise) - 1]
        four = edge - 4
        if four - 4 < plan["first"]:
            continue
        value = int(np.interp(rise, wave["time"], wave["v(decision)"]) > vdd / 2)
        checked += 1
        wrong += value != plan["values"][four]
    return checked, wrong


def early_delay_ps(wave, vdd, plan, edges):
    """Mean port delay from the clk edge of count 5 to the next early crossing."""
    both = np.sort(np.concatenate([measure.crossings(wave["time"], wave["v(early)"], vdd / 2, e)
                                   for e in ("rise", "fall")]))
    delays = []
    for edge, time in edges.items():
        if edge >= plan["first"] and (edge - plan["first"]) % 8 == 5:
            after = both[both > time - 0.3 * plan["period"]]
            if after.size:
                delays.append(after[0] - time)
    return 1e12 * float(np.mean(delays)) if delays else float("nan")


def rail_distance(wave, vdd, plan, edges):
    """Largest distance from a rail of any state or dynamic node at the end of a clock phase."""
    worst = 0.0
    for edge, time in edges.items():
        if edge < plan["first"] or edge + 1 not in edges:
            continue
        for fraction in (0.48, 0.97):
            for node in NODES:
                value = np.interp(time + fraction * plan["period"], wave["time"], wave[f"v(xdut.{node})"])
                worst = max(worst, min(abs(value), abs(vdd - value)))
    return worst


def clk_div_glitch(wave, vdd, plan, edges):
    """Largest move of clk_div in the half period after an edge on which it must stay put."""
    worst = 0.0
    for edge, time in edges.items():
        count = (edge - plan["first"]) % 8
        if edge < plan["first"] or count in (0, 4):
            continue
        inside = (wave["time"] > time) & (wave["time"] < time + plan["period"] / 2)
        segment = wave["v(clk_div)"][inside]
        worst = max(worst, vdd - segment.min() if count < 4 else segment.max())
    return worst


def input_capacitance_ff(wave, vdd, plan, edges):
    """Charge into clk over the rising edges of one frame of counting, over vdd."""
    charges = []
    for edge in range(plan["first"], plan["first"] + 8):
        if edge not in edges:
            raise ValueError(f"clk edge {edge} is missing")
        inside = (wave["time"] > edges[edge] - plan["period"] / 4) & (wave["time"] < edges[edge] + plan["period"] / 4)
        charges.append(np.trapezoid(wave["i(vprobe)"][inside], wave["time"][inside]))
    return 1e15 * float(np.mean(charges)) / vdd


def figures(wave, vdd, plan):
    edges = clock_edges(wave, vdd, plan)
    used, seen = sequence(wave, vdd, plan, edges)
    expected = [LEGAL[(e - plan["first"]) % 8] for e in used]
    timing = duty_and_delay(wave, vdd, edges, plan["first"])
    checked, wrong = decision_errors(wave, vdd, plan, timing["rises"], edges)
    begin, end = edges[plan["first"]], edges.get(plan["first"] + 8 * FRAMES)
    if end is None:
        raise ValueError("the run ends before the last frame")
    power = measure.average_power_mw(wave["time"], -wave["i(vdut)"], vdd, begin, end)
    return dict(count_errors=sum(a != b for a, b in zip(seen, expected)), misplaced_rises=timing["misplaced_rises"],
                duty=timing["duty"], clk_to_rise_ps=timing["clk_to_rise_ps"], clk_to_fall_ps=timing["clk_to_fall_ps"],
                decisions_checked=checked, decision_errors=wrong, early_delay_ps=early_delay_ps(wave, vdd, plan, edges),
                current_ua=1e3 * power / vdd, clk_input_ff=input_capacitance_ff(wave, vdd, plan, edges),
                clk_div_glitch_v=clk_div_glitch(wave, vdd, plan, edges),
                rail_distance_v=rail_distance(wave, vdd, plan, edges))


def passes(result):
    return result["count_errors"] == 0 and result["misplaced_rises"] == 0 and result["decision_errors"] == 0 \
        and result["decisions_checked"] >= FRAMES - 1


# MARGINS

def boundary(works, good, bad, resolution=1.0, limit=12):
    """Bisect between a passing and a failing value of one stimulus parameter."""
    if not works(good):
        raise ValueError(f"the starting point {good} fails")
    if works(bad):
        raise ValueError(f"the far point {bad} passes, so there is no boundary between")
    for _ in range(limit):
        if abs(good - bad) <= resolution:
            break
        middle = (good + bad) / 2
        if works(middle):
            good = middle
        else:
            bad = middle
    return good, bad


def worst(rows, key):
    """Row with the smallest value of key."""
    if not rows:
        raise ValueError("no rows to pick from")
    return min(rows, key=lambda row: row[key])


# SELF TEST

def self_test():
    vdd, period = 1.8, 1.25e-9
    time = np.linspace(0, 40 * period, 40 * 400 + 1)

    def square(rise, fall):
        phase = (time % (8 * period)) / period
        return np.where((phase >= rise) & (phase < fall), vdd, 0.0)

    # a 5/8 and a 3/8 clk_div, 300 ps after the clock edge
    plan = dict(period=period, clock_start=0.0, first=0, values=[0] * 60)
    edges = {k: k * period for k in range(40)}
    for high, expect in ((5, 0.625), (3, 0.375)):
        wave = {"time": time, "v(clk_div)": square(0.24, 0.24 + high)}
        got = duty_and_delay(wave, vdd, edges, 0)
        assert abs(got["duty"] - expect) < 0.002, (high, got["duty"])
        assert abs(got["clk_to_rise_ps"] - 300) < 2, got["clk_to_rise_ps"]

    # state decode with the mixed polarities of the ring
    ring = {"time": time, "v(clk_div)": np.full_like(time, vdd), "v(xdut.s1_b)": np.zeros_like(time),
            "v(xdut.s2)": np.zeros_like(time), "v(xdut.s3_b)": np.full_like(time, vdd)}
    assert states(ring, vdd, [period]) == ["1100"], states(ring, vdd, [period])

    # decision equal to count 4 passes, equal to count 5 fails
    values = [1, 0] * 30
    plan["values"] = values
    rises = np.array([(8 * k + 0.3) * period for k in range(1, 4)])
    for shift, expect in ((4, 0), (5, 3)):
        level = np.zeros_like(time)
        for k in range(1, 4):
            level[time >= (8 * k + 0.3) * period - period / 2] = vdd * values[8 * k - 8 + shift]
        wave = {"time": time, "v(decision)": level}
        checked, wrong = decision_errors(wave, vdd, plan, rises, edges)
        assert checked == 3 and wrong == expect, (shift, checked, wrong)

    # bisection from either side of the threshold
    for good, bad in ((100.0, -250.0), (-250.0, 100.0)):
        threshold = -47.3
        works = (lambda x: x > threshold) if good > bad else (lambda x: x < threshold)
        found, _ = boundary(works, good, bad)
        assert abs(found - threshold) <= 1.0, found

    # input charge of a 4 fF ramp, early 100 ps after the edges
    ramp = np.zeros_like(time)
    early = np.zeros_like(time)
    for k in range(40):
        ramp += np.where((time > k * period - 25e-12) & (time < k * period + 25e-12), 4e-15 * vdd / 50e-12, 0.0)
        early = np.where((time >= k * period + 100e-12) & (time < (k + 1) * period + 100e-12), vdd * (k % 2), early)
    wave = {"time": time, "i(vprobe)": ramp, "v(early)": early}
    later = dict(plan, first=2)
    assert abs(input_capacitance_ff(wave, vdd, later, edges) - 4.0) < 0.1
    assert abs(early_delay_ps(wave, vdd, later, edges) - 100.0) < 1.0

    # largest clk_div move and rail distance, with unequal values in both orders
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        level = square(0.24, 4.24)
        level[(time > 1.3 * period) & (time < 1.4 * period)] -= first
        level[(time > 2.3 * period) & (time < 2.4 * period)] -= second
        wave = {"time": time, "v(clk_div)": level}
        assert abs(clk_div_glitch(wave, vdd, plan, edges) - 0.3) < 0.01
        nodes = {f"v(xdut.{n})": np.full_like(time, vdd) for n in NODES}
        nodes["v(xdut.x0)"] = np.full_like(time, vdd - first)
        nodes["v(xdut.y3)"] = np.full_like(time, second)
        nodes["time"] = time
        assert abs(rail_distance(nodes, vdd, plan, edges) - 0.3) < 1e-9

    # worst pick in both orders
    rows = [dict(corner="tt", hold=155.0), dict(corner="ff", hold=143.0)]
    assert worst(rows, "hold")["corner"] == "ff" and worst(rows[::-1], "hold")["corner"] == "ff"

    # missing and garbled inputs must fail
    with tempfile.TemporaryDirectory() as folder:
        garbled = Path(folder) / "divider.txt"
        garbled.write_text("time v(clk)\n0 0\n1e-9 x\n")
        for path in (garbled, Path(folder) / "absent.txt"):
            try:
                measure.read_wrdata(path, ["v(clk)"])
            except ValueError:
                continue
            raise AssertionError(f"{path.name} was accepted")
    try:
        clock_edges({"time": time, "v(clk)": np.zeros_like(time)}, vdd, plan)
    except ValueError:
        pass
    else:
        raise AssertionError("a flat clk was accepted")
    print("divider_check self-test passed")


# COMMANDS

def header_and_vdd(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SystemExit("divider_check: give --header or set SIGNOFF_HEADER")
    try:
        return header, measure.header_vdd(header)
    except ValueError as error:
        raise SystemExit(f"divider_check: {error}")


def one(args, header, vdd, delay, folder, **options):
    text, plan = deck(header, str(args.netlist), 1 / args.freq, delay, **options)
    wave = simulate(text, folder)
    return figures(wave, vdd, plan), wave, plan


def main():
    parser = argparse.ArgumentParser(description="Transistor checks of renquad_divider.")
    parser.add_argument("command", choices=("run", "margin", "illegal", "stopped", "self-test"))
    parser.add_argument("--header")
    parser.add_argument("--netlist", type=Path, default=ROOT / "analog" / "divider.spice")
    parser.add_argument("--freq", type=float, default=800e6)
    parser.add_argument("--duty", type=float, default=0.5, help="high fraction of the clock source")
    parser.add_argument("--state", default="0100")
    parser.add_argument("--reset", choices=("none", "pulse"), default="none")
    parser.add_argument("--folder", type=Path, help="run folder, a new temporary one by default")
    args = parser.parse_args()
    if args.command == "self-test":
        self_test()
        return 0
    header, vdd = header_and_vdd(args)
    args.netlist = args.netlist.resolve()
    folder = args.folder.resolve() if args.folder else Path(tempfile.mkdtemp(prefix="divider_"))

    # port delay of the early path against the clock path, from one run
    probe, _, _ = one(args, header, vdd, EARLY_FIRST_PS, folder / "probe")
    offset = probe["early_delay_ps"] - EARLY_FIRST_PS

    if args.command == "run":
        result, _, _ = one(args, header, vdd, EARLY_FIRST_PS - offset, folder / "run", duty=args.duty)
        result["pass"] = passes(result)
    elif args.command == "stopped":
        # reset released at 5 ns with the clock held low until 30 ns
        result, _, _ = one(args, header, vdd, EARLY_FIRST_PS - offset, folder / "stopped",
                           clock_start=30e-9, release=5e-9)
        result["pass"] = passes(result)
    elif args.command == "margin":
        # Every early edge moves with the source delay, so the port delay is the source delay plus
        # the offset measured above. Timing the edge itself would pick the count-3 to count-4
        # change near the setup boundary.
        period_ps = 1e12 / args.freq
        runs = {}

        def works(delay):
            if delay not in runs:
                result, _, _ = one(args, header, vdd, delay, folder / f"margin_{delay:.2f}")
                runs[delay] = passes(result)
            return runs[delay]
        hold, _ = boundary(works, EARLY_FIRST_PS - offset, -250.0 - offset)
        setup, _ = boundary(works, EARLY_FIRST_PS - offset, period_ps - offset)
        result = dict(earliest_change_ps=hold + offset, latest_arrival_ps=setup + offset,
                      hold_margin_ps=EARLY_FIRST_PS - hold - offset, setup_margin_ps=setup + offset - EARLY_LAST_PS,
                      runs=len(runs) + 1)
    else:
        options = dict(reset=args.reset, start=start_state(args.state, vdd))
        text, plan = deck(header, str(args.netlist), 1 / args.freq, EARLY_FIRST_PS - offset, **options)
        wave = simulate(text, folder / f"illegal_{args.state}_{args.reset}")
        edges = clock_edges(wave, vdd, plan)
        used = [e for e in sorted(edges) if edges[e] + 0.95 * plan["period"] < wave["time"][-1]]
        seen = states(wave, vdd, [plan["clock_start"] - 0.05 * plan["period"]] +
                      [edges[e] + 0.9 * plan["period"] for e in used])
        if args.reset == "none":
            legal = [i for i, s in enumerate(seen) if s in LEGAL]
            first = legal[0] if legal else None
            follows = first is not None and all(b == LEGAL[(LEGAL.index(a) + 1) % 8] if a in LEGAL else False
                                                for a, b in zip(seen[first:], seen[first + 1:]))
            result = dict(states=seen, clocks_to_legal=first, stays_legal=follows)
        else:
            # reset is asserted after edge 3 and released before edge 7
            after = seen[8:16]
            result = dict(states=seen, in_reset=seen[5:8], counts_from_release=after == list(LEGAL))
    print(json.dumps({k: (round(v, 4) if isinstance(v, float) else v) for k, v in result.items()}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
