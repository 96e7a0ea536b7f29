#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE_PATH = os.path.join(REPOSITORY, "analog", "stage.spice")
FIXED_PATH = os.path.join(REPOSITORY, "analog", "fixed_stage.spice")
DRIVER_PATH = os.path.join(REPOSITORY, "analog", "code_driver.spice")
TAP_LOAD_PATH = os.path.join(REPOSITORY, "analog", "tap_load.spice")
LINE_PATH = os.path.join(REPOSITORY, "analog", "line.spice")

# HALF CELL TABLE
LOADS = [20, 40, 60, 80]  # node load in fine units (nfet_01v8 w=0.42 l=0.29 gates) on top of the node's own
DRIVES = [0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0]
INPUT_N, INPUT_P = 3.0, 8.0  # shared input pair widths
P_RATIO = 5.0  # pmos limiter drive per nmos limiter drive, for equal rise and fall

# BAND PLAN
BANDS = 10
BAND_RATIO = 1.17  # band k+1 over band k, code 0
SIZING_LOAD = 40
STAGE_SS_S = 0.34e-9  # stage delay of band 0 at code 63, ss
TAGS = ["base"] + ["c%d" % k for k in range(BANDS - 1)]


def limiter(drive, p_drive=None):
    """Limiter geometry for a relative drive: wider above 1, longer below. A pmos limiter has the
    length of its nmos partner and a width scaled by the drive ratio, so both track over temperature."""
    width, length = (0.42 * drive, 0.3) if drive >= 1 else (0.42, 0.3 / drive)
    if p_drive is None:
        return width, length
    return width * p_drive / drive, length


def mos(name, d, g, s, b, kind, w, l, m=1):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    return "%s %s %s %s %s %s w=%.3f l=%.3f m=%d ad=%.3f as=%.3f pd=%.3f ps=%.3f" % (
        name, d, g, s, b, model, w, l, m, 0.29 * w, 0.29 * w, 2 * (w + 0.29), 2 * (w + 0.29))


def half_cell(i, drive, load):
    """Shared input pair with one limiter of each polarity into a loaded node, which drives the
    input pair of the next half cell as in the stage."""
    n_width, n_length = limiter(drive)
    p_width, p_length = limiter(drive, P_RATIO * drive)
    return [
        "r%d src d%d 1k" % (i, i),
        mos("xdn%d" % i, "in%d" % i, "d%d" % i, "vss", "vss", "n", 2.0, 0.15),
        mos("xdp%d" % i, "in%d" % i, "d%d" % i, "vdd", "vdd", "p", 4.8, 0.15),
        mos("xin%d" % i, "node%d" % i, "in%d" % i, "sn%d" % i, "vss", "n", INPUT_N, 0.15),
        mos("xip%d" % i, "node%d" % i, "in%d" % i, "sp%d" % i, "vdd", "p", INPUT_P, 0.15),
        mos("xln%d" % i, "sn%d" % i, "vdd", "vss", "vss", "n", n_width, n_length),
        mos("xlp%d" % i, "sp%d" % i, "vss", "vdd", "vdd", "p", p_width, p_length),
        mos("xld%d" % i, "vss", "node%d" % i, "vss", "vss", "n", 0.42, 0.29, m=load),
        mos("xnn%d" % i, "next%d" % i, "node%d" % i, "vss", "vss", "n", INPUT_N, 0.15),
        mos("xnp%d" % i, "next%d" % i, "node%d" % i, "vdd", "vdd", "p", INPUT_P, 0.15),
        "cnext%d next%d vss 15f" % (i, i),
    ]


def table_deck(header, drive):
    period = 12e-9
    lines = ["* half cell table", ".include " + header, "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vsrc src vss pulse({vdd} 0 1n 50p 50p %gn %gn)" % (period / 2e-9 - 0.05, period * 1e9)]
    for i, load in enumerate(LOADS):
        lines += half_cell(i, drive, load)
        lines.append(".meas tran fall%d trig v(in%d) val={vdd/2} rise=1 targ v(node%d) val={vdd/2} fall=1" % (i, i, i))
        lines.append(".meas tran rise%d trig v(in%d) val={vdd/2} fall=1 targ v(node%d) val={vdd/2} rise=1" % (i, i, i))
    lines += [".option method=trap", ".tran 5p %gn" % (1.2 * period * 1e9), ".end"]
    return "\n".join(lines) + "\n"


def run(path, text, workdir):
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0:
        raise RuntimeError("ngspice failed on " + path)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}


