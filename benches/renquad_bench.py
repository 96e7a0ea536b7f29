#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_deck  # noqa: E402
import measure  # noqa: E402

LOOP_PERIOD_S = 1.25e-9
LOCK_DELAY_NS = 1.25
START_OFFSET_CODES = 8
LOCK_BANDS = 2


# ENVIRONMENT
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"renquad_bench: {', '.join(missing)} not set; run it through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def emit(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  $ {unit}" if unit else ""), flush=True)


def cpu_minutes():
    """CPU time of this script and every simulation it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# BLOCKS
def blocks(env, folder):
    import detector_offset
    import line_sweep

    table = line_sweep.sweep(env["header"], env["netlist"], folder / "line", env["corner"])
    with open(folder / "line" / "line_table.csv", "w") as out:
        out.write("band,code,delay_ns\n")
        out.writelines(f"{b},{c},{d:.6f}\n" for b, c, d in zip(table["band"], table["code"], table["delay_ns"]))
    figures = measure.line_figures(table["band"], table["code"], table["delay_ns"])
    for name in ("line_min_ns", "line_max_ns", "band_overlap_codes", "fine_step_max_ps", "fine_step_min_ps"):
        emit(name, figures[name])

    offset = detector_offset.offset(env["header"], env["netlist"], folder / "detector", env["corner"])
    emit("detector_offset_ps", offset["detector_offset_ps"])
    return table


# LOOP
def loop(env, folder):
    import line_sweep

    # Only the two bands whose expected delay at code 32 is nearest 1.25 ns are swept, side by side.
    bands = sorted(line_sweep.BANDS, key=lambda band: abs(line_sweep.plan(band, env["corner"])["expected"] - LOCK_DELAY_NS))
    table = line_sweep.sweep(env["header"], env["netlist"], folder / "line", env["corner"], bands=bands[:LOCK_BANDS],
                             jobs=LOCK_BANDS)
    band, code = loop_deck.lock_point(table["band"], table["code"], table["delay_ns"], LOCK_DELAY_NS)
    start = code - START_OFFSET_CODES
    if start < 0:
        raise ValueError(f"lock code {code} of band {band} leaves no room to start 8 codes below")
    emit("loop_band", band)
    emit("loop_lock_code_estimate", code)

    run = folder / "loop"
    run.mkdir(parents=True, exist_ok=True)
    deck = loop_deck.Deck(header=env["header"], netlist=env["netlist"], vdd=float(env["vdd"]),
                          period=LOOP_PERIOD_S, band=band, fine=start)
    result = deck.run(run)
    for name, value in loop_deck.figures(result, LOOP_PERIOD_S, float(env["vdd"])).items():
        emit(name, value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("blocks", "loop"))
    bench = parser.parse_args().bench
    env = environment()
    folder = Path(env["dir"])
    try:
        blocks(env, folder) if bench == "blocks" else loop(env, folder)
    except (ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"renquad_bench: {bench} failed after {cpu_minutes():.1f} CPU minutes: {error}", file=sys.stderr)
        return 1
    emit("cpu_minutes", cpu_minutes(), "min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
