#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

import duty_check
import line_sweep
import loop_deck
import measure

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = 1.25
EDGE_PS = 50.0
INPUT_COMMON = 0.9
INPUT_SWING = 0.2           # each side, so 0.4 V peak differential
INPUT_OHMS = 50.0
PAD_FF = 20.0               # pad and wire on each receiver input
CONTROL_OHMS = 1000.0       # rst_n and standby sources
CONTROL_EDGE_PS = 100.0
DIV_RST_FF = 15.0           # divider reset gates, the harmonic check's clear and 6 fF of wire
STEP_PS = 25.0              # 50 steps a cycle; widths are judged to 20%, far above its error
FINE_CODE = 32
TIMEOUT_S = 1200

# RESET CASES
# rst_n falls from the power-up state with the clock parked, is held while every node settles, and
# rises; the clock then starts at a delay after the release given in periods.
ASSERT_NS = 0.5
PARKED_NS = 4.0
STARTS = (0.05, 1.5)
PARKINGS = ("high", "low")
# A pulse passing when rst_n falls is cut by design, and S0 passes its tail, so the closed window
# opens this long after the assertion.
GRACE_NS = 1.0
PULSES_AFTER = 3            # whole pulses at tap0 after the opening, the first and its neighbours

# SEQUENCE
OPEN_EDGE = 5               # first pulse on this edge of the sequencer's clock after the release
DIV_RST_EDGE = 2            # div_rst falls just after this edge
WHOLE = (0.8, 1.25)         # pulse width against its neighbours' high time
RAIL = 0.1                  # share of the supply a rail may be left by without a pulse

# Master, slave and latch nodes of the gate set the wrong way round at power-up: every flop's
# master and slave read 0, and both enable latches read open.
FLOPS = range(1, 12)

