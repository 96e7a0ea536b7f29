import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
COSIM = RTL_DIR / "renquad_ctrl_cosim.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"
CTRL_TB = ROOT / "tb" / "ctrl_tb.sv"
CAL_TB = ROOT / "tb" / "cal_tb.sv"
SMOKE_DECK = ROOT / "benches" / "cosim_smoke.sp"

SMOKE_ERRORS = ("code_errors", "band_errors", "rdata_errors", "lock_errors", "failures")
SMOKE_CYCLES = 36

CTRL_CASES = ("override", "latency", "lock", "range_end", "table", "search", "walk", "wake", "harmonic",
              "restart", "learn")
CAL_CASES = ("converge", "cannot_succeed", "wait", "sequence", "stuck_low", "stuck_high", "balanced",
             "offset", "end_code", "abort")

LATCH_CELLS = ("t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlclkp* "
               "t:sky130_fd_sc_hd__sdlclkp* t:sky130_fd_sc_hd__lpflow_inputisolatch*")
GENERIC_LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_DLATCHSR*"


def run(command, folder, timeout=300):
    for tool in ("iverilog", "vvp", "ngspice", "yosys"):
        if command[0] == tool and shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)


def logic_sources():
    # Every module file except the ngspice wrapper, which is a top of its own.
    sources = sorted(path for path in RTL_DIR.glob("*.sv") if path != COSIM)
    if RTL_DIR / "renquad_ctrl.sv" not in sources:
        pytest.fail(f"no renquad_ctrl.sv among {[path.name for path in sources]}")
    return sources


def module_names(text):
    return re.findall(r"^\s*module\s+(\w+)", text, re.MULTILINE)


def compile_sv(folder, output, top, sources):
    result = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)]
                 + [str(source) for source in sources], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def parse_results(text, prefix):
    results = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == prefix:
            results[fields[1]] = fields[2]
    return results


def smoke_passed(results):
    if results.get("result") != "PASS":
        return False
    try:
        return all(float(results[name]) == 0 for name in SMOKE_ERRORS)
    except (KeyError, ValueError):
        return False


def decision_source(levels):
    # Levels of cycle n change at 10n + 1 ns, as in the deck.
    points = ["0 0"]
    state = 0
    for cycle, level in enumerate(levels):
        if level != state:
            old = "{vdd}" if state else "0"
            new = "{vdd}" if level else "0"
            points.append(f"{10 * cycle + 1}n {old} {10 * cycle + 1}.1n {new}")
            state = level
    return "vdecision decision 0 pwl(" + " ".join(points) + ")\n"


def nominal_decisions():
    levels = [0] * 10 + [1] * 5 + [0] * 8
    levels += [cycle % 2 for cycle in range(23, SMOKE_CYCLES)]
    return levels


def with_decisions(deck, levels):
    pattern = re.compile(r"^vdecision .*?\n(?:\+.*\n)*", re.MULTILINE)
    assert len(pattern.findall(deck)) == 1
    return pattern.sub(lambda match: decision_source(levels), deck)


def with_one_period(deck, level):
    # The deck gets one_period held at a level, placed after div_rst where it has no such input yet.
    value = "{vdd}" if level else "0"
    source = re.compile(r"^vone_period one_period 0 .*$", re.MULTILINE)
    if "one_period" in deck:
        assert len(source.findall(deck)) == 1, "the deck drives one_period from an unexpected source"
        return source.sub(f"vone_period one_period 0 {value}", deck)
    assert deck.count("vdiv_rst div_rst 0 0\n") == 1
    assert deck.count(" div_rst ]") == 1 and deck.count(" d_div_rst ]") == 2
    deck = deck.replace("vdiv_rst div_rst 0 0\n", f"vdiv_rst div_rst 0 0\nvone_period one_period 0 {value}\n")
    return deck.replace(" div_rst ]", " div_rst one_period ]").replace(" d_div_rst ]", " d_div_rst d_one_period ]")


def run_smoke(folder, deck_text):
    deck = folder / "smoke.sp"
    deck.write_text(deck_text)
    result = run(["ngspice", "-b", str(deck)], folder)
    return parse_results(result.stdout, "smoke"), result.stdout + result.stderr