def table_point(args):
    header, workdir, drive = args
    values = run(os.path.join(workdir, "half_drive%g.sp" % drive), table_deck(header, drive), workdir)
    if any("%s%d" % (edge, i) not in values for edge in ("fall", "rise") for i in range(len(LOADS))):
        raise RuntimeError("missing measurements for drive %g" % drive)
    return drive, values


def slope(xs, ys):
    """Least-squares slope and intercept."""
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    b = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return b, mean_y - b * mean_x


def drive_for(pulls, pull):
    """Drive that gives a pull, interpolated in log drive."""
    pairs = list(zip(DRIVES, pulls))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if y0 <= pull <= y1:
            return math.exp(math.log(x0) + (pull - y0) / (y1 - y0) * (math.log(x1) - math.log(x0)))
    raise ValueError("pull %.4g outside the table" % pull)


def tables(header, workdir, jobs, band9_ps):
    """Half cell table, then first drives from pulls that add on a shared node."""
    with ThreadPoolExecutor(jobs) as pool:
        table = list(pool.map(table_point, [(header, workdir, drive) for drive in DRIVES]))
    rows = []
    print("%7s %6s %9s %9s" % ("drive", "load", "fall_ps", "rise_ps"))
    for drive, values in table:
        for i, load in enumerate(LOADS):
            rows.append({"drive": drive, "load_units": load,
                         "fall_ps": values["fall%d" % i] * 1e12, "rise_ps": values["rise%d" % i] * 1e12})
            print("%7.2f %6d %9.1f %9.1f" % (drive, load, rows[-1]["fall_ps"], rows[-1]["rise_ps"]))
    with open(os.path.join(workdir, "half_cell_table.json"), "w") as handle:
        json.dump(rows, handle, indent=1)

    # The pull of a drive is the inverse of its node delay per unit load.
    pulls = []
    for drive in DRIVES:
        mine = [row for row in rows if row["drive"] == drive]
        b, _ = slope([r["load_units"] for r in mine], [r["fall_ps"] for r in mine])
        pulls.append(1.0 / b)
    target = [1.0 / (band9_ps / SIZING_LOAD)]
    for _ in range(BANDS - 1):
        target.insert(0, target[0] * BAND_RATIO)
    drives = [drive_for(pulls, target[-1])]
    for k in range(BANDS - 1):
        drives.append(drive_for(pulls, target[k]) - drive_for(pulls, target[k + 1]))
    return drives


# STAGE CORRECTION
def stage_drives(text):
    """Limiter drives of half cell A in a stage netlist, the inverse of limiter()."""
    drives_n, drives_p = [], []
    for tag in TAGS:
        geometry = {}
        for kind in ("n", "p"):
            match = re.search(r"^xa_%s_%s .*? w=(\S+) l=(\S+)" % (tag, kind), text, re.M)
            if not match:
                raise RuntimeError("limiter xa_%s_%s not found" % (tag, kind))
            geometry[kind] = float(match.group(1)), float(match.group(2))
        (n_width, n_length), (p_width, _) = geometry["n"], geometry["p"]
        drive = n_width / 0.42 if n_length <= 0.3 else 0.3 / n_length
        drives_n.append(drive)
        drives_p.append(p_width * drive / n_width)
    return drives_n, drives_p


def stage_text(drives_n, drives_p, path=STAGE_PATH):
    """A stage netlist with every band limiter resized; all else as in the file."""
    with open(path) as handle:
        text = handle.read()
    for tag, drive_n, drive_p in zip(TAGS, drives_n, drives_p):
        for kind, (width, length) in (("n", limiter(drive_n)), ("p", limiter(drive_n, drive_p))):
            pattern = re.compile(r"^(x[ab]_%s_%s .*?) w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+" % (tag, kind), re.M)
            geometry = " w=%.3f l=%.3f ad=%.3f as=%.3f pd=%.3f ps=%.3f" % (
                width, length, 0.29 * width, 0.29 * width, 2 * (width + 0.29), 2 * (width + 0.29))
            text, count = pattern.subn(lambda match: match.group(1) + geometry, text)
            if count != 2:
                raise RuntimeError("limiter %s_%s not found in both half cells" % (tag, kind))
    return text