SPICE_ERROR = re.compile(r"^\s*(error|.*fatal|.*singular matrix|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


class GateError(RuntimeError):
    pass


# WAVEFORM MEASUREMENTS
def intervals(time, values, level):
    """(start, end) of every stretch above level, interpolated; a stretch open at either end of the
    waveform starts at time[0] or ends at None."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise ValueError("time and values must be equal vectors of at least two samples")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(numpy.diff(time) < 0):
        raise ValueError("waveform has a non-finite value or time going backwards")
    above = values > level
    change = numpy.flatnonzero(above[1:] != above[:-1])
    crossing = time[change] + (level - values[change]) * (time[change + 1] - time[change]) / (
        values[change + 1] - values[change])
    found, start = [], time[0] if above[0] else None
    for index, when in zip(change, crossing):
        if above[index + 1]:
            start = when
        else:
            found.append((start, when))
            start = None
    if start is not None:
        found.append((start, None))
    return found


def excursions(time, values, vdd):
    """Start times of excursions that leave a rail by more than RAIL of the supply and come back to it
    without reaching the other rail, which a runt or a dip does and a whole edge does not."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if values.shape != time.shape or not numpy.all(numpy.isfinite(values)):
        raise ValueError("waveform is garbled")
    low, high = RAIL * vdd, (1 - RAIL) * vdd
    found, rail, left = [], None, None
    for when, value in zip(time, values):
        state = "low" if value < low else "high" if value > high else None
        if state is None:
            if rail is not None and left is None:
                left = when
            continue
        if state == rail and left is not None:
            found.append(left)
        rail, left = state, None
    return found


def pulse_checks(time, values, vdd, closed_from, closed_to):
    """Pulses of one output: those above half supply within [closed_from, closed_to), and every
    pulse after closed_to judged against its neighbours.

    Returns (early, bad, widths), where bad counts pulses whose width is outside WHOLE times the
    median of the later pulses and excursions that never cross half supply, and widths lists the
    whole pulses after the opening in order. A stretch still high at the end of the run is left out.
    """
    stretches = intervals(time, values, vdd / 2)
    early = sum(1 for start, end in stretches if start < closed_to and (end is None or end > closed_from))
    after = [(start, end) for start, end in stretches if start >= closed_to and end is not None]
    if len(after) < PULSES_AFTER:
        raise GateError(f"{len(after)} whole pulses after the opening, {PULSES_AFTER} needed")
    widths = numpy.array([end - start for start, end in after])
    reference = float(numpy.median(widths[1:]))
    ratios = widths / reference
    bad = int(numpy.sum((ratios < WHOLE[0]) | (ratios > WHOLE[1])))
    for when in excursions(time, values, vdd):
        if when < closed_from:
            continue
        inside = any(start <= when and (end is None or when <= end) for start, end in stretches)
        if when < closed_to:
            early += 0 if inside else 1
        else:
            bad += 0 if inside else 1
    return early, bad, widths


def edge_after(edges, when):
    """Number, from 1, of the last edge at or before when."""
    return int(numpy.searchsorted(edges, when, side="right"))


def reset_figures(wave, vdd, period):
    """Runts, early pulses and sequence errors of one reset case.

    wave holds time, rst_n, ck (the sequencer's clock), clk_out, tap0, div_rst and rx_en. The closed
    window runs from GRACE_NS after rst_n falls to a quarter period before the sequencer's edge
    OPEN_EDGE after rst_n rises. Every stretch above half supply inside it at clk_out or tap0 counts
    as a runt, as does every pulse after it outside WHOLE. The sequence is wrong when the first
    clk_out pulse is not on edge OPEN_EDGE, div_rst falls other than just after edge DIV_RST_EDGE or
    drops during reset, or rx_en drops.
    """
    time = wave["time"]
    falls = measure.crossings(time, wave["rst_n"], vdd / 2, "fall")
    rises = measure.crossings(time, wave["rst_n"], vdd / 2, "rise")
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise GateError(f"rst_n must fall once and then rise once, found {len(falls)} falls and {len(rises)} rises")
    asserted, released = float(falls[0]), float(rises[0])
    edges = measure.crossings(time, wave["ck"], vdd / 2, "rise")
    edges = edges[edges > released]
    needed = OPEN_EDGE + PULSES_AFTER - 1
    if len(edges) < needed:
        raise GateError(f"{len(edges)} sequencer clock edges after the release, {needed} needed")
    closed_from = asserted + GRACE_NS * 1e-9
    closed_to = edges[OPEN_EDGE - 1] - period / 4
    if closed_from >= released:
        raise GateError("rst_n is released before the closed window opens")

    out = {"runts": 0, "errors": []}
    for name in ("clk_out", "tap0"):
        early, bad, widths = pulse_checks(time, wave[name], vdd, closed_from, closed_to)
        out["runts"] += early + bad
        out[f"{name}_early"], out[f"{name}_bad"] = early, bad
        out[f"{name}_first_ratio"] = float(widths[0] / numpy.median(widths[1:]))

    first = intervals(time, wave["clk_out"], vdd / 2)
    first = [start for start, end in first if start >= closed_to]
    opened = int(numpy.argmin(numpy.abs(edges - first[0]))) + 1
    out["open_edge"] = opened
    if opened != OPEN_EDGE or abs(edges[opened - 1] - first[0]) > period / 4:
        out["errors"].append(f"first clk_out pulse on edge {opened}")

    div_rst = wave["div_rst"]
    during = (time >= closed_from) & (time <= edges[DIV_RST_EDGE - 1])
    if numpy.any(div_rst[during] < vdd / 2):
        out["errors"].append("div_rst low during reset")
    drops = measure.crossings(time, div_rst, vdd / 2, "fall")
    drops = drops[drops > released]
    out["div_rst_edge"] = edge_after(edges, drops[0]) if len(drops) else None
    if out["div_rst_edge"] != DIV_RST_EDGE:
        out["errors"].append(f"div_rst falls after edge {out['div_rst_edge']}")
    if numpy.any(wave["rx_en"][time >= closed_from] < vdd / 2):
        out["errors"].append("rx_en low")
    return out


# RESET DECK
def lock_band(ends, period_ns=PERIOD_NS):
    """Band whose code range in the coarse sweep holds the period nearest its middle."""
    return line_sweep.bands_for(ends, period_ns)[0]


def coarse_ends(header_path, netlist_path, folder):
    """Coarse sweep of the line built from the run's cells, for the band choice. The bench's cells leave
    out the code driver that renquad_line holds, so the sweep runs on the full netlist."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    netlist, _ = full_netlist(netlist_path, folder)
    coarse = line_sweep.coarse_sweep(header_path, netlist, folder)
    print(f"coarse sweep: {coarse['cpu_seconds'] / 60:.2f} CPU minutes", flush=True)
    return line_sweep.coarse_ends(coarse)


def line_head(band, code=FINE_CODE):
    """S0 into tap0 with tap0's own load: its tap load and S1, as renquad_line connects them.

    S1's units are tied where the code driver would hold them (on to ground, parked to the supply)
    and tap0's out buffer holds trim 16. tap90 carries a capacitor for S2 and its tap load, which tap0
    does not see through S1.
    """
    bands = " ".join(f"band_{k}" for k in range(9))
    units = " ".join("0" if k < code else "supply" for k in range(63))
    trims = " ".join("supply" if j == 4 else "0" for j in range(5))
    lines = [f"vband{k} band_{k} 0 {{vdd*{level}}}" for k, level in enumerate(line_sweep.thermometer(band, 9))]
    lines += ["",
              "* LINE TO TAP 0",
              f"xs0 line_in tap0 {bands} 0 supply supply 0 renquad_fixed_stage",
              f"xs1 tap0 tap90 {bands}\n+ {units} supply 0 renquad_stage",
              f"xtl0 tap0 {trims} clk0 det0 aux0 supply 0 renquad_tap_load",
              "ctap90 tap90 0 10f"]
    lines += [f"cload_{node} {node} 0 {line_sweep.LOADS_FF[node]:g}f" for node in ("clk0", "det0", "aux0")]
    return lines + [""]


def power_up_state(vdd):
    nodes = {f"xgate.q{k}_m": 0.0 for k in FLOPS}
    nodes.update({f"xgate.q{k}_s": vdd for k in FLOPS})
    nodes.update({"xgate.open_m": vdd, "xgate.open_l": 0.0, "xgate.rx_off": 0.0})
    return ".ic " + " ".join(f"v({node})={value:g}" for node, value in nodes.items())


def input_pwl(parked, start, stop, period):
    """Receiver input ckp (ns) parked at one level, then a clock whose first transition is at start."""
    low, high = INPUT_COMMON - INPUT_SWING, INPUT_COMMON + INPUT_SWING
    edge = EDGE_PS * 1e-3
    level = high if parked == "high" else low
    points = [f"0 {level:g}"]
    when = start
    while when < stop:
        other = low if level == high else high
        points.append(f"{when:.4f}n {level:g} {when + edge:.4f}n {other:g}")
        level, when = other, when + period / 2
    return "pwl(" + " ".join(points) + ")"


def mirror(pwl_text):
    """ckn for a ckp PWL: the same times about the common mode."""
    words = pwl_text[4:-1].split()
    return "pwl(" + " ".join(word if k % 2 == 0 else f"{2 * INPUT_COMMON - float(word):g}"
                             for k, word in enumerate(words)) + ")"


def control_pwl(steps, vdd):
    """PWL (ns) of a rail-to-rail control that starts at the first level and moves at each (time, level)."""
    edge = CONTROL_EDGE_PS * 1e-3
    level = steps[0][1]
    points = [f"0 {level * vdd:g}"]
    for when, value in steps[1:]:
        points.append(f"{when:.4f}n {level * vdd:g} {when + edge:.4f}n {value * vdd:g}")
        level = value
    return "pwl(" + " ".join(points) + ")"


def reset_case_timing(case, period=PERIOD_NS):
    release = ASSERT_NS + PARKED_NS
    start = release + case["start"] * period
    # The last judged pulse has left tap0 (receiver, gate and S0 take about 0.5 ns), with one period
    # to spare for a release that takes its first edge from the clock rather than from rst_n.
    stop = start + (OPEN_EDGE + PULSES_AFTER - 0.5) * period + 0.8
    return release, start, stop


def front_end_deck(title, paths, ckp, rst_n, standby, band, vectors, data_path, stop, quiet_until=None, state=""):
    """Receiver, gate and the line to tap0, with ckp a PWL (ckn mirrored), rst_n and standby PWLs of
    the controls, and restart low."""
    header_path, netlist_path = paths
    lines = [f"* {title}",
             f".include {header_path}",
             f".include {netlist_path}",
             "",
             "* SUPPLY",
             "vsupply supply 0 {vdd}",
             "",
             "* FORWARDED CLOCK",
             f"vsrcp srcp 0 {ckp}",
             f"vsrcn srcn 0 {mirror(ckp)}",
             f"rsrcp srcp ckp {INPUT_OHMS:g}",
             f"rsrcn srcn ckn {INPUT_OHMS:g}",
             f"cpadp ckp 0 {PAD_FF:g}f",
             f"cpadn ckn 0 {PAD_FF:g}f",
             "",
             "* CONTROLS",
             f"vrst rst_source 0 {rst_n}",
             f"rrst rst_source rst_n {CONTROL_OHMS:g}",
             f"vstandby standby_source 0 {standby}",
             f"rstandby standby_source standby {CONTROL_OHMS:g}",
             "vrestart restart 0 0",
             "",
             "* FRONT END",
             "xreceiver ckp ckn rx_en rx_out supply 0 renquad_receiver",
             "xgate rx_out standby rst_n restart line_in rx_en div_rst supply 0 renquad_gate",
             "cw_rx rx_out 0 4f",
             "cw_line line_in 0 3f",
             f"cdiv_rst div_rst 0 {DIV_RST_FF:g}f",
             "",
             "* CODES"]
    lines += line_head(band)
    if state:
        lines.append(state)
    lines += [".option klu method=trap bypass=0",
              f".tran {STEP_PS:g}p {stop * 1e-9:.6g}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors)]
    if quiet_until is None:
        lines.append("run")
    else:
        # Nothing moves while the clock is parked, so the step is left to the truncation error
        # there. ngspice reads nostepsizelimit again on resume, and the step is then capped at
        # tstep. The pause must be deleted before the resume. The transient is a .tran card, since a
        # tran command here runs to its end at once and the later pause is ignored.
        lines += ["set nostepsizelimit",
                  f"stop when time > {quiet_until * 1e-9:.6g}",
                  "run",
                  "unset nostepsizelimit",
                  "delete all",
                  "resume"]
    lines += ["rusage all",
              f"wrdata {data_path} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def reset_deck(header_path, netlist_path, case, vdd, data_path):
    release, start, stop = reset_case_timing(case)
    return front_end_deck(f"gate reset with the clock parked {case['parked']}, started {case['start']:g} periods "
                          f"after the release", (header_path, netlist_path),
                          input_pwl(case["parked"], start, stop, PERIOD_NS),
                          control_pwl([(0, 1), (ASSERT_NS, 0), (release, 1)], vdd), "0", case["band"],
                          RESET_VECTORS, data_path, stop, quiet_until=release - 0.2, state=power_up_state(vdd))


# WAKE RUN
# Standby raised at two phases of a running clock and dropped again once the receiver is off, on
# the same front end, to show that the sequence timing of the entry and the wake is kept.
WAKE_RELEASE_NS = 2.0
WAKE_ENTRY_PERIODS = 12     # clock periods from the start to the standby rise
WAKE_PHASES = (0.1, 0.6)    # of a period after a source rising edge
WAKE_HELD_PERIODS = 20
WAKE_AFTER_PERIODS = 16
WAKE_VECTORS = ["v(standby)", "v(rx_out)", "v(xgate.q1)", "v(line_in)", "v(tap0)", "v(div_rst)", "v(rx_en)"]
WAKE_NAMES = ("standby", "clk", "q1", "clk_out", "tap0", "div_rst", "rx_en")


def wake_deck(header_path, netlist_path, band, vdd, phase, data_path):
    period = PERIOD_NS
    entry = CLOCK_START_NS + (WAKE_ENTRY_PERIODS + phase) * period
    leave = entry + WAKE_HELD_PERIODS * period
    stop = leave + WAKE_AFTER_PERIODS * period
    return front_end_deck(f"gate entry and wake, standby {phase:g} periods after a source edge",
                          (header_path, netlist_path), input_pwl("low", CLOCK_START_NS, stop, period),
                          control_pwl([(0, 0), (WAKE_RELEASE_NS, 1)], vdd),
                          control_pwl([(0, 0), (entry, 1), (leave, 0)], vdd), band,
                          WAKE_VECTORS, data_path, stop)


def run_wake(header_path, netlist_path, folder, corner_name, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band = lock_band(coarse_ends(header_path, netlist_path, folder / "line"))
    results = []
    for phase in WAKE_PHASES:
        stem = f"wake_{corner_name}_{round(phase * 100):03d}"
        simulate(folder, stem, wake_deck(os.path.abspath(header_path), os.path.abspath(netlist_path), band, vdd,
                                         phase, f"{stem}.txt"), header_path)
        wave = read_wave(folder / f"{stem}.txt", WAKE_VECTORS, WAKE_NAMES)
        result = sequence_figures(wave, vdd, "standby")
        time = wave["time"]
        result["rx_en_off"] = bool(numpy.any(wave["rx_en"][time > result["marks"]["up"]] < vdd / 2))
        results.append(result | {"phase": phase})
    return results


RESET_VECTORS = ["v(rst_n)", "v(rx_out)", "v(xgate.ck)", "v(line_in)", "v(tap0)", "v(div_rst)", "v(rx_en)"]
RESET_NAMES = ("rst_n", "clk", "ck", "clk_out", "tap0", "div_rst", "rx_en")


def read_wave(path, vectors, names):
    try:
        data = measure.read_wrdata(path, vectors)
    except ValueError as error:
        raise GateError(str(error))
    wave = {"time": data["time"]}
    wave.update({name: data[vector] for vector, name in zip(vectors, names)})
    return wave


def simulate(folder, stem, text, header_path):
    """Write stem.sp in folder and run it; stem.log keeps the output. Any ngspice error fails."""
    folder = Path(folder)
    (folder / f"{stem}.sp").write_text(text)
    for old in folder.glob(f"{stem}.txt"):
        old.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=line_sweep.environment(header_path))
    except subprocess.TimeoutExpired:
        raise GateError(f"ngspice on {stem}.sp ran past {TIMEOUT_S} s")
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    error = SPICE_ERROR.search(log)
    if done.returncode != 0 or error:
        raise GateError(f"ngspice failed on {stem}.sp (exit {done.returncode}): "
                        f"{error.group(0).strip() if error else 'see the log'}")


def reset_cases(corner_name, band):
    return [{"corner": corner_name, "band": band, "parked": parked, "start": start}
            for parked in PARKINGS for start in STARTS]


def run_reset(header_path, netlist_path, folder, corner_name, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band = lock_band(coarse_ends(header_path, netlist_path, folder / "line"))
    results = []
    for case in reset_cases(corner_name, band):
        stem = f"reset_{case['parked']}_{round(case['start'] * 100):03d}"
        simulate(folder, stem, reset_deck(os.path.abspath(header_path), os.path.abspath(netlist_path), case, vdd,
                                          f"{stem}.txt"), header_path)
        wave = read_wave(folder / f"{stem}.txt", RESET_VECTORS, RESET_NAMES)
        results.append(case | reset_figures(wave, vdd, PERIOD_NS * 1e-9))
    return results


# RESTART RUN
# The gate, the whole line at the corner's 800 MHz lock point, the divider and the harmonic check,
# clocked through a source impedance. rst_n clears everything first. One source pulse is left out,
# and later one narrow pulse in a low phase reaches tap0 and dies in the line before tap360, so the
# check counts an edge that never arrives. A restart request stands in for the logic: it rises
# LOGIC_DELAY_NS after the first clk_div edge at which one_period reads low and falls LOGIC_DELAY_NS
# after div_rst rises, through two inverters.
RESTART_STEP_PS = 25.0
CLOCK_START_NS = 0.5
RESET_LOW_NS = 2.5
SKIP_PULSE = 12
RUNT_PULSE = 17
# Widths that set the check wrong at each corner's lock point, from sweeps of 120 to 360 ps. At ss
# only 220 to 230 ps did; wider pulses reach tap360 merged with both neighbours, which keeps the
# count even.
RUNT_PS = {"tt": 200.0, "ss": 225.0, "ff": 160.0}
LOGIC_DELAY_NS = 0.2
RESTART_TRIES = 4
AFTER_DIV_RST = 14          # periods run after div_rst rises
MAX_STOP_NS = 120.0
DRAIN_EDGES = 8
READ = 0.9                  # share of a period from a falling edge of aux0 to the read of one_period
RESTART_VECTORS = ["v(clk)", "v(line_in)", "v(xline.tap0)", "v(aux0)", "v(aux360)", "v(div_rst)", "v(restart)",
                   "v(xgate.q1)", "v(clk_div)", "v(one_period)", "v(rx_en)", "v(rst_n)"]
RESTART_NAMES = ("clk", "clk_out", "tap0", "aux0", "aux360", "div_rst", "restart", "q1", "clk_div", "one_period",
                 "rx_en", "rst_n")
EXTRA_CELLS = {"renquad_code_driver": "code_driver.spice", "renquad_divider": "divider.spice",
               "renquad_harmonic": "harmonic.spice"}


def source_pulses(corner_name, stop_ns, period=PERIOD_NS):
    """(rise, width) in ns of the gate's input: a 50% clock with SKIP_PULSE left out and a narrow
    pulse in the middle of the low phase after RUNT_PULSE."""
    found, index = [], 0
    while CLOCK_START_NS + index * period < stop_ns:
        if index != SKIP_PULSE:
            found.append((CLOCK_START_NS + index * period, period / 2))
        if index == RUNT_PULSE:
            width = RUNT_PS[corner_name] * 1e-3
            found.append((CLOCK_START_NS + (index + 0.75) * period - width / 2, width))
        index += 1
    return found


def clock_pwl(pulses, vdd):
    edge = EDGE_PS * 1e-3
    points = ["0 0"]
    for rise, width in pulses:
        points.append(f"{rise - edge / 2:.4f}n 0 {rise + edge / 2:.4f}n {vdd:g} "
                      f"{rise + width - edge / 2:.4f}n {vdd:g} {rise + width + edge / 2:.4f}n 0")
    return "pwl(" + "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4)) + ")"


def restart_deck(header_path, netlist_path, corner_name, vdd, band, code, data_path):
    period = PERIOD_NS
    half = vdd / 2
    lines = [f"* gate restart at band {band} code {code}",
             f".include {header_path}",
             f".include {netlist_path}",
             f".include {ROOT / 'analog' / 'line.spice'}",
             "",
             "* SUPPLY",
             "vsupply supply 0 {vdd}",
             "",
             "* CLOCK INTO THE GATE",
             f"vclock source 0 {clock_pwl(source_pulses(corner_name, MAX_STOP_NS), vdd)}",
             f"rsource source clk {line_sweep.SOURCE_OHMS:g}",
             "cw_rx clk 0 4f",
             "",
             "* CONTROLS",
             f"vrst rst_source 0 {control_pwl([(0, 0), (RESET_LOW_NS, 1)], vdd)}",
             f"rrst rst_source rst_n {CONTROL_OHMS:g}",
             "vstandby standby 0 0",
             "",
             "* RESTART REQUEST",
             f"vrequest request 0 pulse(0 {vdd:g} {2 * MAX_STOP_NS:g}n 50p 50p 1n {4 * MAX_STOP_NS:g}n)",
             "xrequest_n1 request_b request 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
             "xrequest_p1 request_b request supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
             "xrequest_n2 restart request_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
             "xrequest_p2 restart request_b supply supply sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
             "cw_restart restart 0 6f",
             "",
             "* GATE",
             "xgate clk standby rst_n restart line_in rx_en div_rst supply 0 renquad_gate",
             "cw_line line_in 0 3f",
             "crx_en rx_en 0 15f",
             "",
             "* CODES"]
    lines += [f"vband{k} band_{k} 0 {{vdd*{level}}}" for k, level in enumerate(line_sweep.thermometer(band, 9))]
    lines += [f"vfine{k} fine_{k} 0 {{vdd*{level}}}" for k, level in enumerate(line_sweep.thermometer(code, 63))]
    lines += [line for line in line_sweep.line_with_loads() if not line.startswith("cload_aux")]
    lines += ["* DIVIDER AND HARMONIC CHECK",
              "xdivider aux0 div_rst 0 clk_div decision supply 0 renquad_divider",
              "xharmonic aux0 aux360 div_rst one_period supply 0 renquad_harmonic",
              "cw_aux0 aux0 0 4f",
              "cw_aux360 aux360 0 4f",
              "cw_div clk_div 0 8f",
              "cw_decision decision 0 5f",
              "cw_div_rst div_rst 0 6f",
              "cw_one_period one_period 0 10f",
              "",
              ".option klu method=trap bypass=0",
              f".tran {RESTART_STEP_PS:g}p {MAX_STOP_NS * 1e-9:.6g}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "save " + " ".join(RESTART_VECTORS),
              f"stop when time > {(CLOCK_START_NS + (RUNT_PULSE + 2) * period) * 1e-9:.6g}",
              "run",
              "delete all",
              "let tries = 0",
              f"while tries < {RESTART_TRIES}",
              f"stop when v(clk_div) < {half:.4g}",
              "resume",
              "delete all",
              f"stop when v(clk_div) > {half:.4g}",
              "resume",
              "delete all",
              "let tries = tries + 1",
              "let last = length(time) - 1",
              f"if v(one_period)[last] < {half:.4g}",
              "break",
              "end",
              "end",
              f"let raise = time[length(time) - 1] + {LOGIC_DELAY_NS:g}e-9",
              f"alter @vrequest[pulse] = [ 0 {vdd:g} $&raise 5e-11 5e-11 1e-06 2e-06 ]",
              f"stop when v(div_rst) > {half:.4g}",
              "resume",
              "delete all",
              "let up = time[length(time) - 1]",
              f"let width = up + {LOGIC_DELAY_NS:g}e-9 - raise",
              f"alter @vrequest[pulse] = [ 0 {vdd:g} $&raise 5e-11 5e-11 $&width 2e-06 ]",
              f"let finish = up + {AFTER_DIV_RST * period:g}e-9",
              "stop when time > $&finish",
              "resume",
              "delete all",
              "print raise up finish > restart.txt",
              "rusage all",
              f"wrdata {data_path} " + " ".join(RESTART_VECTORS),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def one_period_reads(wave, vdd, period):
    """(time, value) of one_period READ periods after every falling edge of aux0, value 1 or 0."""
    time = wave["time"]
    falls = measure.crossings(time, wave["aux0"], vdd / 2, "fall") + READ * period
    falls = falls[falls <= time[-1]]
    return [(float(when), int(numpy.interp(when, time, wave["one_period"]) > vdd / 2)) for when in falls]


def nearest(edges, when):
    return int(numpy.argmin(numpy.abs(edges - when)))


def sequence_figures(wave, vdd, request="restart"):
    """Edge counts of one request (restart or standby) and its release, with the pulses around them.

    Edges are the gate's clk rising edges. Edge 1 of the request is the one after which q1 rises
    first once the request is high, and edge 1 of the release the one after which q1 falls first
    once it is low again. A clk_out pulse belongs to the nearest edge. cut_pulses counts pulses at
    clk_out and tap0 from the request on that are not whole against the median.
    """
    time = wave["time"]
    edges = measure.crossings(time, wave["clk"], vdd / 2, "rise")
    up = measure.crossings(time, wave[request], vdd / 2, "rise")
    down = measure.crossings(time, wave[request], vdd / 2, "fall")
    if len(up) != 1 or len(down) != 1 or not up[0] < down[0]:
        raise GateError(f"{request} must rise once and fall once, found {len(up)} rises and {len(down)} falls")
    q1_up = measure.crossings(time, wave["q1"], vdd / 2, "rise")
    q1_down = measure.crossings(time, wave["q1"], vdd / 2, "fall")
    q1_up, q1_down = q1_up[q1_up > up[0]], q1_down[q1_down > down[0]]
    rst_up = measure.crossings(time, wave["div_rst"], vdd / 2, "rise")
    rst_down = measure.crossings(time, wave["div_rst"], vdd / 2, "fall")
    rst_up, rst_down = rst_up[rst_up > up[0]], rst_down[rst_down > down[0]]
    if not (len(q1_up) and len(q1_down) and len(rst_up) and len(rst_down)):
        raise GateError(f"q1 or div_rst did not follow the {request} request")
    request = edge_after(edges, q1_up[0])
    release = edge_after(edges, q1_down[0])
    pulses = [(start, end) for start, end in intervals(time, wave["clk_out"], vdd / 2) if end is not None]
    before = [start for start, _ in pulses if up[0] < start < rst_up[0]]
    after = [start for start, _ in pulses if start > rst_down[0]]
    if not after:
        raise GateError("the gate did not reopen")
    out = {"request_edge": 1,
           "last_pulse_edge": nearest(edges, before[-1]) + 2 - request if before else None,
           "div_rst_rise_edge": edge_after(edges, rst_up[0]) + 1 - request,
           "release_edge": 1,
           "div_rst_fall_edge": edge_after(edges, rst_down[0]) + 1 - release,
           "first_pulse_edge": nearest(edges, after[0]) + 2 - release}
    out["closed_edges"] = out["div_rst_rise_edge"] - (out["last_pulse_edge"] or 0)
    out["div_rst_high_ns"] = float(rst_down[0] - rst_up[0]) * 1e9

    # pulses from the request on, at the gate output and at tap0
    out["cut_pulses"] = 0
    for name in ("clk_out", "tap0"):
        _, bad, _ = pulse_checks(time, wave[name], vdd, up[0], up[0])
        out["cut_pulses"] += bad
    reopen = [start for start, end in intervals(time, wave["tap0"], vdd / 2) if start > rst_down[0] and end is not None]
    widths = [end - start for start, end in intervals(time, wave["tap0"], vdd / 2)
              if start > rst_down[0] and end is not None]
    if len(widths) < PULSES_AFTER:
        raise GateError(f"{len(widths)} whole pulses at tap0 after the reopening, {PULSES_AFTER} needed")
    out["first_tap0_ratio"] = float(widths[0] / numpy.median(widths[1:]))
    out["first_tap0_whole"] = WHOLE[0] <= out["first_tap0_ratio"] <= WHOLE[1]
    out["marks"] = {"up": float(up[0]), "down": float(down[0]), "reopen": float(reopen[0]),
                    "div_rst_rise": float(rst_up[0])}
    return out


def restart_figures(wave, vdd, period, skip, runt):
    """Edge counts and checks of one restart run; skip and runt are the source times (s) of the left
    out pulse and of the narrow one. The check is clear when every read after the refilled line is
    high."""
    out = sequence_figures(wave, vdd, "restart")
    up, reopen, rst_up = out["marks"]["up"], out["marks"]["reopen"], out["marks"]["div_rst_rise"]
    time = wave["time"]
    reads = one_period_reads(wave, vdd, period)
    arrivals = measure.crossings(time, wave["aux360"], vdd / 2, "rise")
    refilled = arrivals[arrivals > reopen]
    if len(refilled) < 2:
        raise GateError("tap360 saw fewer than two pulses after the reopening")
    out["reads_before_skip"] = [value for when, value in reads if when < skip]
    out["reads_after_skip"] = [value for when, value in reads if skip + 2 * period < when < runt]
    out["reads_after_runt"] = [value for when, value in reads if runt + period < when < rst_up]
    out["reads_after_reopening"] = [value for when, value in reads if when > refilled[1]]
    # One low read is a narrow pulse still in flight; the check holds two periods only when every
    # read from the first low one up to the drain is low.
    held = out["reads_after_runt"][out["reads_after_runt"].index(0):] if 0 in out["reads_after_runt"] else []
    out["two_periods_read"] = len(held) >= 2 and not any(held)
    out["check_clear"] = bool(out["reads_after_reopening"]) and all(out["reads_after_reopening"])
    out["rx_en_low"] = bool(numpy.any(wave["rx_en"][time > up] < vdd / 2))
    return out


def lock_code(header_path, netlist_path, folder, corner_name):
    """Band and fine code of the 800 MHz lock point, from the duty bench's short sweep of the two bands
    whose code range in the coarse sweep holds the period nearest its middle."""
    ends = coarse_ends(header_path, netlist_path, folder)
    bands = line_sweep.bands_for(ends, PERIOD_NS, duty_check.LOCK_BANDS)
    table = line_sweep.sweep(header_path, netlist_path, folder, corner_name, bands=sorted(bands), ends=ends, jobs=1,
                             codes=duty_check.LOCK_CODES, step_ps=duty_check.STEP_PS, bypass=True)
    line_sweep.write_table(table, Path(folder) / "line_table.csv")
    return loop_deck.lock_point(table["band"], table["code"], table["delay_ns"], PERIOD_NS)


def full_netlist(netlist_path, folder):
    """The run's netlist with the leaf cells that this run needs and the bench's cells leave out."""
    text = Path(netlist_path).read_text()
    added = [name for name in EXTRA_CELLS if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M)]
    path = Path(folder) / "cells_restart.spice"
    path.write_text(text + "".join(f"\n.include {ROOT / 'analog' / EXTRA_CELLS[name]}\n" for name in added))
    return path, added


def run_restart(header_path, netlist_path, folder, corner_name, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, added = full_netlist(netlist_path, folder)
    band, code = lock_code(header_path, netlist, folder / "line", corner_name)
    stem = f"restart_{corner_name}"
    simulate(folder, stem, restart_deck(os.path.abspath(header_path), netlist.resolve(), corner_name, vdd, band, code,
                                        f"{stem}.txt"), header_path)
    marks = loop_deck.read_marks(folder / "restart.txt", ("raise", "up", "finish"), "the restart")
    wave = read_wave(folder / f"{stem}.txt", RESTART_VECTORS, RESTART_NAMES)
    if wave["time"][-1] < marks["finish"] * (1 - 1e-6):
        raise GateError("the run ended before its finish")
    skip = (CLOCK_START_NS + SKIP_PULSE * PERIOD_NS) * 1e-9
    runt = (CLOCK_START_NS + (RUNT_PULSE + 0.75) * PERIOD_NS) * 1e-9
    out = restart_figures(wave, vdd, PERIOD_NS * 1e-9, skip, runt)
    out |= {"band": band, "code": code, "added_cells": added, "runt_ps": RUNT_PS[corner_name]}
    return out


def restart_main():
    env = environment()
    folder = Path(env["dir"])
    try:
        result = run_restart(env["header"], env["netlist"], folder / "restart", env["corner"], float(env["vdd"]))
    except (ValueError, RuntimeError) as error:
        print(f"gate_check restart: failed after {line_sweep.cpu_minutes():.1f} CPU minutes: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name != "marks":
            print(f"restart {name}: {value:.4g}" if isinstance(value, float) else f"restart {name}: {value}", flush=True)
    checks = {"two_periods_read": result["two_periods_read"],
              "closed_edges_at_least_8": result["closed_edges"] >= DRAIN_EDGES,
              "no_cut_pulses": result["cut_pulses"] == 0,
              "check_clear": result["check_clear"],
              "first_tap0_whole": result["first_tap0_whole"],
              "rx_en_high": not result["rx_en_low"]}
    for name, passed in checks.items():
        print(f"restart check {name}: {'pass' if passed else 'miss'}", flush=True)
    print(f"restart_misses = {sum(not passed for passed in checks.values())}", flush=True)
    print(f"cpu_minutes = {line_sweep.cpu_minutes():.4g}  $ min", flush=True)
    return 0


def wake_main():
    env = environment()
    folder = Path(env["dir"])
    try:
        results = run_wake(env["header"], env["netlist"], folder / "wake", env["corner"], float(env["vdd"]))
    except (ValueError, RuntimeError) as error:
        print(f"gate_check wake: failed after {line_sweep.cpu_minutes():.1f} CPU minutes: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"wake case standby {result['phase']:g} periods after a source edge: last pulse on edge "
              f"{result['last_pulse_edge']}, div_rst rises after edge {result['div_rst_rise_edge']}, "
              f"{result['closed_edges']} closed edges; after standby falls div_rst falls after edge "
              f"{result['div_rst_fall_edge']} and the first pulse passes on edge {result['first_pulse_edge']} at "
              f"{result['first_tap0_ratio']:.3f} of its neighbours at tap0; {result['cut_pulses']} cut pulses; "
              f"rx_en {'fell' if result['rx_en_off'] else 'stayed high'}", flush=True)
    print(f"cpu_minutes = {line_sweep.cpu_minutes():.4g}  $ min", flush=True)
    return 0


# BENCH
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"gate_check: {', '.join(missing)} not set; run it through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def bench():
    env = environment()
    folder = Path(env["dir"])
    try:
        results = run_reset(env["header"], env["netlist"], folder / "reset", env["corner"], float(env["vdd"]))
    except (ValueError, RuntimeError) as error:
        print(f"gate_check: failed after {line_sweep.cpu_minutes():.1f} CPU minutes: {error}", file=sys.stderr)
        return 1
    for case in results:
        print(f"reset case parked {case['parked']}, started {case['start']:g} periods after the release: "
              f"clk_out {case['clk_out_early']} early and {case['clk_out_bad']} not whole, "
              f"tap0 {case['tap0_early']} early and {case['tap0_bad']} not whole, "
              f"first pulse on edge {case['open_edge']} at {case['tap0_first_ratio']:.3f} of its neighbours at tap0, "
              f"div_rst falls after edge {case['div_rst_edge']}"
              + ("; " + ", ".join(case["errors"]) if case["errors"] else ""), flush=True)
    print(f"runt_pulses = {sum(case['runts'] for case in results)}  $ pulses", flush=True)
    print(f"sequence_errors = {sum(len(case['errors']) for case in results)}", flush=True)
    print(f"cpu_minutes = {line_sweep.cpu_minutes():.4g}  $ min", flush=True)
    return 0


def main():
    # A make target sets the run to record the restart and the wake. Sign-off leaves it unset, and
    # those runs print no runt_pulses, so the row fails there.
    runs = {"reset": bench, "restart": restart_main, "wake": wake_main}
    run = os.environ.get("RENQUAD_GATE_RUN", "reset")
    if run not in runs:
        raise SystemExit(f"gate_check: RENQUAD_GATE_RUN={run} is not one of {', '.join(runs)}")
    return runs[run]()


if __name__ == "__main__":
    sys.exit(main())
