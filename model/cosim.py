import json
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
TOP = "renquad_ctrl"


class CosimError(RuntimeError):
    pass


def sources():
    """Every SystemVerilog file of the logic except the ngspice wrapper."""
    files = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))
    if not files:
        raise CosimError("no logic sources under rtl/")
    return files


class Logic:
    """renquad_ctrl built once under Icarus in a run folder, run against the model one scenario at a time.

    files replaces the sources under rtl/, and python_root a folder with model/ and tb/ in place of this
    project's, for a patched copy in a test.
    """

    def __init__(self, folder, files=None, python_root=None):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise CosimError(f"{tool} is not installed")
        try:
            from cocotb_tools.runner import get_runner
        except ImportError as error:
            raise CosimError(f"cocotb is not installed ({error})") from None
        for path in (str(ROOT), str(TB)):
            if path not in sys.path:
                sys.path.insert(0, path)
        self.python_path = [] if python_root is None else [str(Path(python_root).resolve() / part)
                                                          for part in ("", "tb")]
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runner = get_runner("icarus")
        log = self.folder / "build.log"
        try:
            self.runner.build(sources=files or sources(), hdl_toplevel=TOP, build_dir=self.folder / "build",
                              build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=log)
        except Exception as error:
            raise CosimError(f"Icarus could not build the logic ({error}), see {log}") from None

    def run(self, scenario):
        """Run one scenario and return its result: the per-cycle record, events and unknown output bits."""
        if not re.fullmatch(r"[\w.-]+", scenario.name):
            raise CosimError(f"scenario name {scenario.name!r} is not a folder name")
        folder = self.folder / scenario.name
        folder.mkdir(parents=True, exist_ok=True)
        scenario.save(folder / "scenario.json")
        record = folder / "record.json"
        if record.exists():
            record.unlink()
        log = folder / "cocotb.log"
        # The runner hands this process's sys.path to the simulator as its PYTHONPATH.
        saved = list(sys.path)
        sys.path[:0] = self.python_path
        try:
            self.runner.test(test_module="closed_loop", hdl_toplevel=TOP, build_dir=self.folder / "build",
                             test_dir=folder, results_xml=str(folder / "results.xml"), seed=1, log_file=log,
                             extra_env={"RENQUAD_SCENARIO": str(folder / "scenario.json"),
                                        "RENQUAD_RECORD": str(record),
                                        "COCOTB_RESOLVE_X": "ERROR"})
        except (Exception, SystemExit) as error:
            # Under pytest the runner exits on a failed test instead of raising.
            raise CosimError(f"cocotb run {scenario.name} failed ({error!r}), see {log}") from None
        finally:
            sys.path[:] = saved
        failed = re.search(r"FAIL=(\d+)", log.read_text(errors="replace")) if log.exists() else None
        if not record.is_file() or (failed and int(failed.group(1))):
            raise CosimError(f"cocotb run {scenario.name} wrote no record, see {log}")
        return json.loads(record.read_text())
