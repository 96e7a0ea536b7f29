import argparse
import os
import sys

from line_sweep import CODE_SETTLE_NS, SweepError, cpu_minutes, deck, measure, plan, simulate

# The drawn line may run far slower than the schematic, so each window holds up to four times the
# schematic's expected delay at band 0 and one warm-up period keeps the run within its CPU budget.
# The slow end is nearer its schematic figure, so twice is enough there and halves the run.
SLOWDOWN = {0: 4.0, 9: 2.0}
WARMUP = 1


def timing_for(corner, band=0):
    if band not in SLOWDOWN:
        raise SweepError(f"no window for band {band}")
    timing = plan(band, corner)
    timing["longest"] = SLOWDOWN[band] * timing["expected"]
    timing["period"] = timing["longest"] + CODE_SETTLE_NS + 2 * timing["guard"]
    return timing


def line_delay(header, netlist, line_path, workdir, corner, band=0, code=0):
    for path in (header, netlist, line_path):
        if not os.path.isfile(path):
            raise SweepError(f"missing input {path}")
    if not 0 <= code <= 63:
        raise SweepError(f"no fine code {code}")
    os.makedirs(workdir, exist_ok=True)
    timing = timing_for(corner, band)
    stem = os.path.join(workdir, f"line_{corner}_band{band}_code{code}")
    text, changes, pulses = deck(header, netlist, line_path, band, timing, stem + ".txt", codes=(code,),
                                 warmup={code: WARMUP})
    simulate(stem, text, header, workdir)
    points = measure(stem + ".txt", changes, pulses, codes=(code,))
    if not points:
        raise SweepError(f"{stem}: no whole edge in the code window")
    return points[0][1]


def figure_name(band, code):
    return "line_min_ns" if (band, code) == (0, 0) else f"line_band{band}_code{code}_ns"


def main(argv=()):
    # Sign-off runs band 0 code 0. Band 9 code 63 is run by hand on an extracted netlist, with the
    # same environment, for the ratio of the drawn line to the schematic at the slow end.
    parser = argparse.ArgumentParser(prog="line_drawn")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--code", type=int, default=0)
    options = parser.parse_args(list(argv))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"line_drawn: {missing} is not set", file=sys.stderr)
        return 1

    # The netlist holds the extracted renquad_line, so the deck's own line include stays empty.
    os.makedirs(workdir, exist_ok=True)
    empty = os.path.join(workdir, "line_from_netlist.spice")
    with open(empty, "w") as handle:
        handle.write("* renquad_line comes from the extracted netlist\n")
    try:
        delay = line_delay(header, netlist, empty, os.path.join(workdir, "line"), corner, options.band, options.code)
    except SweepError as error:
        print(f"line_drawn: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return 1
    print(f"{figure_name(options.band, options.code)} = {delay:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
