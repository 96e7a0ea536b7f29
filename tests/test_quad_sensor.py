import subprocess
import sys

from conftest import ROOT

CHECK = [sys.executable, str(ROOT / "benches" / "sensor_check.py")]


def test_check_measurements():
    done = subprocess.run(CHECK + ["self-test"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


def test_every_selection_from_the_wrong_toggle_relation(typical, tmp_path):
    # Toggle and follower start equal, the relation that inverted the XOR before the follower flop.
    done = subprocess.run(CHECK + ["run", "--header", str(typical["header"]), "--start", "0,0", "--folder", str(tmp_path)],
                          env=typical["env"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    assert "8 of 8 decisions right" in done.stdout
