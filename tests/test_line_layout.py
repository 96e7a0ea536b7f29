import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import line_layout  # noqa: E402
import net_caps  # noqa: E402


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


# MERGED AND PAIRED FINGERS
def test_merged_buffer_is_drawn_by_its_total_width():
    device = {"name": "xtrim4_bn", "kind": "n", "w": 0.42, "l": 0.15, "m": 16}
    parts = line_layout.fingers(device, merge=True)
    assert len(parts) == 4
    assert sum(part["w"] for part in parts) == pytest.approx(6.72, rel=0.01)


def pair_devices():
    common = {"g": "in", "d": "node", "l": 0.15, "lvt": False, "m": 1}
    return [dict(common, name="xn", kind="n", s="source_n", w=1.5),
            dict(common, name="xp", kind="p", s="source_p", w=4.0)]


def test_pair_shares_a_column_only_with_split_sources():
    rails = {"n": "vss", "p": "vdd"}
    assert len(line_layout.columns(pair_devices(), rails)) == 2
    shared = line_layout.columns(pair_devices(), rails, split_sources=True)
    assert len(shared) == 1 and set(shared[0]) == {"n", "p"}


def split_block(track_at, track_end):
    return line_layout.Block(gdstk.Library("probe"), "probe", pair_devices(), ["in", "node"], split_sources=True,
                             track_at=track_at, track_end=track_end)


def test_split_sources_on_neighbouring_tracks_fail():
    ends = {"source_n": 5.0, "source_p": 5.0}
    with pytest.raises(ValueError):
        split_block({"source_n": 0, "source_p": 1}, ends)
    with pytest.raises(ValueError):
        split_block({"source_n": 2, "source_p": 0}, ends)
    assert split_block({"source_n": 0, "source_p": 2}, ends).order["source_p"] == 2


def test_split_source_without_a_track_fails():
    with pytest.raises(ValueError):
        split_block({}, {"source_n": 5.0})


# UNIT STRIPS AND CODE LINES
def test_every_unit_has_one_code_line_in_order_of_its_half_cell():
    units = [line_layout.line_unit(line) for line in range(63)]
    assert sorted(units) == list(range(63))
    assert units[:3] == [0, 2, 4] and units[31] == 62 and units[32:35] == [1, 3, 5] and units[62] == 61


def test_code_lines_keep_the_unit_pitch():
    xs = [line_layout.line_x(line) for line in range(63)]
    assert xs[0] == pytest.approx(line_layout.FIRST_UNIT)
    assert {round(right - left, 3) for left, right in zip(xs, xs[1:])} == {line_layout.UNIT_PITCH}


def test_tabs_sit_at_both_ends_and_between_groups_of_units():
    every = line_layout.TAB_EVERY
    xs = line_layout.unit_xs(1.0, 2 * every + 1)
    tabs = line_layout.tab_xs(xs)
    assert tabs[0] == pytest.approx(1.0 - 0.36) and tabs[-1] == pytest.approx(xs[-1] + 0.36)
    assert tabs[1:-1] == [pytest.approx((xs[every - 1] + xs[every]) / 2),
                          pytest.approx((xs[2 * every - 1] + xs[2 * every]) / 2)]


def test_uneven_units_have_no_room_for_a_tab():
    with pytest.raises(ValueError):
        line_layout.tab_xs([0.0, 0.72, 1.2])


def test_strip_units_sit_under_their_code_lines(drawn):
    # the units are one drawn cell in an array, so its met4 pads show only when flattened
    library = gdstk.read_gds(str(drawn))
    strip = next(cell for cell in library.cells if cell.name == "renquad_stage_units_a")
    centres = sorted({round((polygon.bounding_box()[0][0] + polygon.bounding_box()[1][0]) / 2, 3)
                      for polygon in strip.get_polygons(layer=71, datatype=20)})
    assert centres == [pytest.approx(line_layout.line_x(line)) for line in range(32)]


# MIRRORED COLUMNS
def inverter_chain():
    found = []
    for name, gate, drain in (("xi1", "in", "mid"), ("xi2", "mid", "out")):
        for kind, rail in (("n", "vss"), ("p", "vdd")):
            found.append({"name": f"{name}_{kind}", "d": drain, "g": gate, "s": rail, "kind": kind, "lvt": False,
                          "w": 1.0, "l": 0.15, "m": 1})
    return found


@pytest.mark.parametrize("flip", [False, True])
def test_gate_stub_sits_on_the_side_the_row_asks_for(flip):
    block = line_layout.Block(gdstk.Library(f"flip{flip}"), f"chain_{flip}", inverter_chain(), ["in", "out"], flip=flip)
    xs = {(stub["net"], stub["finger"]["name"]): stub["x"] for stub in block.stubs()}
    for name, gate, drain in (("xi1_n", "in", "mid"), ("xi2_n", "mid", "out")):
        assert (xs[(gate, name)] < xs[(drain, name)]) == flip


