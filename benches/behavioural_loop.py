#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_deck  # noqa: E402

# Behavioural blocks only bring the loop up block by block; no sign-off row reads this script.
BLOCKS = {
    "receiver": "receiver.spice",
    "gate": "clock_gate.spice",
    "stage": "stage.spice",
    "tap_load": "tap_load.spice",
    "detector": "detector.spice",
    "divider": "divider.spice",
    "quad_sensor": "quad_sensor.spice",
}
# Blocks with no behavioural model, always on transistors.
TRANSISTOR_ONLY = ("code_driver.spice", "fixed_stage.spice", "harmonic.spice")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", default="", help="blocks on transistors, comma separated (or all)")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True, help="preset fine code, 8 below lock")
    parser.add_argument("--cycles", type=int, default=24, help="divided cycles allowed before the first reversal")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--line", default=str(ROOT / "analog" / "line.spice"), help="line netlist")
    args = parser.parse_args()

    chosen = set(BLOCKS) if args.transistors == "all" else {name for name in args.transistors.split(",") if name}
    unknown = chosen - set(BLOCKS)
    if unknown:
        raise SystemExit(f"unknown blocks: {', '.join(sorted(unknown))}")

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    (folder / "header.spice").write_text(f".lib {pdk} tt\n.temp 27\n.param vdd=1.8\n")
    netlist = []
    for block, name in BLOCKS.items():
        source = ROOT / ("analog" if block in chosen else "benches/behavioural") / name
        netlist.append(source.read_text())
    netlist += [(ROOT / "analog" / name).read_text() for name in TRANSISTOR_ONLY]
    (folder / "cells.spice").write_text("\n".join(netlist))

    deck = loop_deck.Deck(header=str(folder / "header.spice"), netlist=str(folder / "cells.spice"), vdd=1.8,
                          period=1.25e-9, band=args.band, fine=args.fine, slew_limit=args.cycles,
                          levels=(args.line, str(ROOT / "analog" / "core.spice")))
    result = deck.run(folder)
    supply = {"receiver": "rx", "gate": "gate", "stage": "line", "tap_load": "line", "detector": "det", "divider": "div",
              "quad_sensor": "quad"}
    supplies = sorted({supply[block] for block in chosen})
    for name, value in loop_deck.figures(result, 1.25e-9, 1.8, supplies).items():
        print(f"{name} = {value:.6g}")
    print(f"transistor blocks: {', '.join(sorted(chosen)) or 'none'}")


if __name__ == "__main__":
    main()