# BUILD
@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    sources = logic_sources()
    compile_sv(folder, folder / "renquad_ctrl.vvp", "renquad_ctrl", sources)
    compile_sv(folder, folder / "renquad_ctrl_cosim.vvp", "renquad_ctrl_cosim", sources + [COSIM])
    compile_sv(folder, folder / "reset_tb.vvp", "reset_tb", sources + [RESET_TB])
    compile_sv(folder, folder / "ctrl_tb.vvp", "ctrl_tb", sources + [CTRL_TB])
    compile_sv(folder, folder / "cal_tb.vvp", "cal_tb", sources + [CAL_TB])
    return folder


# ONE MODULE A FILE
def test_one_module_a_file():
    for path in sorted(RTL_DIR.glob("*.sv")):
        assert module_names(path.read_text()) == [path.stem], path.name


def test_module_parser_counts_modules():
    assert module_names("// One line.\nmodule a (input logic x);\nendmodule\n") == ["a"]
    assert module_names("module a;\nendmodule\nmodule b;\nendmodule\n") == ["a", "b"]
    assert module_names("// nothing here\n") == []


# SYNTHESIS
def liberty():
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        pytest.fail(f"no sky130_fd_sc_hd liberty at {path}")
    return path


def synthesise(folder, sources, top):
    # read_slang turns an incomplete always_comb into a logic loop rather than a latch, so
    # check -assert catches that form and the selections catch always_latch. The design is
    # flattened so that the check also sees loops through module ports.
    lib = liberty()
    script = "; ".join([
        f"read_liberty -lib {lib}",
        "read_slang " + " ".join(str(source) for source in sources),
        f"synth -flatten -top {top}",
        f"select -assert-none {GENERIC_LATCHES}",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib}",
        "opt_clean",
        "check -assert",
        f"select -assert-none {LATCH_CELLS}",
        f"stat -liberty {lib}",
    ])
    result = run(["yosys", "-p", script], folder)
    return result.returncode, result.stdout + result.stderr


def synthesis_problems(returncode, log):
    problems = [] if returncode == 0 else [f"yosys returned {returncode}"]
    for line in log.splitlines():
        if line.startswith(("Warning:", "ERROR:")) or ": warning:" in line or ": error:" in line:
            problems.append(line)
    if not re.search(r"Chip area for module '\\\w+': \d", log):
        problems.append("no chip area in the log")
    return problems


def test_synthesis_is_clean(tmp_path):
    returncode, log = synthesise(tmp_path, logic_sources(), "renquad_ctrl")
    assert synthesis_problems(returncode, log) == [], log[-3000:]
    assert "sky130_fd_sc_hd__dfrtp_1" in log


@pytest.mark.parametrize("body", [
    "always_comb if (enable) q = d;",
    "always_latch if (enable) q <= d;",
])
def test_synthesis_catches_latch(tmp_path, body):
    source = tmp_path / "latch.sv"
    source.write_text("// Deliberate test bug: a latch.\n"
                      "module latch (input logic enable, input logic d, output logic q);\n"
                      f"    {body}\n"
                      "endmodule\n")
    returncode, log = synthesise(tmp_path, [source], "latch")
    assert "Build succeeded: 0 errors" in log, log
    assert synthesis_problems(returncode, log) != []


def test_synthesis_parser_rejects_bad_logs():
    clean = "Chip area for module '\\renquad_ctrl': 16309.392000"
    assert synthesis_problems(0, clean) == []
    assert synthesis_problems(1, clean) != []
    assert synthesis_problems(0, "") != []
    assert synthesis_problems(0, clean + "\nWarning: Latch inferred for signal `\\l.\\q'") != []
    assert synthesis_problems(0, clean + "\nWarning: found logic loop in module l:") != []
    assert synthesis_problems(0, clean + "\nABC: Warning: Detected 9 multi-output cells") == []


# RESET BENCH
def test_reset_bench_passes(build):
    result = run(["vvp", "-n", str(build / "reset_tb.vvp")], build)
    results = parse_results(result.stdout, "reset_tb")
    assert results.get("unknown_outputs") == "0", result.stdout
    assert results.get("errors") == "0", result.stdout
    assert results.get("result") == "PASS", result.stdout


