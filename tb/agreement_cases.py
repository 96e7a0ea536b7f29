#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import runs  # noqa: E402
from model.cosim import Logic  # noqa: E402
from model.line import LineTable  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "line_table_tt.csv"
DETECTOR_OFFSET_PS = -1.1
CYCLES = 30                     # kept from each start

# The reference stands in for the transistors, and the wrong models are compared with it.
MODELS = {"reference": {}, "doubled_step": {"step": 2.0}, "extra_latency": {"extra_latency": 1}}


def trimmed(response):
    end = response["start"] + CYCLES
    return {"codes": response["codes"][:end], "error_ps": [round(error, 3) for error in response["error_ps"][:end]],
            "start": response["start"]}


def main():
    parser = argparse.ArgumentParser(description="Write the model agreement test records from the model and the logic.")
    parser.add_argument("run_folder")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    args = parser.parse_args()
    table = LineTable.read(TABLE)
    band, lock = table.lock_point(runs.PERIOD_800_PS + DETECTOR_OFFSET_PS)
    logic = Logic(args.run_folder)
    for name, variant in MODELS.items():
        line = table.with_step(variant["step"], lock) if "step" in variant else table
        responses = runs.responses(logic, line, DETECTOR_OFFSET_PS, band, lock - runs.START_OFFSET_CODES,
                                   extra_latency=variant.get("extra_latency", 0), name=name)
        record = {response: trimmed(values) for response, values in responses.items()}
        record["generated_by"] = "tb/agreement_cases.py from tests/cases/line_table_tt.csv"
        (Path(args.cases) / f"agreement_{name}.json").write_text(json.dumps(record, indent=None) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
