import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD_PS = 1250.0
SOURCE_EDGE_PS = 30.0
SOURCE_RESISTOR_UM = 5.5    # res_high_po_0p35 length, about 70 ps 10-90 on the tap node at tt
FIRST_EDGE_PS = 1000.0
WARMUP_CYCLES = 3
COARSE_SPAN_PS = 50.0
COARSE_STEP_PS = 5.0
FINE_STEP_PS = 0.25
FINE_MARGINS_PS = (1.25, 10.0)  # fine ramp reaches this far beyond the coarse bracket, then the retry
SAMPLE_AT = 0.9             # share of a period after the clk edge where early is read
MAX_STEP_PS = 5.0          # a bounded step keeps KLU out of timestep trouble at ss
# HISTORY CHECK
# Each lateness near the offset follows a run of early and then a run of late decisions. A decision
# that still depends on that history after HISTORY_SETTLE periods means some node kept the last one.
HISTORY_SPAN_PS = 0.75
HISTORY_STEP_PS = 0.125
HISTORY_LEAD = 3            # periods 10 ps early or late ahead of each lateness
HISTORY_HOLD = 5            # periods at the lateness
HISTORY_SETTLE = 2          # of those, not judged
HISTORY_LEAD_PS = 10.0
TIMEOUT_S = 300
HISTORY_TIMEOUT_S = 1200    # about 170 s on a loaded machine

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
SPICE_ERROR = re.compile(r"^\s*(error|.*fatal|.*singular matrix|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


def _pwl(rising_ps, high_ps):
    """Rail-to-rail pulses rising at the given times, each high for high_ps."""
    points = [(0.0, "0")]
    for previous, start in zip(rising_ps, rising_ps[1:]):
        if start - (previous + high_ps + SOURCE_EDGE_PS) < 4 * SOURCE_EDGE_PS:
            raise ValueError(f"pulse at {start} ps starts before the tap has settled low")
    for start in rising_ps:
        points += [(start, "0"), (start + SOURCE_EDGE_PS, "{vdd}"),
                   (start + high_ps, "{vdd}"), (start + high_ps + SOURCE_EDGE_PS, "0")]
    return " ".join(f"{time:.3f}p {level}" for time, level in points)


def tap_load_line(name, tap, out, det, aux, netlist_path):
    """A tap load instance for the cell in the netlist, its trim (where it has one) at the middle code."""
    match = re.search(r"^\.subckt\s+renquad_tap_load\s+(.*(?:\n\+.*)*)", pathlib.Path(netlist_path).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise RuntimeError(f"no renquad_tap_load in {netlist_path}")
    pins = {"tap": tap, "out": out, "det": det, "aux": aux, "vdd": "vdd", "vss": "vss",
            "trim_0": "vss", "trim_1": "vss", "trim_2": "vss", "trim_3": "vss", "trim_4": "vdd"}
    ports = match.group(1).replace("\n+", " ").split()
    unknown = [port for port in ports if port.lower() not in pins]
    if unknown:
        raise RuntimeError(f"renquad_tap_load has ports this bench cannot drive: {' '.join(unknown)}")
    return " ".join([name] + [pins[port.lower()] for port in ports] + ["renquad_tap_load"])


def _deck(header_path, netlist_path, offsets_ps):
    """One transient: tap0 at a fixed 800 MHz, tap360 moved by offsets_ps[k] in cycle k."""
    cycles = WARMUP_CYCLES + len(offsets_ps)
    shifts = [0.0] * WARMUP_CYCLES + list(offsets_ps)
    clock_edges = [FIRST_EDGE_PS + k * PERIOD_PS for k in range(cycles)]
    data_edges = [edge + shift for edge, shift in zip(clock_edges, shifts)]
    stop_ps = max(clock_edges[-1], data_edges[-1]) + PERIOD_PS

    lines = [
        "detector offset from the tap nodes",
        f".include {header_path}",
        f".include {netlist_path}",
        ".option klu method=trap",
        "",
        "* SUPPLY",
        "v_vdd vdd 0 {vdd}",
        "v_vss vss 0 0",
        "",
        "* TAP DRIVERS",
        f"v_src0 src0 0 pwl({_pwl(clock_edges, PERIOD_PS / 2)})",
        f"v_src360 src360 0 pwl({_pwl(data_edges, PERIOD_PS / 2)})",
        f"x_rsrc0 src0 tap0 vss sky130_fd_pr__res_high_po_0p35 l={SOURCE_RESISTOR_UM}",
        f"x_rsrc360 src360 tap360 vss sky130_fd_pr__res_high_po_0p35 l={SOURCE_RESISTOR_UM}",
        "",
        "* TAP LOADS AT TRIM 16, 25 FF SAMPLER AND 21.6 FF DIVIDER AND HARMONIC CHECK DUMMIES",
        tap_load_line("x_load0", "tap0", "out0", "det0", "aux0", netlist_path),
        tap_load_line("x_load360", "tap360", "out360", "det360", "aux360", netlist_path),
        "x_out0 out0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=2.28",
        "x_out360 out360 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=2.28",
        "x_aux0 aux0 vss sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10",
        "x_aux360 aux360 vss sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10",
        "",
        "* DETECTOR",
        "x_detector det0 det360 vdd early vdd vss renquad_detector",
        "",
        "* MEASURES",
        f".meas tran supply find v(vdd) at={FIRST_EDGE_PS / 2:.3f}p",
    ]
    # Skews are measured as differences in ngspice. A crossing time printed on its own keeps six
    # digits, which is 1 ps resolution once the run passes 100 ns.
    for k in range(WARMUP_CYCLES, cycles):
        index = k - WARMUP_CYCLES
        lines += [
            f".meas tran tap_skew_{index} trig v(tap0) val='vdd/2' rise={k + 1} targ v(tap360) val='vdd/2' rise={k + 1}",
            f".meas tran det_skew_{index} trig v(det0) val='vdd/2' rise={k + 1} targ v(det360) val='vdd/2' rise={k + 1}",
            f".meas tran early_{index} find v(early) at={clock_edges[k] + SAMPLE_AT * PERIOD_PS:.3f}p",
        ]
    lines += ["", f".tran 1p {stop_ps:.3f}p 0 {MAX_STEP_PS:g}p", ".end", ""]
    return "\n".join(lines)


def _run(deck_text, workdir, name, timeout_s=TIMEOUT_S):
    """Run one deck in workdir and return its measures."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout_s, env=dict(os.environ))
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log_path}")
    error = SPICE_ERROR.search(log)
    if error:
        raise RuntimeError(f"ngspice reported '{error.group(0).strip()}', see {log_path}")
    return {key.lower(): float(value) for key, value in MEASURE_LINE.findall(log)}


def _require(measures, key, log_hint):
    if key not in measures:
        raise RuntimeError(f"measure {key} missing, see {log_hint}")
    return measures[key]


def decisions(header_path, netlist_path, workdir, name, offsets_ps, timeout_s=TIMEOUT_S):
    """Detector decision for each tap360 offset, with the offsets seen at the taps and at det0/det360."""
    deck = _deck(os.path.abspath(header_path), os.path.abspath(netlist_path), offsets_ps)
    measures = _run(deck, workdir, name, timeout_s)
    log_hint = pathlib.Path(workdir) / f"{name}.log"
    supply = _require(measures, "supply", log_hint)
    rows = []
    for index in range(len(offsets_ps)):
        tap_skew = _require(measures, f"tap_skew_{index}", log_hint)
        det_skew = _require(measures, f"det_skew_{index}", log_hint)
        level = _require(measures, f"early_{index}", log_hint) / supply
        early = None if 0.2 < level < 0.8 else level > 0.5    # None: still metastable when sampled
        rows.append({"tap_skew_ps": tap_skew * 1e12, "det_skew_ps": det_skew * 1e12, "early": early})
    return rows


def _flip(rows, tolerance_ps):
    """Last early and first not-early tap skew along a rising ramp (crossed when decisions chatter)."""
    pattern = "".join({True: "1", False: "0", None: "x"}[row["early"]] for row in rows)
    if rows[0]["early"] is not True or rows[-1]["early"] is not False:
        raise RuntimeError(f"the ramp does not run from early to not early ({pattern})")
    last_early = max(row["tap_skew_ps"] for row in rows if row["early"] is True)
    first_late = min(row["tap_skew_ps"] for row in rows if row["early"] is False)
    low, high = min(last_early, first_late), max(last_early, first_late)
    unresolved = [row["tap_skew_ps"] for row in rows if row["early"] is None]
    if any(not low - tolerance_ps <= skew <= high + tolerance_ps for skew in unresolved):
        raise RuntimeError(f"early unresolved away from the flip ({pattern})")
    return last_early, first_late, len(unresolved)


def offset(header_path, netlist_path, workdir, corner_name, centre_ps=0.0, span_ps=COARSE_SPAN_PS):
    """Tap360 skew at which early flips (positive: tap360 must arrive late to read as not early)."""
    count = int(round(2 * span_ps / COARSE_STEP_PS)) + 1
    coarse = [centre_ps - span_ps + k * COARSE_STEP_PS for k in range(count)]
    rows = decisions(header_path, netlist_path, workdir, f"detector_offset_{corner_name}_coarse", coarse)
    last_early, first_late, _ = _flip(rows, COARSE_STEP_PS)

    # A ramp that misses the flip gets one wider retry. Mismatch seed 6 at tt read early up to 11.25 ps on
    # the fine ramp after its coarse ramp had flipped by 10 ps.
    coarse_flip = (last_early, first_late)
    for margin in FINE_MARGINS_PS:
        start = min(coarse_flip) - margin
        count = int(round((abs(coarse_flip[1] - coarse_flip[0]) + 2 * margin) / FINE_STEP_PS)) + 1
        fine = [start + k * FINE_STEP_PS for k in range(count)]
        suffix = "" if margin == FINE_MARGINS_PS[0] else "_wide"
        rows = decisions(header_path, netlist_path, workdir, f"detector_offset_{corner_name}_fine{suffix}", fine)
        try:
            last_early, first_late, unresolved = _flip(rows, FINE_STEP_PS)
            break
        except RuntimeError:
            if margin == FINE_MARGINS_PS[-1]:
                raise

    skews = [row["det_skew_ps"] - row["tap_skew_ps"] for row in rows]
    return {
        "detector_offset_ps": (last_early + first_late) / 2,
        "detector_offset_resolution_ps": FINE_STEP_PS,
        "detector_mixed_zone_ps": max(last_early - first_late, 0.0),
        "detector_unresolved_cycles": unresolved,
        "detector_input_skew_ps": sum(skews) / len(skews),
    }


def history_band(points, step_ps):
    """Width of lateness over which the settled decisions still depend on the history.

    points holds (skew_ps, after_early, after_late), each a list of decisions (True, False or None for
    unresolved). A point counts when its decisions are not all equal; the width runs from the first to
    the last such point, plus one step, and is 0 when there is none.
    """
    if not points:
        raise RuntimeError("the history check holds no lateness")
    dependent = []
    for skew, after_early, after_late in points:
        decisions = list(after_early) + list(after_late)
        if not after_early or not after_late:
            raise RuntimeError(f"no settled decisions at {skew:.2f} ps")
        if None in decisions or len(set(decisions)) > 1:
            dependent.append(skew)
    if not dependent:
        return 0.0
    return max(dependent) - min(dependent) + step_ps


def history(header_path, netlist_path, workdir, corner_name, offset_ps):
    """History band around the offset, from one transient."""
    count = int(round(2 * HISTORY_SPAN_PS / HISTORY_STEP_PS)) + 1
    latenesses = [offset_ps - HISTORY_SPAN_PS + k * HISTORY_STEP_PS for k in range(count)]
    sequence = []
    for lateness in latenesses:
        sequence += [-HISTORY_LEAD_PS] * HISTORY_LEAD + [lateness] * HISTORY_HOLD
        sequence += [HISTORY_LEAD_PS] * HISTORY_LEAD + [lateness] * HISTORY_HOLD
    rows = decisions(header_path, netlist_path, workdir, f"detector_history_{corner_name}", sequence,
                     HISTORY_TIMEOUT_S)
    block = 2 * (HISTORY_LEAD + HISTORY_HOLD)
    points = []
    for k in range(count):
        first = rows[k * block + HISTORY_LEAD: k * block + HISTORY_LEAD + HISTORY_HOLD]
        second = rows[k * block + 2 * HISTORY_LEAD + HISTORY_HOLD: (k + 1) * block]
        skew = sum(row["tap_skew_ps"] for row in first + second) / (2 * HISTORY_HOLD)
        points.append((skew, [row["early"] for row in first[HISTORY_SETTLE:]],
                       [row["early"] for row in second[HISTORY_SETTLE:]]))
    leads = [rows[k * block]["early"] for k in range(count)] + [rows[k * block + HISTORY_LEAD + HISTORY_HOLD]["early"]
                                                                 for k in range(count)]
    if leads[:count] != [True] * count or leads[count:] != [False] * count:
        raise RuntimeError("a 10 ps early or late lead did not read as such in the history check")
    return {"detector_history_band_ps": history_band(points, HISTORY_STEP_PS)}


# REFERENCE WAKE AND STANDBY CURRENT
# The detector alone with clk and data parked low, as the gate leaves them, and en rising once.
WAKE_EN_RISE_PS = 2000.0
WAKE_EN_EDGE_PS = 50.0
WAKE_STOP_NS = 800.0
WAKE_MAX_STEP_PS = 500.0
WAKE_TOLERANCE_V = 0.010
WAKE_HOLD_V = 0.001          # the last WAKE_HOLD_NS must stay within this, or the run was too short
WAKE_HOLD_NS = 100.0
WAKE_VECTORS = ["v(x_detector.ref)", "v(en)", "i(v_vdd)"]


def _wake_deck(header_path, netlist_path, data_path):
    rise, edge = WAKE_EN_RISE_PS, WAKE_EN_EDGE_PS
    return "\n".join([
        "detector reference wake",
        f".include {header_path}",
        f".include {netlist_path}",
        ".option klu method=trap",
        "",
        "* SUPPLY",
        "v_vdd vdd 0 {vdd}",
        "v_vss vss 0 0",
        "",
        "* ENABLE, CLOCK AND DATA PARKED LOW",
        f"v_en en_source 0 pwl(0 0 {rise:.1f}p 0 {rise + edge:.1f}p {{vdd}})",
        "r_en en_source en 1k",
        "x_detector vss vss en early vdd vss renquad_detector",
        "c_early early vss 3f",
        "",
        "* The latch holds a decision in standby. Left free, the operating point puts it at its",
        "* balance point, which draws about 20 uA that no parked detector draws.",
        ".nodeset v(early)=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(WAKE_VECTORS),
        f"tran 1p {WAKE_STOP_NS:g}n 0 {WAKE_MAX_STEP_PS:g}p",
        f"wrdata {data_path} " + " ".join(WAKE_VECTORS),
        ".endc",
        ".end",
        ""])


def settling(time, reference, en, vdd, tolerance=WAKE_TOLERANCE_V):
    """Time from en crossing half supply to the reference staying within tolerance of its last value,
    and that last value."""
    time, reference, en = (np.asarray(values, dtype=float) for values in (time, reference, en))
    if time.size < 3 or not (time.size == reference.size == en.size) or not np.all(np.diff(time) > 0):
        raise RuntimeError("the wake waveform is empty, ragged or not in time order")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(en))):
        raise RuntimeError("the wake waveform holds a value that is not a number")
    above = np.nonzero(en >= vdd / 2)[0]
    if above.size == 0 or above[0] == 0:
        raise RuntimeError("en does not rise through half supply during the wake run")
    first = above[0]
    en_time = np.interp(vdd / 2, en[first - 1:first + 1], time[first - 1:first + 1])

    final = reference[-1]
    tail = time >= time[-1] - WAKE_HOLD_NS * 1e-9
    if np.ptp(reference[tail]) > WAKE_HOLD_V:
        raise RuntimeError("the reference still moves at the end of the wake run")
    excess = np.abs(reference - final) - tolerance
    outside = np.nonzero((excess > 0) & (time >= en_time))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    crossing = time[last] + (time[last + 1] - time[last]) * excess[last] / (excess[last] - excess[last + 1])
    return crossing - en_time, final


def wake(header_path, netlist_path, workdir, corner_name, timeout_s=TIMEOUT_S):
    """Reference settling after en rises, and the supply current with en low and with en high."""
    workdir = pathlib.Path(workdir)
    name = f"detector_wake_{corner_name}"
    data_path = workdir / f"{name}.txt"
    if data_path.exists():
        data_path.unlink()
    deck = _wake_deck(os.path.abspath(header_path), os.path.abspath(netlist_path), data_path.name)
    _run(deck, workdir, name, timeout_s)
    vdd = measure.header_vdd(header_path)
    try:
        wave = measure.read_wrdata(data_path, WAKE_VECTORS)
    except ValueError as error:
        raise RuntimeError(str(error)) from None
    time = wave["time"]
    settle_s, final = settling(time, wave["v(x_detector.ref)"], wave["v(en)"], vdd)
    parked = time < WAKE_EN_RISE_PS * 1e-12 * 0.9
    enabled = time >= time[-1] - WAKE_HOLD_NS * 1e-9
    if not parked.any() or not enabled.any():
        raise RuntimeError("the wake run has no sample with en low or none at its end")
    return {
        "reference_settle_ns": settle_s * 1e9,
        "reference_final_v": float(final),
        "standby_current_ua": float(-np.mean(wave["i(v_vdd)"][parked]) * 1e6),
        "enabled_current_ua": float(-np.mean(wave["i(v_vdd)"][enabled]) * 1e6),
    }


# MISMATCH SAMPLES
# Fixed seeds on the kit's mismatch section of the typical corner. Each sample ramps only around the
# nominal offset, so the eight cost about as much as one full offset run.
MISMATCH_SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
MISMATCH_SPAN_PS = 20.0
MISMATCH_JOBS = 2


def _kit_section(path, name):
    """Cards of a section of the kit's model library, its own .lib calls written out, with whole paths."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuntimeError(f"cannot read the kit's library {path}: {error.strerror}") from None
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise RuntimeError(f"{path} has no section {name}")
    cards = []
    for line in match.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            cards += _kit_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            cards.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            cards.append(line)
    return cards


def mismatch_header(header_path, library_path, process, seed):
    """The corner's temperature and parameters on the kit's mismatch section, with a fixed seed."""
    corner = [line for line in pathlib.Path(header_path).read_text().splitlines()
              if line.lower().startswith((".temp", ".param vdd"))]
    if not any(line.lower().startswith(".param vdd") for line in corner):
        raise RuntimeError(f"{header_path} sets no supply")
    cards = _kit_section(library_path, f"{process}_mm")
    if not any(re.match(r"\.param\s+mc_mm_switch\s*=\s*1", card, re.I) for card in cards):
        raise RuntimeError(f"section {process}_mm of {library_path} does not switch mismatch on")
    return "\n".join(cards + [f".option seed={seed}"] + corner) + "\n"


def mismatch_offsets(header_path, netlist_path, workdir, library_path, process, centre_ps,
                     seeds=MISMATCH_SEEDS, jobs=MISMATCH_JOBS):
    """Offset of each fixed-seed mismatch sample, by seed."""
    from concurrent.futures import ThreadPoolExecutor

    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    def one(seed):
        header = workdir / f"header_seed{seed}.spice"
        header.write_text(mismatch_header(header_path, library_path, process, seed))
        found = offset(header, netlist_path, workdir / f"seed{seed}", f"seed{seed}", centre_ps, MISMATCH_SPAN_PS)
        return found["detector_offset_ps"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(seeds, pool.map(one, seeds)))


def mismatch_summary(offsets):
    """Worst absolute offset, its seed, and the standard deviation over the samples."""
    values = list(offsets.values())
    if len(values) < 2 or not all(np.isfinite(values)):
        raise RuntimeError("fewer than two mismatch samples, or one that is not a number")
    seed = max(offsets, key=lambda key: abs(offsets[key]))
    return {"worst_ps": abs(offsets[seed]), "worst_seed": seed, "sigma_ps": float(np.std(values, ddof=1)),
            "mean_ps": float(np.mean(values))}


# CROSSINGS RECORD
# The plan's half step at 800 MHz (a 5.6 ps total step where a band starts near 1.25 ns).
HALF_FINE_STEP_PS = 2.8


def phase_error_estimate(offset_ps, sigma_ps, half_step_ps=HALF_FINE_STEP_PS):
    """Static phase error from the aperture offset, half a fine step and three sigma of the samples."""
    if not all(np.isfinite([offset_ps, sigma_ps, half_step_ps])) or sigma_ps < 0 or half_step_ps < 0:
        raise RuntimeError("the phase error estimate needs finite figures and no negative spread")
    return abs(offset_ps) + half_step_ps + 3 * sigma_ps


def main():
    import argparse
    import resource

    parser = argparse.ArgumentParser(description="The detector alone at one corner: offset, history band, "
                                                 "reference wake and fixed-seed mismatch samples.")
    parser.add_argument("--header", required=True, help="models, .temp and .param vdd of the corner")
    parser.add_argument("--netlist", required=True, help="cells of the tap load and the detector")
    parser.add_argument("--process", required=True, help="kit section whose _mm form draws the samples")
    parser.add_argument("--out", required=True)
    parser.add_argument("--name", default="corner")
    args = parser.parse_args()
    for path in (args.header, args.netlist):
        if not os.path.isfile(path):
            print(f"detector_offset: missing input {path}", file=sys.stderr)
            return 1
    library = pathlib.Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    out = pathlib.Path(args.out)

    def emit(name, value, unit=""):
        print(f"{name} = {value:.6g}" + (f"  $ {unit}" if unit else ""), flush=True)

    try:
        found = offset(args.header, args.netlist, out, args.name)
        emit("detector_offset_ps", found["detector_offset_ps"], "ps")
        band = history(args.header, args.netlist, out, args.name, found["detector_offset_ps"])
        emit("detector_history_band_ps", band["detector_history_band_ps"], "ps")
        woken = wake(args.header, args.netlist, out, args.name)
        emit("detector_wake_ns", woken["reference_settle_ns"], "ns")
        emit("detector_standby_ua", woken["standby_current_ua"], "uA")
        offsets = mismatch_offsets(args.header, args.netlist, out / "mismatch", library, args.process,
                                   found["detector_offset_ps"])
        summary = mismatch_summary(offsets)
        print("detector offset by seed: " + ", ".join(f"{seed} {value:+.2f} ps" for seed, value in offsets.items()))
        emit("detector_offset_mc_ps", summary["worst_ps"], "ps")
        emit("detector_offset_mc_sigma_ps", summary["sigma_ps"], "ps")
        emit("static_phase_error_estimate_ps",
             phase_error_estimate(found["detector_offset_ps"], summary["sigma_ps"]), "ps")
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"detector_offset: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60, "min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
