import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import line_drawn  # noqa: E402

def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert line_drawn.main() == 1


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert line_drawn.main() == 1
    assert "line_min_ns" not in capsys.readouterr().out


def empty_inputs(folder):
    paths = []
    for name in ("header.spice", "netlist.spice", "line.spice"):
        path = folder / name
        path.write_text("* empty\n")
        paths.append(str(path))
    return paths


def test_a_band_out_of_range_fails(tmp_path):
    paths = empty_inputs(tmp_path)
    with pytest.raises(line_drawn.SweepError, match="no band"):
        line_drawn.line_delay(*paths, str(tmp_path / "run"), "tt", 10, 0)


def test_figure_names():
    assert line_drawn.figure_name(0, 0) == "line_min_ns"
    assert line_drawn.figure_name(9, 63) == "line_band9_code63_ns"


def test_code_out_of_range_fails(tmp_path):
    paths = empty_inputs(tmp_path)
    with pytest.raises(line_drawn.SweepError):
        line_drawn.line_delay(*paths, str(tmp_path / "run"), "tt", 9, 64)