def test_mirrored_columns_keep_the_link_between_them_short():
    spans = {}
    for flip in (False, True):
        block = line_layout.Block(gdstk.Library(f"span{flip}"), f"span_{flip}", inverter_chain(), ["in", "out"],
                                  flip=flip)
        mid = [stub["x"] for stub in block.stubs() if stub["net"] == "mid"]
        spans[flip] = max(mid) - min(mid)
    assert spans[True] < 0.6 * spans[False]


# EXTRACTED CAPACITANCE
EXTRACTED = """* two stages of an extracted line, capacitance only
X0 xs1_node_a tap0 xs1_a_sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
C0 xs1_node_a vss 2.5f
C1 xs1_node_a xs1_node_b 1.5f
C2 xs1_node_b vss 4e-15
C3 xs2_node_a vss 0.003p
C4 xs2_node_b xs2_out_b 700a
""".splitlines()


def test_each_net_sums_its_ground_and_coupling_capacitance():
    total = net_caps.net_capacitance(EXTRACTED)
    assert total["xs1_node_a"] == pytest.approx(4.0)
    assert total["xs1_node_b"] == pytest.approx(5.5)
    assert total["xs2_node_a"] == pytest.approx(3.0)
    assert total["xs2_node_b"] == pytest.approx(0.7) and total["xs2_out_b"] == pytest.approx(0.7)
    assert "tap0" not in total


def test_capacitance_units():
    assert net_caps.farads("2.5f") == pytest.approx(2.5e-15)
    assert net_caps.farads("0.003p") == pytest.approx(3e-15)
    assert net_caps.farads("4e-15") == pytest.approx(4e-15)
    assert net_caps.farads("700a") == pytest.approx(7e-16)


def test_stage_rows_keep_their_stage():
    rows = dict(net_caps.stage_table(net_caps.net_capacitance(EXTRACTED), stages=("xs2", "xs1")))
    assert rows["xs1"]["node_b"] == pytest.approx(5.5) and rows["xs2"]["node_b"] == pytest.approx(0.7)
    assert rows["xs1"]["out_b"] is None


def test_a_stage_with_no_net_fails():
    with pytest.raises(ValueError):
        net_caps.stage_table(net_caps.net_capacitance(EXTRACTED), stages=("xs1", "xs3"))


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        net_caps.net_capacitance(["C0 xs1_node_a vss two_femto"])
    with pytest.raises(ValueError):
        net_caps.net_capacitance(["C0 xs1_node_a vss"])


