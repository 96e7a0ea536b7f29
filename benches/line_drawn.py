import os
import sys

from line_sweep import CODE_SETTLE_NS, SweepError, cpu_minutes, deck, measure, plan, simulate

# The drawn line may run far slower than the schematic, so each window holds up to four times the
# schematic's expected delay and one warm-up period keeps the run within its CPU budget.
SLOWDOWN = 4.0
WARMUP = {0: 1}


def timing_for(corner):
    timing = plan(0, corner)
    timing["longest"] = SLOWDOWN * timing["expected"]
    timing["period"] = timing["longest"] + CODE_SETTLE_NS + 2 * timing["guard"]
    return timing


def line_min(header, netlist, line_path, workdir, corner):
    for path in (header, netlist, line_path):
        if not os.path.isfile(path):
            raise SweepError(f"missing input {path}")
    os.makedirs(workdir, exist_ok=True)
    timing = timing_for(corner)
    stem = os.path.join(workdir, f"line_{corner}_band0_code0")
    text, changes, pulses = deck(header, netlist, line_path, 0, timing, stem + ".txt", codes=(0,), warmup=WARMUP)
    simulate(stem, text, header, workdir)
    points = measure(stem + ".txt", changes, pulses, codes=(0,))
    if not points:
        raise SweepError(f"{stem}: no whole edge in the code window")
    return points[0][1]


def main():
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
        delay = line_min(header, netlist, empty, os.path.join(workdir, "line"), corner)
    except SweepError as error:
        print(f"line_drawn: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return 1
    print(f"line_min_ns = {delay:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