def test_reset_bench_catches_unknown_output(tmp_path):
    patched = patch_rtl(tmp_path, "qen is reset to unknown", "qen   <= 1'b0;", "qen   <= 1'bx;")
    compile_sv(tmp_path, tmp_path / "reset_tb.vvp", "reset_tb", patched + [RESET_TB])
    result = run(["vvp", "-n", str(tmp_path / "reset_tb.vvp")], tmp_path)
    results = parse_results(result.stdout, "reset_tb")
    assert int(results["unknown_outputs"]) > 0
    assert results["result"] == "FAIL"


# LOOP AND CALIBRATION CASES
def patch_rtl(folder, bug, *edits):
    # Each edit must match exactly once across the logic sources.
    texts = {path.name: path.read_text() for path in logic_sources()}
    changed = set()
    for old, new in zip(edits[::2], edits[1::2]):
        holders = [name for name, text in texts.items() if old in text]
        assert len(holders) == 1 and texts[holders[0]].count(old) == 1, old
        texts[holders[0]] = texts[holders[0]].replace(old, new)
        changed.add(holders[0])
    patched = []
    for name, text in texts.items():
        if name in changed:
            text = f"// Deliberate test bug: {bug}.\n" + text
        (folder / name).write_text(text)
        patched.append(folder / name)
    return patched


def run_case(folder, bench, case):
    result = run(["vvp", "-n", str(folder / f"{bench}.vvp"), f"+case={case}"], folder)
    return parse_results(result.stdout, bench), result.stdout + result.stderr


def case_passed(results, case):
    return (results.get("case") == case and results.get("errors") == "0"
            and results.get("result") == "PASS")


@pytest.mark.parametrize("case", CTRL_CASES)
def test_ctrl_case(build, case):
    results, log = run_case(build, "ctrl_tb", case)
    assert case_passed(results, case), log


@pytest.mark.parametrize("case", CAL_CASES)
def test_cal_case(build, case):
    results, log = run_case(build, "cal_tb", case)
    assert case_passed(results, case), log


def test_case_runner_rejects_unknown_case(build):
    results, log = run_case(build, "ctrl_tb", "nocase")
    assert not case_passed(results, "nocase"), log


def test_case_parser_rejects_missing_results():
    good = {"case": "lock", "errors": "0", "result": "PASS"}
    assert case_passed(good, "lock")
    assert not case_passed(good, "wake")
    assert not case_passed({}, "lock")
    assert not case_passed({"case": "lock", "result": "PASS"}, "lock")
    assert not case_passed({**good, "errors": "2"}, "lock")
    assert not case_passed({**good, "result": "FAIL"}, "lock")


