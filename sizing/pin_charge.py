import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "benches"))
import measure  # noqa: E402

PERIOD_NS = 1.25
SOURCE_EDGE_PS = 50.0
SOURCE_OHMS = 1000.0
START_NS = 0.5
WARMUP_PERIODS = 8  # the divider leaves any power-up state within five clocks
MEASURED_PERIODS = 8  # one whole divider frame
STEP_PS = 1.0
DATA_LAG_PS = 10.0  # det360 a little late, so the detector always resolves the same way
TAP_OUT_FF = 25.0
GUARD_PS = 20.0  # window opens this long before the source edge

# PINS
# The measured pin hangs on pin_node behind the probe. Every other input of the block comes from
# its own tap-load buffer at the timing it has in the loop.
PINS = {
    "detector_clk": {"buffer": "det", "block": "xdut pin_node second early vdd 0 renquad_detector",
                     "second": "det", "loads": ["cearly early 0 3f"], "lag": DATA_LAG_PS},
    "detector_data": {"buffer": "det", "block": "xdut second pin_node early vdd 0 renquad_detector",
                      "second": "det", "loads": ["cearly early 0 3f"], "lag": -DATA_LAG_PS},
    "divider_clk": {"buffer": "aux", "block": "xdut pin_node rst early clk_div decision vdd 0 renquad_divider",
                    "loads": ["vrst rst 0 0", "vearly early 0 0", "cclk_div clk_div 0 20f", "cdecision decision 0 5f"]},
    "harmonic_first": {"buffer": "aux", "block": "xdut pin_node second clr one_period vdd 0 renquad_harmonic",
                       "second": "aux", "loads": ["vclr clr 0 0", "cone one_period 0 10f"]},
    "harmonic_last": {"buffer": "aux", "block": "xdut second pin_node clr one_period vdd 0 renquad_harmonic",
                      "second": "aux", "loads": ["vclr clr 0 0", "cone one_period 0 10f"]},
    "aux0": {"buffer": "aux", "block": "xdivider pin_node rst early clk_div decision vdd 0 renquad_divider",
             "loads": ["vrst rst 0 0", "vearly early 0 0", "cclk_div clk_div 0 20f", "cdecision decision 0 5f",
                       "xharmonic pin_node second rst one_period vdd 0 renquad_harmonic", "cone one_period 0 10f",
                       "croute pin_node 0 4f"],
             "second": "aux"},
}
# aux0 is the whole load of tap0's aux buffer in the core, route included. aux360 in the core drives
# the last pin of the check, its route and the line's own dummy, and is assembled in targets_of().

DUMMY_PORTS = {"det90": "det", "det180": "det", "det270": "det", "aux90": "aux", "aux180": "aux", "aux270": "aux",
               "aux360": "aux", "out360": "out"}


def device_nodes(fields):
    """Positions of the node tokens of a device line (subcircuit instance or capacitor)."""
    if fields[0][0] == "c":
        return [1, 2]
    models = [i for i, field in enumerate(fields) if field.startswith("sky130_")]
    if not models:
        raise ValueError("no model on device line: %s" % " ".join(fields))
    return list(range(1, models[0]))


def dummies(line_path):
    """Dummy port loads of the line, as targets whose devices sit on pin_node in place of their port."""
    found = {}
    inside = False
    for raw in Path(line_path).read_text().splitlines():
        if raw.startswith("* DUMMY PORT LOADS"):
            inside = True
            continue
        if not inside or not raw.strip() or raw.startswith("*"):
            continue
        if raw.startswith("."):
            break
        fields = raw.split("$")[0].split()
        nodes = device_nodes(fields)
        owners = {port for i in nodes for port in DUMMY_PORTS
                  if fields[i] == port or fields[i].startswith(port + "_")}
        if len(owners) != 1:
            raise ValueError("dummy line belongs to %s: %s" % (sorted(owners) or "no port", raw))
        port = owners.pop()
        for i in nodes:
            fields[i] = {port: "pin_node", "vss": "0"}.get(fields[i], fields[i])
        target = found.setdefault(port, {"buffer": DUMMY_PORTS[port], "block": "", "loads": []})
        target["loads"].append(" ".join(fields))
    if not found:
        raise ValueError("no dummy port loads found in %s" % line_path)
    return found


def targets_of(line_path):
    """Every pin, every dummy and aux360's load in the core."""
    targets = dict(PINS)
    targets.update({"dummy_" + port: target for port, target in dummies(line_path).items()})
    if "dummy_aux360" in targets:
        core = {"buffer": "aux", "block": "xharmonic second pin_node 0 one_period vdd 0 renquad_harmonic",
                "second": "aux", "loads": ["cone one_period 0 10f", "croute pin_node 0 4f"]}
        core["loads"] += targets["dummy_aux360"]["loads"]
        targets["aux360"] = core
    return targets


def windows(kind):
    """Start and stop times (s) of the measured rising or falling windows."""
    period = PERIOD_NS * 1e-9
    first = START_NS * 1e-9 + WARMUP_PERIODS * period + (0.5 * period if kind == "fall" else 0.0)
    return [(first + n * period - GUARD_PS * 1e-12, first + n * period + 0.5 * period - GUARD_PS * 1e-12)
            for n in range(MEASURED_PERIODS)]


