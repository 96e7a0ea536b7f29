#!/usr/bin/env python3
import argparse
import math
import os
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tap_fixture  # noqa: E402
from tap_fixture import FixtureError, REPOSITORY  # noqa: E402

LIMITS = REPOSITORY / "signoff" / "renquad.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
PERIODS = 7
SKIPPED = 3  # periods before the measured edges
STEP_PS = 1.0
JOBS = 2
FIGURES = ("clock_difference_ps", "det_difference_ps")
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


# CORNERS AND HEADERS
def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table.get("corner", [])}


def model_lines(kit, process, res="typ", cap="typ", mismatch=True):
    """The cards of the kit's section for process, with whole paths. The kit pairs its passive
    corners with typical transistors only, so a high or low passive corner is swapped in here."""
    section = process + ("_mm" if mismatch else "")
    text = Path(kit).read_text()
    start = text.find("\n.lib %s\n" % section)
    if start < 0:
        raise FixtureError("%s has no section %s" % (kit, section))
    body = text[start:text.index("\n.endl", start + 1)].splitlines()[2:]
    lines = []
    for line in body:
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            line = ".include %s" % (Path(kit).parent / words[1].strip("\"'"))
        lines.append(line)
    if res != "typ":
        swapped = [line.replace("res_nom", "res_%s" % res).replace("cap_nom", "cap_%s" % cap)
                   .replace("res_typical__cap_typical", "res_%s__cap_%s" % (res, cap)) for line in lines]
        if swapped == lines:
            raise FixtureError("section %s names no passive corner to replace" % section)
        lines = swapped
    return lines


