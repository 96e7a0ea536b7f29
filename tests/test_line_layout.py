import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import line_layout  # noqa: E402


def line_ports():
    ports, _ = line_layout.analog("line.spice", "renquad_line")
    return ports


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "renquad_line.gds"
    line_layout.main(["line_layout.py", str(path)])
    return path


# FINGERS
def test_wide_device_splits_into_equal_fingers():
    device = {"name": "xa_c0_p", "kind": "p", "w": 23.47, "l": 0.3, "m": 1}
    parts = line_layout.fingers(device)
    assert len(parts) == 6
    assert parts[0]["w"] == pytest.approx(3.91)
    assert sum(part["w"] for part in parts) == pytest.approx(23.47, rel=0.01)


def test_multiplier_gives_one_finger_a_unit():
    device = {"name": "xtrim4_u", "kind": "n", "w": 0.42, "l": 0.29, "m": 16}
    parts = line_layout.fingers(device)
    assert len(parts) == 16 and {part["w"] for part in parts} == {0.42}


def test_off_grid_length_rounds_within_one_percent():
    device = {"name": "xa_c5_n", "kind": "n", "w": 0.42, "l": 0.469, "m": 1}
    assert line_layout.fingers(device)[0]["l"] == pytest.approx(0.47)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        line_layout.analog("line.spice", "renquad_no_such_cell")


# PORT LABELS
def test_every_port_is_labelled_in_the_top_cell(drawn):
    ports = line_ports()
    assert len(ports) == 103
    assert line_layout.missing_labels(str(drawn), ports) == []


def test_a_removed_label_is_reported(drawn, tmp_path):
    library = gdstk.read_gds(str(drawn))
    top = next(cell for cell in library.top_level() if cell.name == "renquad_line")
    for gone in [label for label in top.labels if label.text in ("clk90", "fine_62")]:
        top.remove(gone)
    path = tmp_path / "cut.gds"
    library.write_gds(str(path))
    assert line_layout.missing_labels(str(path), line_ports()) == ["fine_62", "clk90"]


def test_a_label_off_metal_does_not_count(drawn, tmp_path):
    library = gdstk.read_gds(str(drawn))
    top = next(cell for cell in library.top_level() if cell.name == "renquad_line")
    for label in top.labels:
        if label.text == "vdd":
            label.layer, label.texttype = 66, 5
    path = tmp_path / "poly_label.gds"
    library.write_gds(str(path))
    assert line_layout.missing_labels(str(path), line_ports()) == ["vdd"]


def test_a_file_without_the_top_cell_fails(tmp_path):
    library = gdstk.Library()
    library.add(gdstk.Cell("something_else"))
    path = tmp_path / "other.gds"
    library.write_gds(str(path))
    with pytest.raises(ValueError):
        line_layout.missing_labels(str(path), line_ports())