def stage_deck(header, stage, windows, period, hold=2, step_ps=20.0):
    """Three stages in a row, sharing a code driver as in the line, stepped through (band, code)
    windows of hold periods each. The middle stage is measured on the last edge of each window, and
    its node A on its own, so the nmos-limited and pmos-limited halves can be told apart."""
    with open(DRIVER_PATH) as handle:
        driver = handle.read()
    fines = ["fine_%d" % k for k in range(63)]
    units = ["unit_%d" % k for k in range(63)]
    ports = " ".join(["band_%d" % k for k in range(9)] + units)
    begin = 2 * period
    length = hold * period
    lines = ["* stage correction", ".include " + header, stage, driver, "vsup vsup 0 {vdd}",
             "vsrc src 0 pulse(0 {vdd} %gn 50p 50p %gn %gn)" % (period / 2e-9, period / 2e-9 - 0.05, period * 1e9),
             "rsrc src in0 1k",
             "xcode vsup 0 %s %s renquad_code_driver" % (" ".join(fines), " ".join(units)),
             "xdrive in0 in %s vsup 0 renquad_stage" % ports,
             "xstage in out %s vsup 0 renquad_stage" % ports,
             "xload out out2 %s vsup 0 renquad_stage" % ports,
             "ctap_in in 0 6f", "ctap_out out 0 6f", "cend out2 0 20f"]
    lines += ["cw_unit%d unit_%d 0 12f" % (k, k) for k in range(63)]

    # A code changes a quarter period into its window, after the last edge of the previous window
    # has left the middle stage, and settles before the window's first source rise. The period
    # must exceed four stage delays for that.
    def pwl(levels):
        points = ["0 {vdd*%d}" % levels[0]]
        for i in range(1, len(levels)):
            if levels[i] != levels[i - 1]:
                t = (begin + i * length + 0.25 * period) * 1e9
                points.append("%gn {vdd*%d} %gn {vdd*%d}" % (t, levels[i - 1], t + 0.1, levels[i]))
        return "pwl(%s)" % " ".join(points)

    for k in range(9):
        lines.append("vband%d band_%d 0 %s" % (k, k, pwl([int(k < band) for band, _ in windows])))
    for k in range(63):
        lines.append("vfine%d fine_%d 0 %s" % (k, k, pwl([int(k < code) for _, code in windows])))
    for i in range(len(windows)):
        # Source rises come at half a period and falls at whole periods, numbered from 1. The last
        # fall of a window would meet the next code change, so the one before it is measured.
        rise, fall = 2 + (i + 1) * hold, 1 + (i + 1) * hold
        lines.append(".meas tran rise%d trig v(in) val={vdd/2} rise=%d targ v(out) val={vdd/2} rise=%d" % (i, rise, rise))
        lines.append(".meas tran fall%d trig v(in) val={vdd/2} fall=%d targ v(out) val={vdd/2} fall=%d" % (i, fall, fall))
        lines.append(".meas tran nfall%d trig v(in) val={vdd/2} rise=%d targ v(xstage.node_a) val={vdd/2} fall=%d"
                     % (i, rise, rise))
        lines.append(".meas tran prise%d trig v(in) val={vdd/2} fall=%d targ v(xstage.node_a) val={vdd/2} rise=%d"
                     % (i, fall, fall))
    lines += [".option klu method=trap bypass=0",
              ".tran %gp %gn 0 %gp" % (step_ps, (begin + len(windows) * length + period) * 1e9, step_ps), ".end"]
    return "\n".join(lines) + "\n"


def band_period(band):
    """Clock period of a band's deck: four times its stage delay at code 63 at ss, at least 1.2 ns."""
    return max(1.2e-9, 4 * STAGE_SS_S * BAND_RATIO ** band)


def measure_stage(header, workdir, stage, codes, jobs, name="stage", step_ps=20.0, bands=range(BANDS)):
    """Rise, fall, node A fall and node A rise delays (ps) of the middle stage, one deck a band."""
    def one(band):
        windows = [(band, code) for code in codes]
        text = stage_deck(header, stage, windows, band_period(band), step_ps=step_ps)
        values = run(os.path.join(workdir, "%s_band%d.sp" % (name, band)), text, workdir)
        return [(band, code, [values.get("%s%d" % (edge, i)) for edge in ("rise", "fall", "nfall", "prise")])
                for i, (band, code) in enumerate(windows)]

    found = {}
    with ThreadPoolExecutor(jobs) as pool:
        # longest bands first keeps the pool busy to the end
        for part in pool.map(one, sorted(bands, reverse=True)):
            for band, code, edges in part:
                if any(edge is None for edge in edges):
                    raise RuntimeError("band %d code %d not measured" % (band, code))
                found[(band, code)] = [edge * 1e12 for edge in edges]
    return found


