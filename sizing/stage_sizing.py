#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# HALF CELL TABLE
LOADS = [20, 40, 60, 80]  # node load in fine units (nfet_01v8 w=0.42 l=0.25 gates) on top of the node's own
DRIVES = [0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0]
INPUT_N, INPUT_P = 3.0, 8.0  # shared input pair widths
P_RATIO = 5.0  # pmos limiter drive per nmos limiter drive, for equal rise and fall

# BAND PLAN
BANDS = 10
BAND_RATIOS = [1.13, 1.14, 1.15, 1.15, 1.16, 1.16, 1.17, 1.17, 1.18]  # band k+1 over band k, code 0
SIZING_LOAD = 40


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
    """Shared input pair with one limiter of each polarity into a loaded node, then the fixed inverter."""
    n_width, n_length = limiter(drive)
    p_width, p_length = limiter(drive, P_RATIO * drive)
    return [
        "r%d src d%d 1k" % (i, i),
        mos("xdn%d" % i, "in%d" % i, "d%d" % i, "vss", "vss", "n", 1.26, 0.15),
        mos("xdp%d" % i, "in%d" % i, "d%d" % i, "vdd", "vdd", "p", 3.0, 0.15),
        mos("xin%d" % i, "node%d" % i, "in%d" % i, "sn%d" % i, "vss", "n", INPUT_N, 0.15),
        mos("xip%d" % i, "node%d" % i, "in%d" % i, "sp%d" % i, "vdd", "p", INPUT_P, 0.15),
        mos("xln%d" % i, "sn%d" % i, "vdd", "vss", "vss", "n", n_width, n_length),
        mos("xlp%d" % i, "sp%d" % i, "vss", "vdd", "vdd", "p", p_width, p_length),
        mos("xld%d" % i, "vss", "node%d" % i, "vss", "vss", "n", 0.42, 0.25, m=load),
        mos("xfn%d" % i, "out%d" % i, "node%d" % i, "vss", "vss", "n", 1.26, 0.15),
        mos("xfp%d" % i, "out%d" % i, "node%d" % i, "vdd", "vdd", "p", 3.0, 0.15),
        "cout%d out%d vss 15f" % (i, i),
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
    pulls, at_load = [], []
    for drive in DRIVES:
        mine = [row for row in rows if row["drive"] == drive]
        b, _ = slope([r["load_units"] for r in mine], [r["fall_ps"] for r in mine])
        pulls.append(1.0 / b)
        at_load.append([r["fall_ps"] for r in mine if r["load_units"] == SIZING_LOAD][0])
    base = 1.0 / (band9_ps / SIZING_LOAD)
    target = [base]
    for ratio in reversed(BAND_RATIOS):
        target.insert(0, target[0] * ratio)
    drives = [drive_for(pulls, target[-1])]
    for k in range(BANDS - 1):
        drives.append(drive_for(pulls, target[k]) - drive_for(pulls, target[k + 1]))
    return drives


# STAGE CORRECTION
def stage_text(drives_n, drives_p):
    """The stage netlist with every band limiter resized; all else as in analog/stage.spice."""
    with open(os.path.join(REPOSITORY, "analog", "stage.spice")) as handle:
        text = handle.read()
    tags = ["base"] + ["c%d" % k for k in range(BANDS - 1)]
    for tag, drive_n, drive_p in zip(tags, drives_n, drives_p):
        for kind, (width, length) in (("n", limiter(drive_n)), ("p", limiter(drive_n, drive_p))):
            pattern = re.compile(r"^(x[ab]_%s_%s .*?) w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+" % (tag, kind), re.M)
            geometry = " w=%.3f l=%.3f ad=%.3f as=%.3f pd=%.3f ps=%.3f" % (
                width, length, 0.29 * width, 0.29 * width, 2 * (width + 0.29), 2 * (width + 0.29))
            text, count = pattern.subn(lambda match: match.group(1) + geometry, text)
            if count != 2:
                raise RuntimeError("limiter %s_%s not found in both half cells" % (tag, kind))
    return text


def stage_deck(header, stage, bands, period):
    """Three stages in a row at fixed band steps; the middle one is measured at codes 0 and 63."""
    ports = " ".join(["band_%d" % k for k in range(9)] + ["fine_%d" % k for k in range(63)] +
                     ["trim_%d" % k for k in range(5)])
    windows = [(band, code) for band in bands for code in (0, 63)]
    hold = 2 * period
    begin = 2 * period
    lines = ["* stage correction", ".include " + header, stage, "vdd vdd 0 {vdd}",
             "vsrc src 0 pulse(0 {vdd} %gn 50p 50p %gn %gn)" % (period / 2e-9, period / 2e-9 - 0.05, period * 1e9),
             "rsrc src in0 1k",
             "xdrive in0 in %s vdd 0 renquad_stage" % ports,
             "xstage in out %s vdd 0 renquad_stage" % ports,
             "xload out out2 %s vdd 0 renquad_stage" % ports,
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
    lines += [".option klu method=trap", ".tran 20p %gn" % ((begin + len(windows) * hold + period) * 1e9), ".end"]
    return "\n".join(lines) + "\n", windows


def measure_stage(header, workdir, drives_n, drives_p, period, jobs):
    stage = stage_text(drives_n, drives_p)
    groups = [list(range(0, BANDS, 2)), list(range(1, BANDS, 2))]

    def one(bands):
        text, windows = stage_deck(header, stage, bands, period)
        values = run(os.path.join(workdir, "stage_bands%d.sp" % bands[0]), text, workdir)
        return [(band, code, values.get("rise%d" % i), values.get("fall%d" % i))
                for i, (band, code) in enumerate(windows)]

    with ThreadPoolExecutor(jobs) as pool:
        found = {}
        for part in pool.map(one, groups):
            for band, code, rise, fall in part:
                if rise is None or fall is None:
                    raise RuntimeError("band %d code %d not measured" % (band, code))
                found[(band, code)] = (rise * 1e12, fall * 1e12)
    return found


def cumulative(drives):
    """Summed drive of the cells that are on in each band."""
    return [drives[0] + sum(drives[k + 1] for k in range(band, BANDS - 1)) for band in range(BANDS)]


def split(pulls):
    """Cell drives from summed drives, kept rising towards band 0."""
    for band in range(BANDS - 2, -1, -1):
        pulls[band] = max(pulls[band], 1.05 * pulls[band + 1])
    return [pulls[-1]] + [pulls[k] - pulls[k + 1] for k in range(BANDS - 1)]


def correct(drives_n, drives_p, found, band0_ps, intrinsic_ps):
    """Move each band's nmos pull towards its rising-edge target, and its pmos pull towards a falling
    edge equal to the rising edge at mid code."""
    target = [band0_ps]
    for ratio in BAND_RATIOS:
        target.append(target[-1] * ratio)
    pull_n, pull_p = cumulative(drives_n), cumulative(drives_p)
    for band in range(BANDS):
        rise = found[(band, 0)][0]
        middle = 0.5 * (found[(band, 0)][0] + found[(band, 63)][0])
        fall = found[(band, 0)][1]
        pull_n[band] *= ((rise - intrinsic_ps) / (target[band] - intrinsic_ps)) ** 0.8
        pull_p[band] *= ((fall - intrinsic_ps) / (middle - intrinsic_ps)) ** 0.8
    drives_n = split(pull_n)
    drives_p = split(pull_p)

    # Band 0 is held by the shared input pair, so a band 0 cell larger than band 1's buys nothing.
    drives_n[1] = min(drives_n[1], drives_n[2])
    drives_p[1] = min(drives_p[1], drives_p[2])
    return drives_n, drives_p


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header", help="corner header that sets models, temperature and vdd")
    parser.add_argument("workdir")
    parser.add_argument("--band9-node-ps", type=float, default=330.0, help="band 9 node fall at the sizing load")
    parser.add_argument("--band0-ps", type=float, default=218.0, help="stage delay of band 0, code 0")
    parser.add_argument("--intrinsic-ps", type=float, default=90.0, help="stage delay that no limiter moves")
    parser.add_argument("--passes", type=int, default=3, help="stage correction passes")
    parser.add_argument("--start", help="json with drives_n and drives_p to start the correction from")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    os.makedirs(args.workdir, exist_ok=True)

    if args.start:
        with open(args.start) as handle:
            start = json.load(handle)
        drives_n, drives_p = start["drives_n"], start["drives_p"]
    else:
        drives_n = tables(args.header, args.workdir, args.jobs, args.band9_node_ps)
        drives_p = [P_RATIO * drive for drive in drives_n]

    for step in range(args.passes + 1):
        found = measure_stage(args.header, args.workdir, drives_n, drives_p, 4e-9, args.jobs)
        print("pass %d" % step)
        print("%5s %9s %9s %9s %7s %7s" % ("band", "rise_c0", "fall_c0", "rise_c63", "range", "ratio"))
        for band in range(BANDS):
            rise, fall = found[(band, 0)]
            ratio = rise / found[(band - 1, 0)][0] if band else float("nan")
            print("%5d %9.1f %9.1f %9.1f %7.3f %7.3f" % (band, rise, fall, found[(band, 63)][0],
                                                         found[(band, 63)][0] / rise - 1, ratio))
        with open(os.path.join(args.workdir, "drives_pass%d.json" % step), "w") as handle:
            json.dump({"drives_n": drives_n, "drives_p": drives_p,
                       "measured": {"%d_%d" % key: value for key, value in found.items()}}, handle, indent=1)
        if step < args.passes:
            drives_n, drives_p = correct(drives_n, drives_p, found, args.band0_ps, args.intrinsic_ps)


if __name__ == "__main__":
    main()
