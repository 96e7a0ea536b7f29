import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "sizing"))
sys.path.insert(0, str(REPOSITORY / "benches"))

import measure  # noqa: E402
import pin_charge  # noqa: E402

PERIOD_NS = 1.25
SOURCE_EDGE_PS = 50.0
SOURCE_OHMS = 1000.0
START_NS = 0.5
CODE_EDGE_PS = 100.0
MIDDLE_CODE = 16
TRIM_BITS = 5

SPICE_ERROR = re.compile(r"^\s*(error|.*fatal|.*singular matrix|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


class FixtureError(RuntimeError):
    pass


def binary(value):
    return [(value >> bit) & 1 for bit in range(TRIM_BITS)]


def subckt_ports(text, name):
    """Port list of one subcircuit in a netlist text."""
    match = re.search(r"^\.subckt\s+%s\b(.*?)^(?!\+)" % re.escape(name), text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise FixtureError("no subcircuit %s" % name)
    return match.group(1).replace("\n+", " ").split()


# STAGE-LIKE DRIVER
# A clock through the source resistor into copies of a stage's two output inverters, so the tap
# sees the edge and the drive of a line stage, and the tap carries a copy of the next stage's input
# pair. The probe source sits between the driver and the tap for the charge run.
def driver(tap="tap", name=""):
    edge = SOURCE_EDGE_PS * 1e-3
    high = PERIOD_NS / 2 - edge
    node = (lambda base: "%s_%s" % (base, name)) if name else (lambda base: base)
    return ["* STAGE-LIKE DRIVER %s" % name.upper(),
            "%s %s 0 pulse(0 {vdd} %.4fn %.4fn %.4fn %.4fn %.4fn)" % (
                node("vclock"), node("source"), START_NS, edge, edge, high, PERIOD_NS),
            "%s %s %s %g" % (node("rsource"), node("source"), node("drive_in"), SOURCE_OHMS),
            "%s %s %s 0 0 sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.333 as=0.333 pd=2.88 ps=2.88"
            % (node("xdrive1_n"), node("drive_mid"), node("drive_in")),
            "%s %s %s supply supply sky130_fd_pr__pfet_01v8 w=3.45 l=0.15 ad=1.0 as=1.0 pd=7.48 ps=7.48"
            % (node("xdrive1_p"), node("drive_mid"), node("drive_in")),
            "%s %s 0 1f" % (node("cdrive_mid"), node("drive_mid")),
            "%s %s %s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
            % (node("xdrive2_n"), node("drive_out"), node("drive_mid")),
            "%s %s %s supply supply sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18"
            % (node("xdrive2_p"), node("drive_out"), node("drive_mid")),
            "%s %s %s 0" % (node("vprobe"), node("drive_out"), tap),
            "%s 0 %s 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58" % (node("xnext_n"), tap),
            "%s supply %s supply supply sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58"
            % (node("xnext_p"), tap),
            ""]


def renamed_cell(text, name):
    """A tap load netlist with its subcircuit renamed, so two versions can share a deck."""
    renamed, count = re.subn(r"\brenquad_tap_load\b", name, text)
    if count != 2:
        raise FixtureError("expected one .subckt and one .ends renquad_tap_load, found %d names" % count)
    return renamed


# LOADS OF ONE TAP LOAD
# out: the 25 fF sampler and a copy of the sensor's phase receiver with its driver's gates. det and
# aux: the line's own dummies of the detector data pin and of what aux0 drives.
def _dummy(loads, port, node):
    """The line's dummy of port moved onto node, with its inner nodes and names made its own."""
    moved = []
    for line in loads:
        words = [word.replace(port, node) for word in line.split()]
        moved.append(" ".join({"pin_node": node, "vdd": "supply"}.get(word, word) for word in words))
    return moved


def loaded_tap_load(name, ports, trims, tap="tap", cell="renquad_tap_load", line_path=None):
    """One tap load on tap with its next blocks; trims is a list of five nodes, or None for a cell
    without trim ports."""
    line_path = line_path or REPOSITORY / "analog" / "line.spice"
    dummies = pin_charge.dummies(line_path)
    out, det, aux = "out_%s" % name, "det_%s" % name, "aux_%s" % name
    nodes = {"tap": tap, "out": out, "det": det, "aux": aux, "vdd": "supply", "vss": "0"}
    if trims is not None:
        nodes.update({"trim_%d" % bit: trims[bit] for bit in range(TRIM_BITS)})
    try:
        wiring = " ".join(nodes[port] for port in ports)
    except KeyError as error:
        raise FixtureError("%s has a port %s the fixture cannot wire" % (cell, error)) from None
    return (["* TAP LOAD %s" % name.upper(),
             "x%s %s %s" % (name, wiring, cell),
             "xsampler_%s %s 0 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34" % (name, out),
             "xreceiver_n_%s receiver_%s %s 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18"
             % (name, name, out),
             "xreceiver_p_%s receiver_%s %s supply supply sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38"
             % (name, name, out),
             "xreceiver_load_n_%s 0 receiver_%s 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58"
             % (name, name),
             "xreceiver_load_p_%s supply receiver_%s supply supply sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 "
             "pd=14.58 ps=14.58" % (name, name)]
            + _dummy(dummies["det90"]["loads"], "det90", det)
            + _dummy(dummies["aux90"]["loads"], "aux90", aux)
            + [""])


def trim_source(node, bit, codes, changes):
    """PWL of one trim bit that takes codes[i] from changes[i] (ns) on."""
    edge = CODE_EDGE_PS * 1e-3
    levels = [binary(code)[bit] for code in codes]
    points = ["0 {vdd*%d}" % levels[0]]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            points.append("%.4fn {vdd*%d} %.4fn {vdd*%d}" % (changes[i], levels[i - 1], changes[i] + edge, levels[i]))
    return "v%s %s 0 pwl(%s)" % (node, node, " ".join(points))


def fixed_trims(prefix, code=MIDDLE_CODE):
    return ["v%s_%d %s_%d 0 {vdd*%d}" % (prefix, bit, prefix, bit, level) for bit, level in enumerate(binary(code))]


# RUNS
def simulate(folder, name, text, timeout_s=600):
    """Write and run one deck; its log must be free of errors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / (name + ".sp")).write_text(text)
    data = folder / (name + ".txt")
    if data.exists():
        data.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, env=dict(os.environ))
    except subprocess.TimeoutExpired:
        raise FixtureError("ngspice timed out on %s" % (folder / name)) from None
    log = done.stdout + done.stderr
    (folder / (name + ".log")).write_text(log)
    if done.returncode != 0:
        raise FixtureError("ngspice exited with %d on %s.sp" % (done.returncode, folder / name))
    error = SPICE_ERROR.search(log)
    if error:
        raise FixtureError("ngspice reported '%s' on %s.sp" % (error.group(0).strip(), folder / name))
    return data


def read_wave(path, names):
    return measure.read_wrdata(path, names)


def crossings(time, voltage, level):
    """Times at which voltage rises through level, interpolated."""
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    above = voltage >= level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def header_vdd(header):
    return measure.header_vdd(header)
