import json
import subprocess
import sys

import pytest

from conftest import ROOT

CHECK = [sys.executable, str(ROOT / "benches" / "divider_check.py")]


def illegal(typical, state, reset, tmp_path):
    done = subprocess.run(CHECK + ["illegal", "--header", str(typical["header"]), "--state", state, "--reset", reset,
                                   "--folder", str(tmp_path)], env=typical["env"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_check_measurements():
    done = subprocess.run(CHECK + ["self-test"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


@pytest.mark.parametrize("state", ["0100", "0101"])
def test_illegal_state_corrects_itself(typical, state, tmp_path):
    result = illegal(typical, state, "none", tmp_path)
    assert result["clocks_to_legal"] is not None and result["clocks_to_legal"] <= 8
    assert result["stays_legal"]


def test_reset_clears_an_illegal_state(typical, tmp_path):
    result = illegal(typical, "0100", "pulse", tmp_path)
    assert result["counts_from_release"]
