#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE_PATH = os.path.join(REPOSITORY, "analog", "stage.spice")

# HALF CELL TABLE
LOADS = [20, 40, 60, 80]  # node load in fine units (nfet_01v8 w=0.42 l=0.29 gates) on top of the node's own
DRIVES = [0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0]
INPUT_N, INPUT_P = 3.0, 8.0  # shared input pair widths
P_RATIO = 5.0  # pmos limiter drive per nmos limiter drive, for equal rise and fall

# BAND PLAN
BANDS = 10
BAND_RATIO = 1.17  # band k+1 over band k, code 0
SIZING_LOAD = 40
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


def stage_text(drives_n, drives_p):
    """The stage netlist with every band limiter resized; all else as in analog/stage.spice."""
    with open(STAGE_PATH) as handle:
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


def stage_deck(header, stage, bands, period):
    """Three stages in a row at fixed band steps; the middle one is measured at codes 0 and 63, and
    its node A on its own, so the nmos-limited and pmos-limited halves can be told apart."""
    ports = " ".join(["band_%d" % k for k in range(9)] + ["fine_%d" % k for k in range(63)] +
                     ["trim_%d" % k for k in range(5)])
    windows = [(band, code) for band in bands for code in (0, 63)]
    hold = 2 * period
    begin = 2 * period
    lines = ["* stage correction", ".include " + header, stage, "vsup vsup 0 {vdd}",
             "vsrc src 0 pulse(0 {vdd} %gn 50p 50p %gn %gn)" % (period / 2e-9, period / 2e-9 - 0.05, period * 1e9),
             "rsrc src in0 1k",
             "xdrive in0 in %s vsup 0 renquad_stage" % ports,
             "xstage in out %s vsup 0 renquad_stage" % ports,
             "xload out out2 %s vsup 0 renquad_stage" % ports,
             "ctap_in in 0 6f", "ctap_out out 0 6f", "cend out2 0 20f"]

    def pwl(levels):
        points = ["0 {vdd*%d}" % levels[0]]
        for i in range(1, len(levels)):
            if levels[i] != levels[i - 1]:
                t = (begin + i * hold) * 1e9
                points.append("%gn {vdd*%d} %gn {vdd*%d}" % (t, levels[i - 1], t + 0.1, levels[i]))
        return "pwl(%s)" % " ".join(points)

    for k in range(9):
        lines.append("vband%d band_%d 0 %s" % (k, k, pwl([int(k < band) for band, _ in windows])))
    for k in range(63):
        lines.append("vfine%d fine_%d 0 %s" % (k, k, pwl([int(k < code) for _, code in windows])))
    for k in range(5):
        lines.append("vtrim%d trim_%d 0 {vdd*%d}" % (k, k, int(k == 4)))
    for i in range(len(windows)):
        edge = int(round((begin + (i + 1) * hold - period) / period))  # last source rise of the window
        lines.append(".meas tran rise%d trig v(in) val={vdd/2} rise=%d targ v(out) val={vdd/2} rise=%d" % (i, edge, edge))
        lines.append(".meas tran fall%d trig v(in) val={vdd/2} fall=%d targ v(out) val={vdd/2} fall=%d" % (i, edge, edge))
        lines.append(".meas tran nfall%d trig v(in) val={vdd/2} rise=%d targ v(xstage.node_a) val={vdd/2} fall=%d"
                     % (i, edge, edge))
        lines.append(".meas tran prise%d trig v(in) val={vdd/2} fall=%d targ v(xstage.node_a) val={vdd/2} rise=%d"
                     % (i, edge, edge))
    lines += [".option klu method=trap", ".tran 20p %gn" % ((begin + len(windows) * hold + period) * 1e9), ".end"]
    return "\n".join(lines) + "\n", windows


def measure_stage(header, workdir, drives_n, drives_p, period, jobs, name="stage"):
    stage = stage_text(drives_n, drives_p)
    groups = [list(range(0, BANDS, 2)), list(range(1, BANDS, 2))]

    def one(bands):
        text, windows = stage_deck(header, stage, bands, period)
        values = run(os.path.join(workdir, "%s_bands%d.sp" % (name, bands[0])), text, workdir)
        return [(band, code, [values.get("%s%d" % (edge, i)) for edge in ("rise", "fall", "nfall", "prise")])
                for i, (band, code) in enumerate(windows)]

    with ThreadPoolExecutor(jobs) as pool:
        found = {}
        for part in pool.map(one, groups):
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header", help="corner header that sets models, temperature and vdd")
    parser.add_argument("workdir")
    parser.add_argument("--band9-node-ps", type=float, default=330.0, help="band 9 node fall at the sizing load")
    parser.add_argument("--band0-ps", type=float, default=262.0, help="stage delay of band 0, code 0")
    parser.add_argument("--intrinsic-ps", type=float, default=120.0, help="stage delay that no limiter moves")
    parser.add_argument("--passes", type=int, default=3, help="stage correction passes")
    parser.add_argument("--period-ns", type=float, default=4.0, help="clock period of the stage deck")
    parser.add_argument("--start", help="json with drives_n and drives_p to start the correction from, "
                                        "or 'stage' for the limiters of analog/stage.spice")
    parser.add_argument("--check", nargs="*", default=[], help="more corner headers, measured after the last pass")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--write", action="store_true", help="write the last drives into analog/stage.spice")
    args = parser.parse_args()
    os.makedirs(args.workdir, exist_ok=True)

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
        found = measure_stage(args.header, args.workdir, drives_n, drives_p, args.period_ns * 1e-9, args.jobs)
        print("pass %d" % step)
        report(found)
        with open(os.path.join(args.workdir, "drives_pass%d.json" % step), "w") as handle:
            json.dump({"drives_n": drives_n, "drives_p": drives_p,
                       "measured": {"%d_%d" % key: value for key, value in found.items()}}, handle, indent=1)
        if step < args.passes:
            drives_n, drives_p = correct(drives_n, drives_p, found, args.band0_ps, args.intrinsic_ps)

    for index, header in enumerate(args.check):
        found = measure_stage(header, args.workdir, drives_n, drives_p, args.period_ns * 1e-9, args.jobs,
                              name="check%d" % index)
        print("check %s" % header)
        report(found)
    print(json.dumps({"drives_n": drives_n, "drives_p": drives_p}))
    if args.write:
        text = stage_text(drives_n, drives_p)
        with open(STAGE_PATH, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