MUTANTS = {
    "two cycles of latency": ("ctrl_tb", "latency",
                              "    logic [5:0] step_fine;\n",
                              "    logic [5:0] step_fine;\n    logic       decision_late;\n"
                              "    always_ff @(posedge clk_div) decision_late <= decision;\n",
                              "            if (decision) begin\n                if (fine_code != FINE_MAX)",
                              "            if (decision_late) begin\n                if (fine_code != FINE_MAX)"),
    "release into the search": ("ctrl_tb", "override",
                                "            mode_next = MODE_TRACK;\n            load      = 1'b1;\n"
                                "            load_band = band_force;",
                                "            mode_next = MODE_PROBE_LOW;\n            load      = 1'b1;\n"
                                "            load_band = band_force;"),
    "seven reversals lock": ("ctrl_tb", "lock",
                             "LOCK_REVERSALS = 5'd8;", "LOCK_REVERSALS = 5'd7;"),
    "loss of lock after 31 cycles": ("ctrl_tb", "range_end",
                                     "RANGE_END_LAST = 5'd31;", "RANGE_END_LAST = 5'd30;"),
    "probe moves up on increase": ("ctrl_tb", "search",
                                   "if (decision || band_code == BAND_MAX) begin",
                                   "if (!decision || band_code == BAND_MAX) begin"),
    "move down reads the next entry": ("ctrl_tb", "table",
                                       "restart_table[{1'b0, band_code} + 5'd8]",
                                       "restart_table[{1'b0, band_code} + 5'd9]"),
    "wake decision used": ("ctrl_tb", "wake",
                           "end else if (!wake_pending && !restart) begin", "end else if (!restart) begin"),
    "harmonic restart after three samples": ("ctrl_tb", "harmonic",
                                             "ZERO_LAST       = 2'd3;", "ZERO_LAST       = 2'd2;"),
    "harmonic check without hold-off": ("ctrl_tb", "harmonic",
                                        "HOLD_OFF_CYCLES = 2'd2;", "HOLD_OFF_CYCLES = 2'd0;"),
    "harmonic check outside tracking": ("ctrl_tb", "harmonic",
                                        "assign checking = tracking_step && hold_off == 2'd0;",
                                        "assign checking = hold_off == 2'd0;"),
    "harmonic flag never cleared": ("ctrl_tb", "harmonic",
                                    "else if (clear_seen)    harmonic_seen <= 1'b0;",
                                    "else if (1'b0)          harmonic_seen <= 1'b0;"),
    "restart never raised": ("ctrl_tb", "restart",
                             "restart      <= 1'b1;", "restart      <= 1'b0;"),
    "search acts while restart is high": ("ctrl_tb", "restart",
                                          "end else if (!wake_pending && !restart) begin",
                                          "end else if (!wake_pending) begin"),
    "restart not cleared by div_rst": ("ctrl_tb", "restart",
                                       "assign restart_clear_n = reset_n && !div_rst;",
                                       "assign restart_clear_n = reset_n;"),
    "restart waits for ever": ("ctrl_tb", "restart",
                               "restart      <= restart_wait != RESTART_WAIT_LAST;", "restart      <= 1'b1;"),
    "nothing learned": ("ctrl_tb", "learn",
                        "end else if (learn) begin", "end else if (1'b0) begin"),
    "learned from the decision on the old band": ("ctrl_tb", "learn",
                                                  "settling && tracking_step && settle_seen && decision",
                                                  "settling && tracking_step && decision"),
    "settling never ends": ("ctrl_tb", "learn",
                            "if (settle_count == SETTLE_LAST) settling <= 1'b0;", "if (1'b0) settling <= 1'b0;"),
    "learned code wins over a write": ("ctrl_tb", "learn",
                                       " && !learn_cancel && !table_write;", " && !learn_cancel;",
                                       "        end else if (table_write) begin\n"
                                       "            restart_table[table_index] <= write_data[5:0];\n"
                                       "        end else if (learn) begin\n"
                                       "            restart_table[settle_entry] <= fine_code;\n",
                                       "        end else if (learn) begin\n"
                                       "            restart_table[settle_entry] <= fine_code;\n"
                                       "        end else if (table_write) begin\n"
                                       "            restart_table[table_index] <= write_data[5:0];\n"),
    "move down learns the next entry": ("ctrl_tb", "learn",
                                        "{1'b0, band_code} + 5'd8;", "{1'b0, band_code} + 5'd9;"),
    "learned from a walk": ("ctrl_tb", "learn",
                            "settling     <= out_of_dither;", "settling     <= 1'b1;"),
    "reversal three decisions back ignored": ("ctrl_tb", "learn",
                                              "\n                        || (history_count >= 3'd4 && history[2] != history[3]);",
                                              ";"),
    "comparator sign swapped": ("cal_tb", "converge",
                                "assign first_longer = (ones_total >= ONES_HALF) ^ walk_half;",
                                "assign first_longer = (ones_total >= ONES_HALF) ^ !walk_half;"),
    "no chopping": ("cal_tb", "offset",
                    "qswap_next     = walk_half;", "qswap_next     = 1'b0;"),
    "one half only": ("cal_tb", "offset",
                      "turn_code = first_at_end ? end_code : middle_code;",
                      "turn_code = first_at_end ? end_code : first_x2[5:1];"),
    "stuck comparator passes": ("cal_tb", "stuck_low",
                                "trim_code      = start_code;\n                                cal_fail_next  = 1'b1;",
                                "trim_code      = start_code;\n                                cal_fail_next  = 1'b0;"),
    "probe left in the trims": ("cal_tb", "stuck_high",
                                "trim_code      = start_code;\n                                cal_fail_next  = 1'b1;",
                                "trim_code      = code;\n                                cal_fail_next  = 1'b1;"),
    "probe without its limit": ("cal_tb", "stuck_low",
                                "assign beyond_probe = {3'd0, reach_limit} < reach;", "assign beyond_probe = 1'b0;"),
    "probe ignores the trim step": ("cal_tb", "stuck_high",
                                    "assign reach        = distance_x2 * trim_step;",
                                    "assign reach        = distance_x2 * 8'd15;"),
    "blocked edge stops the calibration": ("cal_tb", "cannot_succeed",
                                           "if (turn_blocked) pass_blocked_next = 1'b1;",
                                           "if (turn_blocked) begin cal_fail_next = 1'b1; cal_done_next = 1'b1; "
                                           "cal_state_next = CAL_IDLE; end"),
    "blocked edge never fails": ("cal_tb", "cannot_succeed",
                                 "cal_fail_next  = pass_blocked || turn_blocked;", "cal_fail_next  = 1'b0;"),
    "end code counted as blocked": ("cal_tb", "end_code",
                                    "turn_blocked = first_at_end;", "turn_blocked = 1'b1;"),
    "no centring": ("cal_tb", "converge",
                    "trim_center       = 1'b1;", "trim_center       = 1'b0;"),
    "walk kept after an abort": ("cal_tb", "abort",
                                 "trim_code      = turn_start ? code : start_code;", "trim_code      = code;"),
}


