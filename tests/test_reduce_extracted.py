import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import reduce_extracted  # noqa: E402


@pytest.fixture(scope="module")
def small():
    text, figures = reduce_extracted.reduce((CASES / "reduce_small.spice").read_text())
    return reduce_extracted.read(text), figures, text


def transistors(netlist):
    return {(model, tuple(nodes), sizes["l"]): sizes for model, nodes, sizes in netlist["mos"]}


def capacitors(netlist):
    found = {}
    for first, second, farads in netlist["capacitors"]:
        pair = tuple(sorted((first, second)))
        assert pair not in found, f"{pair} written twice"
        found[pair] = farads
    return found


def test_fingers_with_drain_and_source_exchanged_become_one_device_of_summed_width(small):
    netlist, figures, _ = small
    devices = transistors(netlist)
    merged = devices[("sky130_fd_pr__nfet_01v8", ("tap0", "in", "vss", "vss"), 0.15)]
    assert merged["w"] * merged["m"] == pytest.approx(3.0)
    # the second finger's source is on tap0, so its as joins the drain area
    assert merged["ad"] * merged["m"] == pytest.approx(0.29 + 0.1)
    assert merged["as"] * merged["m"] == pytest.approx(0.29 + 0.58)
    assert merged["pd"] * merged["m"] == pytest.approx(2.58 + 1.2)
    assert merged["ps"] * merged["m"] == pytest.approx(2.58 + 4.58)
    assert figures["transistors"] == (5, 3)


def test_equal_fingers_become_m_with_their_areas_kept(small):
    netlist, _, _ = small
    merged = transistors(netlist)[("sky130_fd_pr__pfet_01v8", ("tap0", "in", "vdd", "vdd"), 0.15)]
    assert (merged["w"], merged["m"]) == (pytest.approx(2.0), pytest.approx(2.0))
    assert merged["as"] * merged["m"] == pytest.approx(1500.5)
    assert merged["ps"] * merged["m"] == pytest.approx(2003.0)


def test_another_length_stays_its_own_device(small):
    netlist, _, _ = small
    assert transistors(netlist)[("sky130_fd_pr__nfet_01v8", ("tap0", "in", "vss", "vss"), 0.3)]["w"] == pytest.approx(1.0)
    assert any(words[-3] == "sky130_fd_pr__cap_mim_m3_1" for words in netlist["devices"])


def test_coupling_to_a_static_net_or_a_rail_goes_whole_to_ground_on_each_non_rail_side(small):
    caps = capacitors(small[0])
    assert caps[("tap0", "vss")] == pytest.approx(2e-15 + 0.3e-15)  # fine_3's 2 fF and vdd's 0.3 fF
    assert caps[("fine_3", "vss")] == pytest.approx(2e-15 + 0.1e-15)
    assert ("fine_3", "tap0") not in caps and ("tap0", "vdd") not in caps


def test_coupling_between_two_signal_or_two_static_nets_is_kept_and_merged_in_either_order(small):
    caps = capacitors(small[0])
    assert caps[("in", "tap0")] == pytest.approx(1.5e-15)
    assert caps[("band_0", "fine_3")] == pytest.approx(0.4e-15)
    assert caps[("vdd", "vss")] == pytest.approx(1e-14)
    assert len(caps) == 5


def test_each_node_keeps_its_capacitance(small):
    before = reduce_extracted.read((CASES / "reduce_small.spice").read_text())
    netlist, figures, _ = small
    assert reduce_extracted.node_totals(netlist["capacitors"]) == pytest.approx(
        reduce_extracted.node_totals(before["capacitors"]))
    assert figures["node_fF"] == (pytest.approx(8.2), pytest.approx(8.2))
    assert figures["element_fF"] == (pytest.approx(14.3), pytest.approx(16.3))


def test_port_order_and_name_are_kept(small):
    netlist, _, text = small
    assert netlist["subckt"] == ["renquad_line", "in", "fine_3", "band_0", "tap0", "vdd", "vss"]
    assert text.rstrip().endswith(".ends renquad_line")


def test_command_writes_the_netlist_and_reports_both_totals(tmp_path, capsys):
    out = tmp_path / "reduced.spice"
    assert reduce_extracted.main([str(CASES / "reduce_small.spice"), str(out)]) == 0
    printed = capsys.readouterr().out
    assert "14.3 fF before, 16.3 fF after" in printed
    assert "8.2 fF before, 8.2 fF after" in printed
    assert reduce_extracted.read(out.read_text())["subckt"][0] == "renquad_line"


@pytest.mark.parametrize("case", ["reduce_garbled.spice", "reduce_bad_value.spice", "reduce_no_ends.spice",
                                  "no_such_netlist.spice"])
def test_garbled_or_missing_input_fails_and_writes_nothing(tmp_path, capsys, case):
    out = tmp_path / "reduced.spice"
    assert reduce_extracted.main([str(CASES / case), str(out)]) == 1
    assert "reduce_extracted:" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_element_is_named_in_the_error():
    text = (CASES / "reduce_small.spice").read_text().replace(".ends", "Q1 tap0 in vss npn\n.ends")
    with pytest.raises(reduce_extracted.ReduceError, match="line 16: cannot read 'Q1"):
        reduce_extracted.reduce(text)
