import os
import pathlib
import re
import subprocess

PERIOD_PS = 1250.0
SOURCE_EDGE_PS = 30.0
SOURCE_RESISTOR_UM = 5.5    # res_high_po_0p35 length, about 70 ps 10-90 on the tap node at tt
FIRST_EDGE_PS = 1000.0
WARMUP_CYCLES = 3
COARSE_SPAN_PS = 50.0
COARSE_STEP_PS = 5.0
FINE_STEP_PS = 0.25
FINE_MARGIN_PS = 1.25     # fine ramp reaches this far beyond the coarse bracket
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
        "x_load0 tap0 vss vss vss vss vdd out0 det0 aux0 vdd vss renquad_tap_load",
        "x_load360 tap360 vss vss vss vss vdd out360 det360 aux360 vdd vss renquad_tap_load",
        "x_out0 out0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=2.28",
        "x_out360 out360 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=2.28",
        "x_aux0 aux0 vss sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10",
        "x_aux360 aux360 vss sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10",
        "",
        "* DETECTOR",
        "x_detector det0 det360 early vdd vss renquad_detector",
        "",
        "* MEASURES",
        f".meas tran supply find v(vdd) at={FIRST_EDGE_PS / 2:.3f}p",
    ]
    for k in range(WARMUP_CYCLES, cycles):
        index = k - WARMUP_CYCLES
        lines += [
            f".meas tran tap0_{index} when v(tap0)='vdd/2' rise={k + 1}",
            f".meas tran tap360_{index} when v(tap360)='vdd/2' rise={k + 1}",
            f".meas tran det0_{index} when v(det0)='vdd/2' rise={k + 1}",
            f".meas tran det360_{index} when v(det360)='vdd/2' rise={k + 1}",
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
        tap_skew = _require(measures, f"tap360_{index}", log_hint) - _require(measures, f"tap0_{index}", log_hint)
        det_skew = _require(measures, f"det360_{index}", log_hint) - _require(measures, f"det0_{index}", log_hint)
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


def offset(header_path, netlist_path, workdir, corner_name):
    """Tap360 skew at which early flips (positive: tap360 must arrive late to read as not early)."""
    count = int(round(2 * COARSE_SPAN_PS / COARSE_STEP_PS)) + 1
    coarse = [-COARSE_SPAN_PS + k * COARSE_STEP_PS for k in range(count)]
    rows = decisions(header_path, netlist_path, workdir, f"detector_offset_{corner_name}_coarse", coarse)
    last_early, first_late, _ = _flip(rows, COARSE_STEP_PS)

    start = min(last_early, first_late) - FINE_MARGIN_PS
    count = int(round((abs(first_late - last_early) + 2 * FINE_MARGIN_PS) / FINE_STEP_PS)) + 1
    fine = [start + k * FINE_STEP_PS for k in range(count)]
    rows = decisions(header_path, netlist_path, workdir, f"detector_offset_{corner_name}_fine", fine)
    last_early, first_late, unresolved = _flip(rows, FINE_STEP_PS)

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