def report(found):
    print("%5s %8s %8s %8s %8s %8s %7s %7s" % ("band", "rise_c0", "fall_c0", "nfall", "prise", "rise_c63",
                                               "range", "ratio"))
    for band in range(BANDS):
        rise, fall, nfall, prise = found[(band, 0)]
        mean = 0.5 * (rise + fall)
        top = 0.5 * sum(found[(band, 63)][:2])
        ratio = mean / (0.5 * sum(found[(band - 1, 0)][:2])) if band else float("nan")
        print("%5d %8.1f %8.1f %8.1f %8.1f %8.1f %7.3f %7.3f" % (band, rise, fall, nfall, prise,
                                                                 found[(band, 63)][0], top / mean - 1, ratio))


def cumulative(drives):
    """Summed drive of the cells that are on in each band."""
    return [drives[0] + sum(drives[k + 1] for k in range(band, BANDS - 1)) for band in range(BANDS)]


def split(pulls):
    """Cell drives from summed drives, kept rising towards band 0."""
    for band in range(BANDS - 2, -1, -1):
        pulls[band] = max(pulls[band], 1.05 * pulls[band + 1])
    return [pulls[-1]] + [pulls[k] - pulls[k + 1] for k in range(BANDS - 1)]


def correct(drives_n, drives_p, found, band0_ps, intrinsic_ps):
    """Scale both pulls of each band towards its target stage delay at code 0. Rise and fall of the
    stage each cross one nmos-limited and one pmos-limited node, so their mean is the band's delay,
    and the pmos to nmos ratio stays as it is (the first output inverter's trip point evens them)."""
    target = [band0_ps * BAND_RATIO ** band for band in range(BANDS)]
    pull_n, pull_p = cumulative(drives_n), cumulative(drives_p)
    for band in range(BANDS):
        rise, fall = found[(band, 0)][:2]
        scale = ((0.5 * (rise + fall) - intrinsic_ps) / (target[band] - intrinsic_ps)) ** 0.8
        pull_n[band] *= scale
        pull_p[band] *= scale
    # Band 0 is held by the shared input pair, so its cell keeps the size it came with.
    band0_n, band0_p = drives_n[1], drives_p[1]
    drives_n = split(pull_n)
    drives_p = split(pull_p)
    drives_n[1], drives_p[1] = band0_n, band0_p
    return drives_n, drives_p


# FINE UNITS
# Code k to k+1 turns on position k, on node A for even k and node B for odd k, so each pair of
# steps at the start, middle and end of a band has one unit of each node.
UNIT_CODES = (0, 1, 2, 31, 32, 33, 61, 62, 63)
UNIT_LINE = re.compile(r"^(xf\d+_u unit_\d+ node_([ab]) unit_\d+ vss sky130_fd_pr__nfet_01v8) (w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+)",
                       re.M)
FIXED_UNIT_LINE = re.compile(r"^(x([ab])_(?:lower|upper) \S+ node_[ab] \S+ vss sky130_fd_pr__nfet_01v8) w=\S+ l=\S+ (m=\d+) "
                             r"ad=\S+ as=\S+ pd=\S+ ps=\S+", re.M)


def geometry(width, length):
    return "w=%.3f l=%.3f ad=%.3f as=%.3f pd=%.3f ps=%.3f" % (width, length, 0.29 * width, 0.29 * width,
                                                             2 * (width + 0.29), 2 * (width + 0.29))


def unit_sizes(text):
    """(w, l) of the node A and node B fine units of a stage netlist; every unit of a node alike."""
    sizes = {}
    for match in UNIT_LINE.finditer(text):
        found = re.search(r"w=(\S+) l=(\S+)", match.group(3))
        sizes.setdefault(match.group(2), set()).add((float(found.group(1)), float(found.group(2))))
    if sorted(sizes) != ["a", "b"] or any(len(kinds) != 1 for kinds in sizes.values()):
        raise RuntimeError("fine units not found, or unlike units on one node: %s" % sizes)
    return {node: kinds.pop() for node, kinds in sizes.items()}


def with_units(text, sizes):
    """A stage netlist with its fine units resized, sizes = {"a": (w, l), "b": (w, l)}."""
    text, count = UNIT_LINE.subn(lambda match: match.group(1) + " " + geometry(*sizes[match.group(2)]), text)
    if count != 63:
        raise RuntimeError("%d fine units found, 63 expected" % count)
    return text


def with_fixed_units(text, sizes):
    """The fixed stage's merged units resized alike."""
    text, count = FIXED_UNIT_LINE.subn(
        lambda match: "%s %s" % (match.group(1), geometry(*sizes[match.group(2)]).replace(" ad=", " %s ad=" % match.group(3))),
        text)
    if count != 4:
        raise RuntimeError("%d merged unit groups found in the fixed stage, 4 expected" % count)
    return text