def source(name, node, lag_ps=0.0):
    edge = SOURCE_EDGE_PS * 1e-3
    points = ["0 0"]
    for n in range(WARMUP_PERIODS + MEASURED_PERIODS + 1):
        rise = START_NS + n * PERIOD_NS + lag_ps * 1e-3
        fall = rise + 0.5 * PERIOD_NS
        points.append("%.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0" % (rise, rise + edge, fall, fall + edge))
    return ["v%s %s_source 0 pwl(%s)" % (name, name, " ".join(points)),
            "r%s %s_source %s %g" % (name, name, node, SOURCE_OHMS)]


def tap_load(name, tap, buffer, output):
    """One tap load on tap at trim 16, with output taken from its buffer and the other two outputs loaded as in
    the line."""
    ports = {"out": "%s_out" % name, "det": "%s_det" % name, "aux": "%s_aux" % name}
    ports[buffer] = output
    lines = ["x%s %s 0 0 0 0 vdd %s %s %s vdd 0 renquad_tap_load" % (name, tap, ports["out"], ports["det"], ports["aux"]),
             "c%s_out %s 0 %gf" % (name, ports["out"], TAP_OUT_FF)]
    for other in ("det", "aux"):
        if other != buffer:
            lines.append("c%s_%s %s 0 10f" % (name, other, ports[other]))
    return lines


def deck(header, includes, target, data_path):
    """Deck that drives target's pin from a tap-load buffer and writes the probe current."""
    period = PERIOD_NS * 1e-9
    stop = START_NS * 1e-9 + (WARMUP_PERIODS + MEASURED_PERIODS + 0.5) * period
    lines = ["* pin charge", ".include %s" % header] + [".include %s" % path for path in includes]
    lines += ["", "* SUPPLY AND CLOCK", "vsupply vdd 0 {vdd}"] + source("clock", "tap")
    lines += ["", "* MEASURED PIN"] + tap_load("first", "tap", target["buffer"], "buffered")
    lines += ["vprobe buffered pin_node 0"]
    if "second" in target:
        lines += ["", "* OTHER INPUT"]
        if target.get("lag"):
            lines += source("late", "late_tap", target["lag"]) + tap_load("other", "late_tap", target["second"], "second")
        else:
            lines += tap_load("other", "tap", target["second"], "second")
    lines += ["", "* BLOCK"] + ([target["block"]] if target["block"] else []) + target["loads"]
    lines += ["", ".option method=trap",
              ".control",
              "save i(vprobe) v(pin_node)",
              "tran %gp %.6gn 0 %gp" % (STEP_PS, stop * 1e9, STEP_PS),
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata %s i(vprobe) v(pin_node)" % data_path,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def edge_charges(time, current, kind):
    """Charge (C) into the pin in each measured window of one edge kind."""
    result = []
    for start, stop in windows(kind):
        if time[0] > start or time[-1] < stop:
            raise ValueError("the waveform does not cover %.4g s to %.4g s" % (start, stop))
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise ValueError("fewer than 10 samples from %.4g s to %.4g s" % (start, stop))
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        result.append(float(np.trapezoid(values, grid)))
    return result


def capacitance(data_path, vdd):
    """Equivalent capacitance (fF) per rising and per falling edge, from a probe waveform file."""
    wave = measure.read_wrdata(data_path, ["i(vprobe)", "v(pin_node)"])
    time, current, voltage = wave["time"], wave["i(vprobe)"], wave["v(pin_node)"]
    for start, stop in windows("rise"):
        if np.interp(start, time, voltage) > 0.1 * vdd or np.interp(stop, time, voltage) < 0.9 * vdd:
            raise ValueError("%s: the pin does not rise from 0 to vdd between %.4g s and %.4g s" % (data_path, start, stop))
    for start, stop in windows("fall"):
        if np.interp(start, time, voltage) < 0.9 * vdd or np.interp(stop, time, voltage) > 0.1 * vdd:
            raise ValueError("%s: the pin does not fall from vdd to 0 between %.4g s and %.4g s" % (data_path, start, stop))
    rise = np.array(edge_charges(time, current, "rise")) / vdd * 1e15
    fall = -np.array(edge_charges(time, current, "fall")) / vdd * 1e15
    return {"rise_ff": round(float(rise.mean()), 2), "fall_ff": round(float(fall.mean()), 2),
            "rise_spread_ff": round(float(rise.max() - rise.min()), 2)}


def run(header, includes, name, target, folder):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pin.sp").write_text(deck(header, includes, target, "pin.txt"))
    done = subprocess.run(["ngspice", "-b", "pin.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "pin.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError("ngspice failed on %s, see %s" % (name, folder / "pin.log"))
    return capacitance(folder / "pin.txt", measure.header_vdd(header))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cells of the tap load, detector, divider and harmonic check")
    parser.add_argument("--line", default=str(REPOSITORY / "analog" / "line.spice"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--only", nargs="*", help="pin or dummy names")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.folder):
        raise SystemExit("pin_charge: give --header, --netlist and --folder, or run under signoff")

    targets = targets_of(args.line)
    names = args.only or list(targets)
    for name in names:
        if name not in targets:
            raise SystemExit("pin_charge: no pin or dummy called %s" % name)
        result = run(args.header, [args.netlist], name, targets[name], args.folder)
        for key, value in result.items():
            print("%s_%s = %g" % (name, key, value))


if __name__ == "__main__":
    main()
