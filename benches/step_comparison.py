#!/usr/bin/env python3
import argparse
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_deck  # noqa: E402

# A tenth of a fine step.
TOLERANCE_PS = 1.0


def saved_deck(folder, **changes):
    """The deck of a loop run, from the settings it saved; settings the deck no longer has are dropped."""
    settings = json.loads((Path(folder) / "deck.json").read_text())
    fields = {field.name for field in dataclasses.fields(loop_deck.Deck)}
    settings = {name: value for name, value in settings.items() if name in fields}
    return loop_deck.Deck(**(settings | {"levels": tuple(settings["levels"])} | changes))


def reference(bench_folder, folder):
    """A loop deck of the bench again, at steps_per_cycle from the start."""
    saved_deck(bench_folder, fine_throughout=True).run(folder)


def record(folder):
    """Figures (acquisition only), codes and settled detector error of each divided cycle of a run."""
    folder = Path(folder)
    deck = saved_deck(folder)
    result = deck.result(folder)
    figures = {} if deck.step_period else loop_deck.figures(result, deck.period, deck.vdd)
    band, fine, errors, _ = loop_deck.settled_record(result, deck.period, deck.vdd)
    return figures, np.column_stack([band, fine]).astype(int), np.asarray(errors)


def agreement(bench_codes, reference_codes, bench_errors_ps, reference_errors_ps):
    """Whether both runs visited the same codes in every cycle, and the largest phase error difference."""
    bench_codes, reference_codes = np.asarray(bench_codes), np.asarray(reference_codes)
    bench_errors_ps, reference_errors_ps = np.asarray(bench_errors_ps), np.asarray(reference_errors_ps)
    if len(bench_errors_ps) != len(bench_codes) or len(reference_errors_ps) != len(reference_codes):
        raise ValueError("each run needs one phase error a cycle")
    count = min(len(bench_codes), len(reference_codes))
    if count == 0:
        raise ValueError("no cycles to compare")
    same = len(bench_codes) == len(reference_codes) and bool(np.array_equal(bench_codes, reference_codes))
    difference = float(np.max(np.abs(bench_errors_ps[:count] - reference_errors_ps[:count])))
    return same, difference


def compare(bench_folder, reference_folder):
    bench, reference = record(bench_folder), record(reference_folder)
    count = min(len(bench[1]), len(reference[1]))
    same_codes, difference = agreement(bench[1], reference[1], bench[2], reference[2])

    print("| cycle | band | fine (bench) | fine (reference) | detector error bench (ps) | detector error reference (ps) |")
    print("|---|---|---|---|---|---|")
    for cycle in range(count):
        print(f"| {cycle} | {bench[1][cycle][0]} | {bench[1][cycle][1]} | {reference[1][cycle][1]} "
              f"| {bench[2][cycle]:.2f} | {reference[2][cycle]:.2f} |")
    print()
    print("| figure | bench | reference |")
    print("|---|---|---|")
    for name in bench[0]:
        print(f"| {name} | {bench[0][name]:.4g} | {reference[0].get(name, float('nan')):.4g} |")
    print()
    print(f"code sequence {'identical' if same_codes else 'differs'} over {count} divided cycles; "
          f"largest detector error difference {difference:.2f} ps (tolerance {TOLERANCE_PS} ps)")
    return same_codes and difference <= TOLERANCE_PS


def main():
    parser = argparse.ArgumentParser(description="A loop deck's step plan against 200 steps a cycle throughout.")
    parser.add_argument("command", choices=("run", "compare"))
    parser.add_argument("bench_folder", help="loop or step folder of a loop bench run, with its deck.json")
    parser.add_argument("reference_folder")
    args = parser.parse_args()
    if args.command == "run":
        reference(args.bench_folder, args.reference_folder)
        return 0
    return 0 if compare(args.bench_folder, args.reference_folder) else 1


if __name__ == "__main__":
    sys.exit(main())