def charge_deck(header, sizes):
    """One unit of each size on a slow gate ramp, channel grounded (on) or at the supply (parked)."""
    lines = ["* unit charge", ".include " + header, "vsup vsup 0 {vdd}",
             "vramp ramp 0 pwl(0 0 1n 0 11n {vdd})"]
    for i, (width, length) in enumerate(sizes):
        for state, channel in (("on", "0"), ("parked", "vsup")):
            lines.append("vg%s%d ramp g%s%d 0" % (state, i, state, i))
            lines.append("xu%s%d %s g%s%d %s 0 sky130_fd_pr__nfet_01v8 %s" % (state, i, channel, state, i, channel,
                                                                            geometry(width, length)))
            lines.append(".meas tran q%s%d integ i(vg%s%d) from=1n to=11n" % (state, i, state, i))
    lines += [".tran 10p 11n", ".end"]
    return "\n".join(lines) + "\n"


def charges(header, workdir, sizes):
    """Gate charge (fF at the supply) of each unit size, on and parked, from 0 to the supply."""
    values = run(os.path.join(workdir, "unit_charge.sp"), charge_deck(header, sizes), workdir)
    vdd = measure_vdd(header)
    result = []
    for i, size in enumerate(sizes):
        on, parked = (values["q%s%d" % (state, i)] / vdd * 1e15 for state in ("on", "parked"))
        result.append({"w": size[0], "l": size[1], "on_ff": on, "parked_ff": parked, "switched_ff": on - parked})
    return result


def measure_vdd(header):
    with open(header) as handle:
        for line in handle:
            if line.strip().lower().startswith(".param vdd="):
                return float(line.split("=", 1)[1])
    raise RuntimeError("%s sets no vdd" % header)


def unit_steps(found, band):
    """Rising-edge steps of the line (four stages, ps) at the start, middle and end of a band,
    by node: a = (0 to 1, 32 to 33, 62 to 63), b = (1 to 2, 31 to 32, 61 to 62)."""
    rise = {code: found[(band, code)][0] for code in UNIT_CODES}
    return {"a": [4 * (rise[c + 1] - rise[c]) for c in (0, 32, 62)],
            "b": [4 * (rise[c + 1] - rise[c]) for c in (1, 31, 61)]}


def report_units(found):
    print("%5s %8s %8s %6s %20s %20s %6s %8s %8s" % ("band", "line_c0", "line_c63", "range", "a_steps", "b_steps",
                                                     "a/b", "fall_c0", "fall_c63"))
    summary = []
    for band in range(BANDS):
        if (band, 0) not in found:
            continue
        steps = unit_steps(found, band)
        rise0, rise63 = 4 * found[(band, 0)][0], 4 * found[(band, 63)][0]
        ratio = sum(steps["a"]) / sum(steps["b"])
        summary.append({"band": band, "line_c0_ps": rise0, "line_c63_ps": rise63, "steps_a_ps": steps["a"],
                        "steps_b_ps": steps["b"], "a_over_b": ratio})
        print("%5d %8.1f %8.1f %6.3f %20s %20s %6.2f %8.1f %8.1f" % (
            band, rise0, rise63, rise63 / rise0 - 1, " ".join("%6.2f" % x for x in steps["a"]),
            " ".join("%6.2f" % x for x in steps["b"]), ratio, 4 * found[(band, 0)][1], 4 * found[(band, 63)][1]))
    every = [x for row in summary for x in row["steps_a_ps"] + row["steps_b_ps"]]
    print("largest step %.2f ps, smallest %.2f ps (four times the middle stage, rising edges)" % (max(every), min(every)))
    return summary


def units(args):
    with open(args.stage) as handle:
        text = handle.read()
    sizes = unit_sizes(text)
    if args.a:
        sizes["a"] = tuple(args.a)
    if args.b:
        sizes["b"] = tuple(args.b)
    print("node A units w=%.3f l=%.3f, node B units w=%.3f l=%.3f" % (*sizes["a"], *sizes["b"]))
    for row in charges(args.header, args.workdir, [sizes["a"], sizes["b"]]):
        print("unit w=%.3f l=%.3f: %.3f fF on, %.3f fF parked, %.3f fF switched" % (
            row["w"], row["l"], row["on_ff"], row["parked_ff"], row["switched_ff"]))
    if args.charge_only:
        return
    stage = with_units(text, sizes)
    found = measure_stage(args.header, args.workdir, stage, UNIT_CODES, args.jobs, name=args.name,
                          step_ps=args.step_ps, bands=args.bands)
    summary = report_units(found)
    with open(os.path.join(args.workdir, "%s.json" % args.name), "w") as handle:
        json.dump({"sizes": sizes, "header": args.header, "step_ps": args.step_ps, "bands": summary,
                   "measured": {"%d_%d" % key: value for key, value in found.items()}}, handle, indent=1)
    if args.write:
        with open(STAGE_PATH, "w") as handle:
            handle.write(stage)
        with open(FIXED_PATH) as handle:
            fixed = with_fixed_units(handle.read(), sizes)
        with open(FIXED_PATH, "w") as handle:
            handle.write(fixed)


