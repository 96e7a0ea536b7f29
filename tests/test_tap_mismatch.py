import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tap_fixture  # noqa: E402
import tap_mismatch  # noqa: E402

KIT = ROOT / "tests" / "cases" / "kit_sections.spice"
PERIOD = tap_fixture.PERIOD_NS


def wave_of(columns, stop_ns=None, step_ps=1.0, edge_ps=20.0):
    """Square waves rising at the given times (ns, 50% point), each high for half a period."""
    stop_ns = stop_ns or tap_fixture.START_NS + (tap_mismatch.PERIODS + 1) * PERIOD
    time = numpy.arange(0.0, stop_ns, step_ps * 1e-3)
    wave = {"time": time * 1e-9, "v(supply)": numpy.full_like(time, 1.8)}
    for name, edges in columns.items():
        level = numpy.zeros_like(time)
        for edge in edges:
            level = numpy.maximum(level, numpy.clip((time - edge) / (edge_ps * 1e-3) + 0.5, 0, 1)
                                  * (time < edge + 0.5 * PERIOD))
        wave[name] = level * 1.8
    return wave


def edges(offset_ns, count=tap_mismatch.PERIODS):
    return [tap_fixture.START_NS + 0.1 + offset_ns + n * PERIOD for n in range(count)]


# EDGE DIFFERENCES
@pytest.mark.parametrize("late", [0.0042, -0.0042])
def test_difference_has_its_sign_and_size(late):
    wave = wave_of({"v(a)": edges(late), "v(b)": edges(0.0)})
    assert tap_mismatch.edge_differences(wave, "v(a)", "v(b)") == pytest.approx(late * 1e3, abs=0.05)
    assert tap_mismatch.edge_differences(wave, "v(b)", "v(a)") == pytest.approx(-late * 1e3, abs=0.05)


def test_difference_skips_the_first_edges():
    first = edges(0.0)
    first[0] += 0.2  # a late start edge, not measured
    wave = wave_of({"v(a)": first, "v(b)": edges(0.0)})
    assert tap_mismatch.edge_differences(wave, "v(a)", "v(b)") == pytest.approx(0.0, abs=0.05)


def test_a_missing_edge_fails():
    wave = wave_of({"v(a)": edges(0.0, tap_mismatch.PERIODS - 1), "v(b)": edges(0.0)})
    with pytest.raises(tap_fixture.FixtureError, match="rises"):
        tap_mismatch.edge_differences(wave, "v(a)", "v(b)")


def test_edges_a_quarter_period_apart_fail():
    wave = wave_of({"v(a)": edges(0.4), "v(b)": edges(0.0)})
    with pytest.raises(tap_fixture.FixtureError, match="quarter"):
        tap_mismatch.edge_differences(wave, "v(a)", "v(b)")


# SPREAD
def test_spread_of_known_samples():
    stats = tap_mismatch.spread([3.0, -4.0, 0.0, 5.0])
    assert stats["rms"] == pytest.approx((50 / 4) ** 0.5)
    assert stats["mean"] == pytest.approx(1.0)
    assert stats["worst"] == 5.0


@pytest.mark.parametrize("values", [[-6.0, 2.0], [2.0, -6.0]])
def test_worst_is_the_largest_magnitude_in_any_order(values):
    assert tap_mismatch.spread(values)["worst"] == -6.0


@pytest.mark.parametrize("values", [[1.0], [1.0, numpy.nan], [[1.0, 2.0], [3.0, 4.0]]])
def test_spread_refuses_bad_samples(values):
    with pytest.raises(ValueError):
        tap_mismatch.spread(values)


# CHARGE
def test_charge_of_a_known_current():
    time = numpy.arange(0.0, 10e-9, 1e-12)
    current = numpy.zeros_like(time)
    for n in range(tap_mismatch.PERIODS):
        start = (tap_fixture.START_NS + n * PERIOD) * 1e-9
        current[(time >= start + 50e-12) & (time < start + 150e-12)] = 180e-6  # 18 fC, 10 fF at 1.8 V
    wave = {"time": time, "v(supply)": numpy.full_like(time, 1.8), "i(vprobe)": current}
    assert tap_mismatch.rising_charge_ff(wave, "i(vprobe)") == pytest.approx(10.0, rel=0.02)


