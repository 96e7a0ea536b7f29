import subprocess
import sys

import pytest

from conftest import ROOT

CHECK = [sys.executable, str(ROOT / "benches" / "sensor_check.py")]


def test_check_measurements():
    done = subprocess.run(CHECK + ["self-test"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


# Toggle and follower start equal, the relation that inverted the XOR before the follower flop.
# Each sel once, with swap alternating, in two runs of two filter windows that go side by side.
# The second window of each run follows a sel change made with en low.
@pytest.mark.parametrize("states", ["0:0,1:1", "2:0,3:1"])
def test_every_selection_from_the_wrong_toggle_relation(typical, tmp_path, states):
    done = subprocess.run(CHECK + ["run", "--header", str(typical["header"]), "--start", "0,0", "--states", states,
                                   "--folder", str(tmp_path)], env=typical["env"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    assert "2 of 2 decisions right" in done.stdout