def limiters(args):
    if args.start == "stage":
        with open(STAGE_PATH) as handle:
            drives_n, drives_p = stage_drives(handle.read())
    elif args.start:
        with open(args.start) as handle:
            start = json.load(handle)
        drives_n, drives_p = start["drives_n"], start["drives_p"]
    else:
        drives_n = tables(args.header, args.workdir, args.jobs, args.band9_node_ps)
        drives_p = [P_RATIO * drive for drive in drives_n]

    for step in range(args.passes + 1):
        found = measure_stage(args.header, args.workdir, stage_text(drives_n, drives_p), (0, 63), args.jobs)
        print("pass %d" % step)
        report(found)
        with open(os.path.join(args.workdir, "drives_pass%d.json" % step), "w") as handle:
            json.dump({"drives_n": drives_n, "drives_p": drives_p,
                       "measured": {"%d_%d" % key: value for key, value in found.items()}}, handle, indent=1)
        if step < args.passes:
            drives_n, drives_p = correct(drives_n, drives_p, found, args.band0_ps, args.intrinsic_ps)

    for index, header in enumerate(args.check):
        found = measure_stage(header, args.workdir, stage_text(drives_n, drives_p), (0, 63), args.jobs,
                              name="check%d" % index)
        print("check %s" % header)
        report(found)
    print(json.dumps({"drives_n": drives_n, "drives_p": drives_p}))
    if args.write:
        for path in (STAGE_PATH, FIXED_PATH):
            text = stage_text(drives_n, drives_p, path)
            with open(path, "w") as handle:
                handle.write(text)


# LADDER SCALE
def scaled_drives(drives, band0, band9):
    """Cell drives whose summed drive in band b is divided by band0 * (band9 / band0) ** (b / 9)."""
    divisors = [band0 * (band9 / band0) ** (band / (BANDS - 1)) for band in range(BANDS)]
    pulls = [pull / divisor for pull, divisor in zip(cumulative(drives), divisors)]
    return [pulls[-1]] + [pulls[k] - pulls[k + 1] for k in range(BANDS - 1)]


def refit(args):
    """Both stage netlists with the ladder scaled and the fine units resized, written to a folder or
    into analog/."""
    with open(STAGE_PATH) as handle:
        drives_n, drives_p = stage_drives(handle.read())
    drives_n = scaled_drives(drives_n, args.band0, args.band9)
    drives_p = scaled_drives(drives_p, args.band0, args.band9)
    sizes = {"a": tuple(args.a), "b": tuple(args.b)}
    stage = with_units(stage_text(drives_n, drives_p, STAGE_PATH), sizes)
    fixed = with_fixed_units(stage_text(drives_n, drives_p, FIXED_PATH), sizes)
    folder = os.path.dirname(STAGE_PATH) if args.write else args.workdir
    for path, text in ((os.path.join(folder, "stage.spice"), stage), (os.path.join(folder, "fixed_stage.spice"), fixed)):
        with open(path, "w") as handle:
            handle.write(text)
    print("drives_n " + " ".join("%.3f" % drive for drive in drives_n))
    print("drives_p " + " ".join("%.3f" % drive for drive in drives_p))


def ladder(args):
    """Both stage netlists with each band's summed drive multiplied by its own factor."""
    if len(args.factors) != BANDS:
        raise RuntimeError("one factor a band, %d given" % len(args.factors))
    with open(STAGE_PATH) as handle:
        drives_n, drives_p = stage_drives(handle.read())
    resized = []
    for drives in (drives_n, drives_p):
        pulls = [pull * factor for pull, factor in zip(cumulative(drives), args.factors)]
        if any(pulls[band] <= pulls[band + 1] for band in range(BANDS - 1)):
            raise RuntimeError("summed drives no longer fall from band 0 to band 9")
        resized.append([pulls[-1]] + [pulls[k] - pulls[k + 1] for k in range(BANDS - 1)])
    folder = os.path.dirname(STAGE_PATH) if args.write else args.workdir
    for path in (STAGE_PATH, FIXED_PATH):
        text = stage_text(resized[0], resized[1], path)
        with open(os.path.join(folder, os.path.basename(path)), "w") as handle:
            handle.write(text)
    print("drives_n " + " ".join("%.3f" % drive for drive in resized[0]))
    print("drives_p " + " ".join("%.3f" % drive for drive in resized[1]))