# HEADERS
def test_mismatch_header_takes_the_mm_section_and_the_seed():
    corner = {"process": "ff", "vdd": 1.89, "temp": -40}
    text = tap_mismatch.header(corner, 7, kit=KIT)
    assert "parameters_fet_ff.spice" in text and ".option seed=7" in text
    assert ".temp -40" in text and ".param vdd=1.89" in text
    assert str(KIT.parent / "continuous") in text


def test_high_passives_replace_the_typical_ones():
    lines = tap_mismatch.model_lines(KIT, "ss", "high", "high")
    text = "\n".join(lines)
    assert "res_high" in text and "cap_high" in text and "res_high__cap_high" in text
    assert "_nom" not in text and "typical" not in text


def test_a_missing_section_fails():
    with pytest.raises(tap_fixture.FixtureError, match="no section"):
        tap_mismatch.model_lines(KIT, "nokit")


def test_a_passive_corner_with_nothing_to_replace_fails():
    with pytest.raises(tap_fixture.FixtureError, match="passive"):
        tap_mismatch.model_lines(KIT, "ff", "low", "low")


def test_corners_come_from_the_limits_file():
    found = tap_mismatch.corners()
    assert set(found) >= {"tt", "ss", "ff"}
    assert found["ss"]["res"] == "high" and found["ss"]["vdd"] == 1.71


# DECKS
def test_pair_deck_holds_two_loads_a_pair_on_one_tap(tmp_path):
    before = tmp_path / "before.spice"
    before.write_text(".subckt renquad_tap_load tap out det aux vdd vss\n.ends renquad_tap_load\n")
    cells = {"before": before, "after": ROOT / "analog" / "tap_load.spice"}
    text, ports = tap_mismatch.cells_text(cells)
    assert ".subckt renquad_tap_load_before tap out" in text and ".subckt renquad_tap_load_after tap trim_0" in text
    deck, vectors = tap_mismatch.pair_deck("header.spice", "cells.spice", ports, "pair.txt", pairs=2)
    instances = [line for line in deck.splitlines() if line.split() and line.split()[-1].startswith("renquad_tap_load_")]
    assert len(instances) == 8
    assert [line.split()[1] for line in instances] == ["tap_before0"] * 2 + ["tap_before1"] * 2 + \
        ["tap_after0"] * 2 + ["tap_after1"] * 2
    after = [line for line in instances if line.endswith("_after")][0].split()
    assert after[2:7] == ["trim_0", "trim_1", "trim_2", "trim_3", "trim_4"]
    assert "vtrim_4 trim_4 0 {vdd*1}" in deck and "vtrim_3 trim_3 0 {vdd*0}" in deck
    assert "v(out_after1_b)" in vectors and "v(det_before0_a)" in vectors


def test_a_cell_named_twice_fails():
    with pytest.raises(tap_fixture.FixtureError):
        tap_fixture.renamed_cell(".subckt renquad_tap_load a\n.ends\n", "x")


def test_loads_are_the_line_dummies_on_their_own_nodes():
    ports = tap_fixture.subckt_ports((ROOT / "analog" / "tap_load.spice").read_text(), "renquad_tap_load")
    lines = tap_fixture.loaded_tap_load("a", ports, ["t0", "t1", "t2", "t3", "t4"])
    text = "\n".join(lines)
    assert "xa tap t0 t1 t2 t3 t4 out_a det_a aux_a supply 0 renquad_tap_load" in lines
    assert "det90" not in text and "aux90" not in text and "pin_node" not in text and " vdd " not in text
    assert "xndet_a_pair 0 det_a_b 0 0" in text
    assert "xsampler_a out_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34" in lines


def test_a_port_the_fixture_cannot_wire_fails():
    with pytest.raises(tap_fixture.FixtureError, match="enable"):
        tap_fixture.loaded_tap_load("a", ["tap", "enable", "out", "det", "aux", "vdd", "vss"], None)