@pytest.mark.parametrize("bug", sorted(MUTANTS))
def test_cases_catch_planted_bug(tmp_path, bug):
    bench, case, *edits = MUTANTS[bug]
    patched = patch_rtl(tmp_path, bug, *edits)
    source = CTRL_TB if bench == "ctrl_tb" else CAL_TB
    compile_sv(tmp_path, tmp_path / f"{bench}.vvp", bench, patched + [source])
    results, log = run_case(tmp_path, bench, case)
    assert results.get("case") == case, log
    assert not case_passed(results, case), log


# COSIM SMOKE DECK
def test_smoke_deck_passes(build):
    results, log = run_smoke(build, with_one_period(SMOKE_DECK.read_text(), 1))
    assert smoke_passed(results), log
    for edge in ("latency_up_ns", "latency_down_ns"):
        assert 0.25 < float(results[edge]) < 0.35, log


def test_smoke_pattern_helper_matches_deck():
    deck = SMOKE_DECK.read_text()
    rebuilt = with_decisions(deck, nominal_decisions())
    times = re.findall(r"(\d+(?:\.\d+)?)n", rebuilt.split("vdecision", 1)[1].split(")", 1)[0])
    original = re.findall(r"(\d+(?:\.\d+)?)n", deck.split("vdecision", 1)[1].split(")", 1)[0])
    assert times == original


@pytest.mark.parametrize("name", ["one cycle late", "inverted"])
def test_smoke_deck_fails_on_wrong_decisions(build, name):
    levels = nominal_decisions()
    if name == "one cycle late":
        levels = [0] + levels[:-1]
    else:
        levels = levels[:10] + [1 - level for level in levels[10:]]
    results, log = run_smoke(build, with_decisions(with_one_period(SMOKE_DECK.read_text(), 1), levels))
    assert not smoke_passed(results), log
    assert int(float(results["code_errors"])) > 0, log


def test_smoke_deck_fails_with_one_period_low(build):
    # one_period is the last bit of the wrapper's input vector, and low it restarts the search
    results, log = run_smoke(build, with_one_period(SMOKE_DECK.read_text(), 0))
    assert not smoke_passed(results), log
    assert int(float(results["code_errors"])) > 0, log


def test_smoke_parser_rejects_missing_results():
    assert not smoke_passed({})
    assert not smoke_passed({"result": "PASS"})
    assert not smoke_passed({"result": "PASS", **{name: "0" for name in SMOKE_ERRORS[:-1]}})
    assert not smoke_passed({"result": "PASS", **{name: "0" for name in SMOKE_ERRORS}, "failures": "x"})
    assert smoke_passed({"result": "PASS", **{name: "0" for name in SMOKE_ERRORS}})