def test_netlist_without_capacitors_fails():
    with pytest.raises(ValueError):
        net_caps.net_capacitance(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"])


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        net_caps.main(["net_caps.py", str(tmp_path / "absent.spice")])


def test_neighbours_of_a_net_in_either_column():
    found = net_caps.neighbours(EXTRACTED, "xs1_node_b")
    assert found == {"xs1_node_a": pytest.approx(1.5), "vss": pytest.approx(4.0)}
    assert net_caps.neighbours(EXTRACTED, "xs2_out_b") == {"xs2_node_b": pytest.approx(0.7)}


def test_code_lines_sum_under_one_name():
    lines = ["C0 xs1_node_b unit_3 0.25f", "C1 unit_40 xs1_node_b 0.5f", "C2 xs1_node_b xs1_yt_4 2f",
             "C3 xs1_node_b vss 1f"]
    found = net_caps.neighbours(lines, "xs1_node_b", groups=net_caps.GROUPS)
    assert found == {"code lines": pytest.approx(0.75), "trim bars": pytest.approx(2.0), "vss": pytest.approx(1.0)}


def test_neighbours_of_an_absent_net_or_a_garbled_line_fail():
    with pytest.raises(ValueError):
        net_caps.neighbours(EXTRACTED, "xs3_node_a")
    with pytest.raises(ValueError):
        net_caps.neighbours(["C0 xs1_node_a vss"], "xs1_node_a")


def test_removal_drops_only_capacitors_on_matching_nets():
    kept, removed = net_caps.without_nets(EXTRACTED, r"xs\d_node_b")
    assert removed == 3
    assert [line.split()[0] for line in kept] == ["*", "X0", "C0", "C3"]
    kept, removed = net_caps.without_nets(EXTRACTED, "xs2_node_a")
    assert removed == 1 and "C3 xs2_node_a vss 0.003p" not in kept


def test_removal_matches_whole_net_names():
    with pytest.raises(ValueError):
        net_caps.without_nets(EXTRACTED, "xs1_node")
    with pytest.raises(ValueError):
        net_caps.without_nets(["X0 xs1_node_a tap0 xs1_a_sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15"], "xs1_node_a")


def test_removal_writes_a_netlist_for_the_bench(tmp_path, capsys):
    source, target = tmp_path / "cells.spice", tmp_path / "without.spice"
    source.write_text("\n".join(EXTRACTED) + "\n")
    net_caps.main(["net_caps.py", str(source), "--without", r"xs1_node_\w", str(target)])
    assert "removed 3 capacitors" in capsys.readouterr().out
    assert [line.split()[0] for line in target.read_text().splitlines()] == ["*", "X0", "C3", "C4"]


def test_units_of_a_strip_are_one_drawn_cell_in_an_array(drawn):
    library = gdstk.read_gds(str(drawn))
    strips = {cell.name: cell for cell in library.cells if "_units_" in cell.name}
    arrays = [(reference.cell.name, reference.repetition.columns)
              for reference in strips["renquad_stage_units_b"].references]
    assert arrays == [("unit_l240_bus", 31)]
    fixed = [(reference.cell.name, reference.repetition.columns)
             for reference in strips["renquad_fixed_stage_units_b"].references]
    assert fixed == [("unit_l240_bars", 31)]
    assert [(reference.cell.name, reference.repetition.columns)
            for reference in strips["renquad_stage_units_a"].references] == [("unit_l200_bus", 32)]


def unit(name, gate, length):
    return {"name": name, "d": "u", "g": gate, "s": "u", "kind": "n", "lvt": False, "w": 0.42, "l": length, "m": 1}


def test_unit_lengths_come_from_both_stages():
    stage = [unit("xf0_u", "node_a", 0.2), unit("xf2_u", "node_a", 0.2), unit("xf1_u", "node_b", 0.26)]
    fixed = [unit("xa_lower", "node_a", 0.2), unit("xa_upper", "node_a", 0.2), unit("xb_lower", "node_b", 0.26),
             unit("xb_upper", "node_b", 0.26)]
    assert line_layout.unit_lengths(stage, fixed) == {"a": 0.2, "b": 0.26}


@pytest.mark.parametrize("where", ["stage", "fixed"])
def test_unlike_unit_lengths_fail(where):
    stage = [unit("xf0_u", "node_a", 0.2), unit("xf1_u", "node_b", 0.26)]
    fixed = [unit("xa_lower", "node_a", 0.2), unit("xb_lower", "node_b", 0.26)]
    (stage if where == "stage" else fixed).append(unit("xf3_u" if where == "stage" else "xb_upper", "node_b", 0.34))
    with pytest.raises(ValueError):
        line_layout.unit_lengths(stage, fixed)


def test_stage_without_node_b_units_fails():
    with pytest.raises(ValueError):
        line_layout.unit_lengths([unit("xf0_u", "node_a", 0.2)], [unit("xa_lower", "node_a", 0.2)])


# TRIM ROWS
def test_trim_units_become_one_array_of_whole_gates():
    device = {"name": "xtrim4_u", "kind": "n", "d": "yt_4", "g": "out_b", "s": "yt_4", "w": 2.16, "l": 0.15, "m": 16}
    parts = line_layout.fingers(device, array=2.88)
    assert len(parts) == 1 and parts[0]["gates"] == 12 and parts[0]["w"] == pytest.approx(2.88)
    one = line_layout.fingers(dict(device, name="xtrim0_u", m=1), array=2.88)
    assert one[0]["gates"] == 1 and one[0]["w"] == pytest.approx(2.16)


def test_array_with_source_off_its_drain_fails():
    device = {"name": "xn", "kind": "n", "d": "out", "g": "in", "s": "vss", "w": 2.16, "l": 0.15, "m": 4}
    with pytest.raises(ValueError):
        line_layout.fingers(device, array=2.88)


def test_array_contacts_alternate_and_keep_the_gate_beyond_the_last():
    shape = line_layout.finger_geometry(2.88, 0.15, gates=3)
    assert [shape[name] for name in ("s", "d", "s2", "d2")] == pytest.approx([0.0, 0.43, 0.86, 1.29])
    assert shape["g"] == pytest.approx(1.29 + line_layout.SLOT)
    assert "s3" not in shape


def test_only_the_tap360_load_has_tied_trim_inputs():
    load_ports, _ = line_layout.analog("tap_load.spice", "renquad_tap_load")
    _, line_body = line_layout.analog("line.spice", "renquad_line")
    ties = line_layout.tap_ties(line_body, load_ports)
    assert sorted(ties, key=int) == ["0", "90", "180", "270", "360"]
    assert ties["360"] == {"trim_0": "vss", "trim_1": "vss", "trim_2": "vss", "trim_3": "vss", "trim_4": "vdd"}
    assert all(ties[tap] == {} for tap in ("0", "90", "180", "270"))


def test_a_line_without_tap_loads_fails():
    with pytest.raises(ValueError):
        line_layout.tap_ties([["xs1", "in", "out", "renquad_stage"]], ["tap"])


def test_each_tap_load_has_a_trim_row_and_every_trim_pin_sits_on_its_input(drawn):
    library = gdstk.read_gds(str(drawn))
    top = next(cell for cell in library.top_level() if cell.name == "renquad_line")
    placed = [reference.cell.name for reference in top.references]
    assert placed.count("renquad_trim") == 4 and placed.count("renquad_trim_360") == 1
    met3 = [polygon for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) == (70, 20)]
    for label in [label for label in top.labels if label.text.startswith("trim")]:
        x, y = label.origin
        under = [polygon for polygon in met3 if polygon.contain(label.origin)]
        (x0, y0), (x1, y1) = max(under, key=lambda polygon: polygon.area()).bounding_box()
        assert y1 - y0 > 3.0, label.text  # the bus line, not only the label's own pad