def header(corner, seed, kit=KIT):
    """Models, seed, temperature and supply of one mismatch sample (seed None: no mismatch)."""
    lines = model_lines(kit, corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"), seed is not None)
    lines += [".option seed=%d" % (seed or 1), ".temp %g" % corner["temp"], ".param vdd=%g" % corner["vdd"]]
    return "\n".join(lines) + "\n"


# DECKS
def trims_of(ports):
    return ["trim_%d" % bit for bit in range(tap_fixture.TRIM_BITS)] if "trim_0" in ports else None


def cells_text(cells):
    """Each version's tap load under its own name, and its ports."""
    texts, ports = [], {}
    for version, path in cells.items():
        text = Path(path).read_text()
        ports[version] = tap_fixture.subckt_ports(text, "renquad_tap_load")
        texts.append(tap_fixture.renamed_cell(text, "renquad_tap_load_%s" % version))
    return "\n".join(texts), ports


def pair_deck(header_path, cells_path, ports, data_path, pairs=1):
    """For each version, pairs of tap loads, each pair on its own driven tap, trims at 16."""
    stop = tap_fixture.START_NS + PERIODS * tap_fixture.PERIOD_NS
    lines = ["* two tap loads on one tap", ".include %s" % header_path, ".include %s" % cells_path, "",
             "vsupply supply 0 {vdd}"] + tap_fixture.fixed_trims("trim")
    vectors = ["v(supply)"]
    for version, cell_ports in ports.items():
        for pair in range(pairs):
            tag = "%s%d" % (version, pair)
            lines += tap_fixture.driver("tap_" + tag, tag)
            for side in ("a", "b"):
                lines += tap_fixture.loaded_tap_load("%s_%s" % (tag, side), cell_ports, trims_of(cell_ports),
                                                     tap="tap_" + tag, cell="renquad_tap_load_%s" % version)
                vectors += ["v(out_%s_%s)" % (tag, side), "v(det_%s_%s)" % (tag, side)]
    lines += [".option klu method=trap",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save %s" % " ".join(vectors),
              "tran %gp %.4fn 0 %gp" % (STEP_PS, stop, STEP_PS),
              "wrdata %s %s" % (data_path, " ".join(vectors)),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def charge_deck(header_path, cells_path, ports, data_path):
    """One driver with no tap load and one driver for each version with one loaded tap load."""
    stop = tap_fixture.START_NS + PERIODS * tap_fixture.PERIOD_NS
    lines = ["* tap charge", ".include %s" % header_path, ".include %s" % cells_path, "",
             "vsupply supply 0 {vdd}"] + tap_fixture.fixed_trims("trim") + tap_fixture.driver("tap_none", "none")
    vectors = ["v(supply)", "i(vprobe_none)"]
    for version, cell_ports in ports.items():
        lines += tap_fixture.driver("tap_" + version, version)
        lines += tap_fixture.loaded_tap_load(version, cell_ports, trims_of(cell_ports), tap="tap_" + version,
                                             cell="renquad_tap_load_%s" % version)
        vectors.append("i(vprobe_%s)" % version)
    lines += [".option klu method=trap",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save %s" % " ".join(vectors),
              "tran %gp %.4fn 0 %gp" % (STEP_PS, stop, STEP_PS),
              "wrdata %s %s" % (data_path, " ".join(vectors)),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


# MEASURES
def edge_differences(wave, first, second, skipped=SKIPPED):
    """Mean lateness (ps) of first's rising edges against second's, over the edges after skipped ones.
    Both must rise once a source period."""
    vdd = float(numpy.median(wave["v(supply)"]))
    times = {}
    for name in (first, second):
        times[name] = tap_fixture.crossings(wave["time"], wave[name], vdd / 2)
        if len(times[name]) != PERIODS:
            raise FixtureError("%s rises %d times in %d periods" % (name, len(times[name]), PERIODS))
    difference = (times[first] - times[second])[skipped:] * 1e12
    if numpy.any(numpy.abs(difference) > 0.25 * tap_fixture.PERIOD_NS * 1e3):
        raise FixtureError("%s and %s are more than a quarter period apart" % (first, second))
    return float(difference.mean())


def rising_charge_ff(wave, probe, skipped=SKIPPED):
    """Mean charge (fF at the supply) drawn through a probe from each rising tap edge to the next fall."""
    vdd = float(numpy.median(wave["v(supply)"]))
    time, current = wave["time"], wave[probe]
    charges = []
    for n in range(skipped, PERIODS):
        start = (tap_fixture.START_NS + n * tap_fixture.PERIOD_NS) * 1e-9
        stop = start + 0.5 * tap_fixture.PERIOD_NS * 1e-9
        inside = (time >= start) & (time <= stop)
        if numpy.count_nonzero(inside) < 10:
            raise FixtureError("fewer than 10 samples in the rising window at %.4g s" % start)
        grid = numpy.concatenate(([start], time[inside], [stop]))
        charges.append(numpy.trapezoid(numpy.interp(grid, time, current), grid))
    return float(numpy.mean(charges)) / vdd * 1e15


def spread(values):
    """rms, mean, standard deviation and largest magnitude of per-sample differences."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("a spread needs at least two samples")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("a sample holds NaN or an infinite value")
    return {"rms": float(math.sqrt(numpy.mean(values ** 2))), "mean": float(values.mean()),
            "sigma": float(values.std(ddof=1)), "worst": float(values[numpy.argmax(numpy.abs(values))])}


# RUNS
def run_seed(job):
    """Clock-pin and det-pin differences of every pair of one seed, by version."""
    corner, seed, cells_path, ports, folder, pairs = job
    folder = Path(folder) / ("seed%02d" % seed)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, seed))
    text, vectors = pair_deck("header.spice", cells_path, ports, "pair.txt", pairs)
    wave = tap_fixture.read_wave(tap_fixture.simulate(folder, "pair", text), vectors)
    found = {}
    for version in ports:
        for pair in range(pairs):
            tag = "%s%d" % (version, pair)
            found.setdefault(version, []).append({
                "clock_difference_ps": edge_differences(wave, "v(out_%s_a)" % tag, "v(out_%s_b)" % tag),
                "det_difference_ps": edge_differences(wave, "v(det_%s_a)" % tag, "v(det_%s_b)" % tag)})
    return seed, found


def run_charge(corner, cells_path, ports, folder):
    """Input charge (fF) of each version's tap load with its loads, at the corner with no mismatch."""
    folder = Path(folder) / "charge"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, None))
    text, vectors = charge_deck("header.spice", cells_path, ports, "charge.txt")
    wave = tap_fixture.read_wave(tap_fixture.simulate(folder, "charge", text), vectors)
    bare = rising_charge_ff(wave, "i(vprobe_none)")
    return {version: abs(rising_charge_ff(wave, "i(vprobe_%s)" % version) - bare) for version in ports}


def cpu_minutes():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--pairs", type=int, default=1, help="pairs of each version in a seed's deck")
    parser.add_argument("--before", required=True, help="tap_load.spice before the change")
    parser.add_argument("--after", default=str(REPOSITORY / "analog" / "tap_load.spice"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    table = corners()
    if args.corner not in table:
        raise SystemExit("tap_mismatch: no corner %s in %s" % (args.corner, LIMITS))
    corner = table[args.corner]
    cells = {"before": os.path.abspath(args.before), "after": os.path.abspath(args.after)}
    for path in cells.values():
        if not os.path.isfile(path):
            raise SystemExit("tap_mismatch: missing %s" % path)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    text, ports = cells_text(cells)
    cells_path = folder / "cells.spice"
    cells_path.write_text(text)
    jobs = [(corner, seed, cells_path, ports, folder, args.pairs) for seed in range(1, args.seeds + 1)]
    samples = {version: [] for version in cells}
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for seed, found in pool.map(run_seed, jobs):
                for version, rows in found.items():
                    samples[version] += rows
                    for row in rows:
                        print("seed %2d %s: clock %+.3f ps, det %+.3f ps" % (
                            seed, version, row["clock_difference_ps"], row["det_difference_ps"]), flush=True)
        charge = run_charge(corner, cells_path, ports, folder)
        for version in cells:
            for figure in FIGURES:
                stats = spread([row[figure] for row in samples[version]])
                print("%s %s: rms %.3f ps, mean %+.3f ps, sigma %.3f ps, worst %+.3f ps over %d pairs" % (
                    version, figure, stats["rms"], stats["mean"], stats["sigma"], stats["worst"],
                    len(samples[version])))
            print("%s tap charge: %.2f fF" % (version, charge[version]))
    except (FixtureError, ValueError) as error:
        print("tap_mismatch: failed after %.1f CPU minutes: %s" % (cpu_minutes(), error), file=sys.stderr)
        return 1
    print("added tap charge: %.2f fF" % (charge["after"] - charge["before"]))
    print("cpu_minutes = %.4g" % cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
