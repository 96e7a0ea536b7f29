#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import line_sweep  # noqa: E402
import measure  # noqa: E402
from model import cosim, runs  # noqa: E402
from model.line import LineTable, temperature_coefficients  # noqa: E402


# ENVIRONMENT
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"renquad_bench: {', '.join(missing)} not set; run it through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


# Two bands at a time, so that a fault's rerun of this bench at three corners fills the machine.
SWEEP_JOBS = 2


def emit(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  $ {unit}" if unit else ""), flush=True)


# BLOCKS
def blocks(env, folder):
    import detector_offset
    import harmonic_check
    import line_sweep

    # LINE
    # The coarse sweep sets the windows of the full sweep, whose own codes 0 and 63 set those of the
    # sweep at the second temperature.
    coarse = line_sweep.coarse_sweep(env["header"], env["netlist"], folder / "line")
    print(f"coarse line sweep: {coarse['cpu_seconds'] / 60:.1f} CPU minutes", flush=True)
    table = line_sweep.sweep(env["header"], env["netlist"], folder / "line", env["corner"],
                             ends=line_sweep.coarse_ends(coarse), jobs=SWEEP_JOBS)
    line_sweep.write_table(table, folder / "line" / "line_table.csv")
    print(f"line sweep: {table['cpu_seconds'] / 60:.1f} CPU minutes", flush=True)
    figures = measure.line_figures(table["band"], table["code"], table["delay_ns"])
    for name in ("line_min_ns", "line_max_ns", "band_overlap_codes", "fine_step_max_ps", "fine_step_min_ps"):
        emit(name, figures[name])

    # SECOND TEMPERATURE
    celsius = float(env["temp"])
    line = LineTable.from_rows(rows(table), table_celsius=celsius)
    drifted_celsius = celsius + runs.drifts(celsius)[0]
    drift = line_sweep.sweep(env["header"], env["netlist"], folder / "line_drift", env["corner"],
                             ends=line_sweep.coarse_ends(table), codes=line_sweep.DRIFT_CODES,
                             warmup=line_sweep.DRIFT_WARMUP, celsius=drifted_celsius, jobs=SWEEP_JOBS)
    line_sweep.write_table(drift, folder / "line_drift" / "line_table.csv")
    print(f"line sweep at {drifted_celsius:g} C: {drift['cpu_seconds'] / 60:.1f} CPU minutes", flush=True)
    coefficients = temperature_coefficients(line, LineTable.from_rows(rows(drift), table_celsius=drifted_celsius))
    line = line.with_coefficients(coefficients)
    print(f"line temperature coefficients from {celsius:g} to {drifted_celsius:g} C, per degree: "
          + ", ".join(f"band {band} {value:.3e}" for band, value in sorted(coefficients.items())), flush=True)

    # DETECTOR
    offset = detector_offset.offset(env["header"], env["netlist"], folder / "detector", env["corner"])
    emit("detector_offset_ps", offset["detector_offset_ps"])
    history = detector_offset.history(env["header"], env["netlist"], folder / "detector", env["corner"],
                                      offset["detector_offset_ps"])
    emit("detector_history_band_ps", history["detector_history_band_ps"], "ps")
    wake = detector_offset.wake(env["header"], env["netlist"], folder / "detector", env["corner"])
    emit("detector_wake_ns", wake["reference_settle_ns"], "ns")
    emit("detector_standby_ua", wake["standby_current_ua"], "uA")
    detector_mismatch(env, folder, offset["detector_offset_ps"])

    harmonic = harmonic_check.window(env["header"], env["netlist"], folder / "harmonic", env["corner"])
    for case in harmonic["cases"]:
        if case["low_ps"] is None:
            print(f"harmonic case {case['period_ps'] / 1e3:g} ns {case['duty']:.0%}: reads one period at no delay "
                  f"({case.get('pattern', 'no pattern')})", flush=True)
        else:
            print(f"harmonic case {case['period_ps'] / 1e3:g} ns {case['duty']:.0%}: one period for "
                  f"{case['low_ps']:.0f} < D <= {case['high_ps']:.0f} ps", flush=True)

    # MODEL ON THIS RUN'S LINE, DETECTOR AND HARMONIC CHECK
    import logic_bench

    offset_ps = offset["detector_offset_ps"]
    logic = cosim.Logic(folder / "model")
    notes = []
    cold = runs.cold_lock_cycles(line, offset_ps, logic, harmonic=harmonic, notes=notes)
    relock = runs.relock_cycles(line, offset_ps, logic, harmonic=harmonic, notes=notes,
                                reference_settle_ps=wake["reference_settle_ns"] * 1e3)
    for note in notes:
        print(f"model: {note}", flush=True)
    emit("cold_lock_cycles", cold, "cycles")
    emit("relock_cycles", relock, "cycles")

    # LOGIC CASES ON THIS RUN'S LINE
    failures, lines = logic_bench.run_line(folder / "logic", logic_bench.Line(line, offset_ps, harmonic))
    for text in lines:
        print(f"logic {text}", flush=True)
    emit("logic_failures", failures, "failures")

    return table


# The eight samples run at the typical process only, as the quad bench draws its samples.
def detector_mismatch(env, folder, nominal_ps):
    import detector_offset

    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process != "tt" or os.environ.get("SIGNOFF_SEED"):
        print(f"detector mismatch samples: not run at process {process or 'unknown'}"
              f"{' in a mismatch sample' if os.environ.get('SIGNOFF_SEED') else ''}, only at tt", flush=True)
        return
    library = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    before = line_sweep.cpu_minutes()
    offsets = detector_offset.mismatch_offsets(env["header"], env["netlist"], folder / "detector_mismatch", library,
                                               process, nominal_ps)
    summary = detector_offset.mismatch_summary(offsets)
    print("detector offset by seed: " + ", ".join(f"{seed} {value:+.2f} ps" for seed, value in offsets.items()),
          flush=True)
    emit("detector_offset_mc_ps", summary["worst_ps"], "ps")
    emit("detector_offset_mc_sigma_ps", summary["sigma_ps"], "ps")
    print(f"detector mismatch samples: {line_sweep.cpu_minutes() - before:.2f} CPU minutes", flush=True)


def rows(table):
    return list(zip(table["band"], table["code"], table["delay_ns"]))


# LOOP
def loop(env, folder):
    import loop_bench

    # A make target sets the input rate to record the slow end of the range. Sign-off leaves it unset,
    # and a loop run at another rate prints no model agreement, so its row fails there.
    megahertz = float(os.environ.get("RENQUAD_LOOP_INPUT_MHZ", "800"))
    if os.environ.get("RENQUAD_LOOP_BAND_MOVES"):
        import band_moves
        print("loop: band moves down and up from presets one band off lock, no model", flush=True)
        band_moves.run(env, folder, emit)
    elif megahertz == 800:
        loop_bench.run(env, folder, emit)
    else:
        print(f"loop at {megahertz:g} MHz: acquisition only", flush=True)
        loop_bench.run_slow_end(env, folder, emit, 1e-6 / megahertz)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("blocks", "loop"))
    bench = parser.parse_args().bench
    env = environment()
    folder = Path(env["dir"])
    try:
        blocks(env, folder) if bench == "blocks" else loop(env, folder)
    except (ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"renquad_bench: {bench} failed after {line_sweep.cpu_minutes():.1f} CPU minutes: {error}", file=sys.stderr)
        return 1
    emit("cpu_minutes", line_sweep.cpu_minutes(), "min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