# LINE SWEEP
# The blocks bench's own sweep on a trial stage, so the fine rows can be read band by band.
CORNERS = {"tt": ("tt", 1.8, 27, "nom", "typical"), "ss": ("ss", 1.71, 125, "high", "high"),
           "ff": ("ff", 1.89, -40, "low", "low")}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def corner_header(folder, corner, vdd=None, celsius=None):
    """Model header of a corner written as signoff writes it, with its own .spiceinit beside it."""
    process, corner_vdd, corner_celsius, parameters, rescap = CORNERS[corner]
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    includes = ["continuous/parameters_fet_%s.spice" % process, "continuous/parameters_res_%s.spice" % parameters,
                "continuous/parameters_cap_%s.spice" % parameters]
    includes += ["continuous/models_%s.spice" % kind for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                                   "capacitors")]
    includes += ["corners/%s.spice" % process, "corners/%s/specialized_cells.spice" % process,
                 "rescap/res_%s__cap_%s.spice" % (rescap, rescap), "rescap/res_%s__cap_%s__lin.spice" % (rescap, rescap)]
    lines = ["* %s" % corner] + [".param %s=%s" % (name, value) for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    lines += [".include " + os.path.join(kit, path) for path in includes]
    lines += [".option seed=1", ".temp %g" % (corner_celsius if celsius is None else celsius),
              ".param vdd=%g" % (corner_vdd if vdd is None else vdd)]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return path


def line_netlist(folder, stage, fixed):
    """The line's leaf cells in one file, as the bench's netlist holds them."""
    with open(DRIVER_PATH) as handle:
        driver = handle.read()
    with open(TAP_LOAD_PATH) as handle:
        tap_load = handle.read()
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(["* line cells", stage, fixed, driver, tap_load]) + "\n")
    return path


