import argparse
import os
import sys

from line_sweep import BANDS, SweepError, coarse_ends, coarse_sweep, cpu_minutes, deck, measure, plan, simulate

# The drawn line may run far slower than the schematic, so its window comes from a coarse sweep of the
# extracted netlist at codes 0 and 63 of band 0 and the band measured.
WARMUP = 1


def line_delay(header, netlist, line_path, workdir, corner, band=0, code=0):
    for path in (header, netlist, line_path):
        if not os.path.isfile(path):
            raise SweepError(f"missing input {path}")
    if not 0 <= code <= 63:
        raise SweepError(f"no fine code {code}")
    if band not in BANDS:
        raise SweepError(f"no band {band}")
    os.makedirs(workdir, exist_ok=True)
    coarse = coarse_sweep(header, netlist, workdir, line_path=line_path, bands=sorted({0, band}))
    timing = plan(band, coarse_ends(coarse, bands=(band,)))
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
