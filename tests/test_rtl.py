import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "renquad_ctrl.sv"
COSIM = ROOT / "rtl" / "renquad_ctrl_cosim.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"
SMOKE_DECK = ROOT / "benches" / "cosim_smoke.sp"

SMOKE_ERRORS = ("code_errors", "band_errors", "rdata_errors", "lock_errors", "failures")
SMOKE_CYCLES = 36


def run(command, folder, timeout=300):
    for tool in ("iverilog", "vvp", "ngspice", "yosys"):
        if command[0] == tool and shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)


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


def run_smoke(folder, deck_text):
    deck = folder / "smoke.sp"
    deck.write_text(deck_text)
    result = run(["ngspice", "-b", str(deck)], folder)
    return parse_results(result.stdout, "smoke"), result.stdout + result.stderr


# BUILD
@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    compile_sv(folder, folder / "renquad_ctrl.vvp", "renquad_ctrl", [RTL])
    compile_sv(folder, folder / "renquad_ctrl_cosim.vvp", "renquad_ctrl_cosim", [RTL, COSIM])
    compile_sv(folder, folder / "reset_tb.vvp", "reset_tb", [RTL, RESET_TB])
    return folder


def test_synthesis_has_no_latches(tmp_path):
    script = f"read_slang {RTL}; synth -top renquad_ctrl; select -assert-none t:$*latch* t:$*LATCH*; stat"
    result = run(["yosys", "-q", "-p", script], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


# RESET BENCH
def test_reset_bench_passes(build):
    result = run(["vvp", "-n", str(build / "reset_tb.vvp")], build)
    results = parse_results(result.stdout, "reset_tb")
    assert results.get("unknown_outputs") == "0", result.stdout
    assert results.get("errors") == "0", result.stdout
    assert results.get("result") == "PASS", result.stdout


def test_reset_bench_catches_unknown_output(tmp_path):
    source = RTL.read_text()
    assert "assign qen      = 1'b0;" in source
    patched = tmp_path / "renquad_ctrl.sv"
    patched.write_text("// Deliberate test bug: qen is left unknown.\n"
                       + source.replace("assign qen      = 1'b0;", "assign qen      = 1'bx;"))
    compile_sv(tmp_path, tmp_path / "reset_tb.vvp", "reset_tb", [patched, RESET_TB])
    result = run(["vvp", "-n", str(tmp_path / "reset_tb.vvp")], tmp_path)
    results = parse_results(result.stdout, "reset_tb")
    assert int(results["unknown_outputs"]) > 0
    assert results["result"] == "FAIL"


# COSIM SMOKE DECK
def test_smoke_deck_passes(build):
    results, log = run_smoke(build, SMOKE_DECK.read_text())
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
    results, log = run_smoke(build, with_decisions(SMOKE_DECK.read_text(), levels))
    assert not smoke_passed(results), log
    assert int(float(results["code_errors"])) > 0, log


def test_smoke_parser_rejects_missing_results():
    assert not smoke_passed({})
    assert not smoke_passed({"result": "PASS"})
    assert not smoke_passed({"result": "PASS", **{name: "0" for name in SMOKE_ERRORS[:-1]}})
    assert not smoke_passed({"result": "PASS", **{name: "0" for name in SMOKE_ERRORS}, "failures": "x"})
    assert smoke_passed({"result": "PASS", **{name: "0" for name in SMOKE_ERRORS}})
