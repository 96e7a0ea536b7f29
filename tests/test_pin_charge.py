import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import pin_charge  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def pulses(time, lag_ps=0.0):
    """Pin voltage of the source's pulse train, 50 ps ramps, rail to rail."""
    edge = pin_charge.SOURCE_EDGE_PS * 1e-12
    period = pin_charge.PERIOD_NS * 1e-9
    phase = (time - pin_charge.START_NS * 1e-9 - lag_ps * 1e-12) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    voltage = VDD * (rising - falling)
    voltage[time < pin_charge.START_NS * 1e-9] = 0.0
    return voltage


def write_wave(path, capacitance_rise, capacitance_fall=None):
    """Probe file of a linear capacitor, with its own value on each edge kind."""
    capacitance_fall = capacitance_rise if capacitance_fall is None else capacitance_fall
    stop = pin_charge.START_NS * 1e-9 + (pin_charge.WARMUP_PERIODS + pin_charge.MEASURED_PERIODS + 0.5) * \
        pin_charge.PERIOD_NS * 1e-9
    time = np.arange(0, stop, 1e-12)
    voltage = pulses(time)
    slope = np.gradient(voltage, time)
    current = np.where(slope > 0, capacitance_rise, capacitance_fall) * slope
    with open(path, "w") as handle:
        handle.write("time i(vprobe) v(pin_node)\n")
        for row in zip(time, current, voltage):
            handle.write("%.6e %.6e %.6e\n" % row)
    return path


# WAVEFORM ANALYSIS

def test_known_capacitor_reads_its_value(tmp_path):
    result = pin_charge.capacitance(write_wave(tmp_path / "c.txt", 10e-15), VDD)
    assert result["rise_ff"] == pytest.approx(10.0, rel=0.02)
    assert result["fall_ff"] == pytest.approx(10.0, rel=0.02)


def test_rise_and_fall_are_kept_apart(tmp_path):
    result = pin_charge.capacitance(write_wave(tmp_path / "c.txt", 10e-15, 20e-15), VDD)
    assert result["rise_ff"] == pytest.approx(10.0, rel=0.02)
    assert result["fall_ff"] == pytest.approx(20.0, rel=0.02)
    result = pin_charge.capacitance(write_wave(tmp_path / "d.txt", 20e-15, 10e-15), VDD)
    assert result["rise_ff"] == pytest.approx(20.0, rel=0.02)
    assert result["fall_ff"] == pytest.approx(10.0, rel=0.02)


def test_an_edge_outside_its_window_fails(tmp_path):
    path = tmp_path / "late.txt"
    write_wave(path, 10e-15)
    rows = path.read_text().splitlines()
    shifted = [rows[0]]
    voltage = pulses(np.array([float(row.split()[0]) for row in rows[1:]]), lag_ps=615.0)
    for row, value in zip(rows[1:], voltage):
        time, current, _ = row.split()
        shifted.append("%s %s %.6e" % (time, current, value))
    path.write_text("\n".join(shifted) + "\n")
    with pytest.raises(ValueError, match="does not rise"):
        pin_charge.capacitance(path, VDD)


@pytest.mark.parametrize("name", ["pin_charge_garbled.txt", "pin_charge_no_probe.txt", "pin_charge_short.txt"])
def test_bad_result_files_fail(name):
    with pytest.raises(ValueError):
        pin_charge.capacitance(CASES / name, VDD)


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(ValueError):
        pin_charge.capacitance(tmp_path / "absent.txt", VDD)


# DUMMY PARSING

def test_line_dummies_are_found_on_their_ports():
    found = pin_charge.dummies(ROOT / "analog" / "line.spice")
    assert set(found) == set(pin_charge.DUMMY_PORTS)
    for port, target in found.items():
        assert target["buffer"] == pin_charge.DUMMY_PORTS[port]
        assert all("pin_node" in line or port + "_" in line for line in target["loads"])
        assert not any(" vss " in " %s " % line for line in target["loads"])


def test_dummy_on_a_foreign_net_fails():
    with pytest.raises(ValueError, match="belongs to"):
        pin_charge.dummies(CASES / "pin_charge_foreign_dummy.spice")


def test_line_without_dummies_fails(tmp_path):
    path = tmp_path / "line.spice"
    path.write_text(".subckt renquad_line in vdd vss\n.ends renquad_line\n")
    with pytest.raises(ValueError, match="no dummy"):
        pin_charge.dummies(path)


# WHOLE DECK

def run_known(typical, tmp_path, farads):
    target = {"buffer": "det", "block": "", "loads": ["cknown pin_node 0 %g" % farads]}
    folder = tmp_path / ("%g" % farads)
    folder.mkdir()
    text = pin_charge.deck(typical["header"], [ROOT / "analog" / "tap_load.spice"], target, "pin.txt")
    (folder / "pin.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "pin.sp"], cwd=folder, env=typical["env"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return pin_charge.capacitance(folder / "pin.txt", VDD)


def test_deck_reads_a_known_capacitor_through_the_buffer(typical, tmp_path):
    small = run_known(typical, tmp_path, 10e-15)
    large = run_known(typical, tmp_path, 20e-15)
    assert small["rise_ff"] == pytest.approx(10.0, rel=0.03)
    assert small["fall_ff"] == pytest.approx(10.0, rel=0.03)
    assert large["rise_ff"] == pytest.approx(20.0, rel=0.03)
