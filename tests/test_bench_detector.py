import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import detector_offset  # noqa: E402
import renquad_bench  # noqa: E402

ENV = {"header": "header.spice", "netlist": "cells.spice", "corner": "tt"}


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            out[name.strip()] = float(value.split()[0])
    return out


@pytest.fixture
def samples(monkeypatch):
    calls = []

    def fake(header, netlist, workdir, library, process, centre_ps):
        calls.append((process, centre_ps))
        return {1: 0.5, 2: -4.25, 3: 3.0, 4: 1.0}

    monkeypatch.setattr(detector_offset, "mismatch_offsets", fake)
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return calls


def test_mismatch_figures_at_tt(samples, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    renquad_bench.detector_mismatch(ENV, tmp_path, -1.5)
    found = figures(capsys.readouterr().out)
    assert samples == [("tt", -1.5)]
    assert found["detector_offset_mc_ps"] == pytest.approx(4.25)
    assert found["detector_offset_mc_sigma_ps"] == pytest.approx(3.0712, abs=1e-3)


@pytest.mark.parametrize("process, seed", [("ss", ""), ("ff", ""), ("tt", "3")])
def test_no_mismatch_figures_away_from_tt_or_inside_a_sample(samples, monkeypatch, tmp_path, capsys, process, seed):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    if seed:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    renquad_bench.detector_mismatch(ENV, tmp_path, 0.0)
    text = capsys.readouterr().out
    assert samples == []
    assert "detector_offset_mc" not in text
    assert "not run" in text


def test_a_failed_sample_fails_the_bench(monkeypatch, tmp_path):
    def broken(*args, **kwargs):
        raise RuntimeError("the ramp does not run from early to not early")

    monkeypatch.setattr(detector_offset, "mismatch_offsets", broken)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(RuntimeError):
        renquad_bench.detector_mismatch(ENV, tmp_path, 0.0)