def line(args):
    sys.path.insert(0, os.path.join(REPOSITORY, "benches"))
    import line_sweep
    import measure

    with open(args.stage) as handle:
        stage = handle.read()
    with open(args.fixed) as handle:
        fixed = handle.read()
    folder = os.path.abspath(os.path.join(args.workdir, args.name))
    header = corner_header(folder, args.corner, args.vdd, args.celsius)
    line_path = None
    if args.extracted:
        # The extracted netlist defines renquad_line itself, so the deck's line include stays empty.
        netlist = os.path.abspath(args.extracted)
        if not os.path.isfile(netlist):
            raise RuntimeError("missing extracted netlist %s" % netlist)
        line_path = os.path.join(folder, "line_from_netlist.spice")
        with open(line_path, "w") as handle:
            handle.write("* renquad_line comes from the extracted netlist\n")
    else:
        netlist = line_netlist(folder, stage, fixed)
    coarse = line_sweep.coarse_sweep(header, netlist, folder, line_path=line_path,
                                     bands=sorted(set(args.bands) | {0}))
    ends = line_sweep.coarse_ends(coarse, bands=args.bands)
    for band, (low, high) in sorted(ends.items()):
        print("coarse band %d: %.4f to %.4f ns" % (band, low, high))
    table = line_sweep.sweep(header, netlist, folder, args.corner, line_path=line_path, bands=args.bands, ends=ends,
                             jobs=args.jobs)
    line_sweep.write_table(table, os.path.join(folder, "line_table.csv"))
    curves = {}
    for band, code, delay in zip(table["band"], table["code"], table["delay_ns"]):
        curves.setdefault(band, {})[code] = delay
    print("%5s %8s %8s %6s %s" % ("band", "code0", "code63", "range", "steps 0-1 1-2 31-32 32-33 61-62 62-63 (ps)"))
    for band in sorted(curves):
        delays = curves[band]
        steps = [1e3 * (delays[c + 1] - delays[c]) for c in (0, 1, 31, 32, 61, 62)]
        print("%5d %8.4f %8.4f %6.3f %s" % (band, delays[0], delays[63], delays[63] / delays[0] - 1,
                                            " ".join("%6.2f" % step for step in steps)))
    if len(curves) > 1:
        try:
            for name, value in measure.line_figures(table["band"], table["code"], table["delay_ns"]).items():
                print("%s = %.6g" % (name, value))
        except ValueError as error:
            print("figures: %s" % error)
    print("cpu_minutes = %.2f" % ((table["cpu_seconds"] + coarse["cpu_seconds"]) / 60))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    limiter = commands.add_parser("limiters", help="band limiters from the half cell table and stage corrections")
    limiter.add_argument("header", help="corner header that sets models, temperature and vdd")
    limiter.add_argument("workdir")
    limiter.add_argument("--band9-node-ps", type=float, default=330.0, help="band 9 node fall at the sizing load")
    limiter.add_argument("--band0-ps", type=float, default=262.0, help="stage delay of band 0, code 0")
    limiter.add_argument("--intrinsic-ps", type=float, default=120.0, help="stage delay that no limiter moves")
    limiter.add_argument("--passes", type=int, default=3, help="stage correction passes")
    limiter.add_argument("--start", help="json with drives_n and drives_p to start the correction from, "
                                         "or 'stage' for the limiters of analog/stage.spice")
    limiter.add_argument("--check", nargs="*", default=[], help="more corner headers, measured after the last pass")
    limiter.add_argument("--jobs", type=int, default=2)
    limiter.add_argument("--write", action="store_true",
                         help="write the last drives into analog/stage.spice and analog/fixed_stage.spice")

    unit = commands.add_parser("units", help="rising-edge steps of node A and node B units, and their charge")
    unit.add_argument("header", help="corner header that sets models, temperature and vdd")
    unit.add_argument("workdir")
    unit.add_argument("--a", type=float, nargs=2, metavar=("W", "L"), help="node A unit, else as in the stage")
    unit.add_argument("--b", type=float, nargs=2, metavar=("W", "L"), help="node B unit, else as in the stage")
    unit.add_argument("--stage", default=STAGE_PATH, help="stage netlist to start from")
    unit.add_argument("--bands", type=int, nargs="*", default=list(range(BANDS)))
    unit.add_argument("--step-ps", type=float, default=2.0, help="largest time step")
    unit.add_argument("--name", default="units")
    unit.add_argument("--jobs", type=int, default=3)
    unit.add_argument("--charge-only", action="store_true", help="print the unit charges and stop")
    unit.add_argument("--write", action="store_true",
                      help="write the units into analog/stage.spice and analog/fixed_stage.spice")

    scale = commands.add_parser("refit", help="scale the band ladder and resize the fine units of both stages")
    scale.add_argument("workdir", help="folder for the two netlists, unless --write")
    scale.add_argument("--band0", type=float, required=True, help="divisor of band 0's summed drive")
    scale.add_argument("--band9", type=float, required=True, help="divisor of band 9's summed drive")
    scale.add_argument("--a", type=float, nargs=2, metavar=("W", "L"), required=True, help="node A unit")
    scale.add_argument("--b", type=float, nargs=2, metavar=("W", "L"), required=True, help="node B unit")
    scale.add_argument("--write", action="store_true", help="write into analog/stage.spice and analog/fixed_stage.spice")

    factors = commands.add_parser("ladder", help="multiply each band's summed drive of both stages by a factor")
    factors.add_argument("workdir", help="folder for the two netlists, unless --write")
    factors.add_argument("factors", type=float, nargs="+", help="one factor a band, band 0 first")
    factors.add_argument("--write", action="store_true", help="write into analog/stage.spice and analog/fixed_stage.spice")

    sweep = commands.add_parser("line", help="the blocks bench's line sweep on a trial stage, chosen bands")
    sweep.add_argument("corner", choices=sorted(CORNERS))
    sweep.add_argument("workdir")
    sweep.add_argument("--name", default="line")
    sweep.add_argument("--stage", default=STAGE_PATH)
    sweep.add_argument("--fixed", default=FIXED_PATH)
    sweep.add_argument("--bands", type=int, nargs="*", default=list(range(BANDS)))
    sweep.add_argument("--vdd", type=float, help="supply instead of the corner's")
    sweep.add_argument("--celsius", type=float, help="temperature instead of the corner's")
    sweep.add_argument("--jobs", type=int, default=1)
    sweep.add_argument("--extracted", help="netlist that defines renquad_line (a reduced extraction) instead of "
                                            "the stage files")

    args = parser.parse_args()
    os.makedirs(args.workdir, exist_ok=True)
    {"limiters": limiters, "units": units, "refit": refit, "ladder": ladder, "line": line}[args.command](args)


if __name__ == "__main__":
    main()
