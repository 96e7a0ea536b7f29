#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_deck  # noqa: E402

PERIOD = 1.25e-9


def lock(folder, target):
    codes, cycle_error = loop_deck.cycle_record(folder, PERIOD, 1.8)
    samples = codes[:, 0]
    cycles = np.arange(len(samples))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.step(cycles, codes[:, 2], where="post")
    top.set_ylabel("fine code")
    top.grid(alpha=0.3)
    bottom.plot(cycles, cycle_error, marker="o", markersize=3)
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("divided cycles after release")
    bottom.grid(alpha=0.3)
    top.set_title("Lock at 800 MHz, typical, transistor loop (schematic)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def tuning(folder, target):
    table = np.genfromtxt(Path(folder) / "line_table.csv", delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(6, 4))
    for band in np.unique(table["band"]):
        rows = table[table["band"] == band]
        order = np.argsort(rows["code"])
        axis.plot(rows["code"][order], rows["delay_ns"][order], marker=".", label=f"band {int(band)}")
    axis.axhspan(1.25, 2.5, color="grey", alpha=0.15)
    axis.set_xlabel("fine code")
    axis.set_ylabel("line delay tap0 to tap360 (ns)")
    axis.set_title("Line tuning curves, typical (schematic)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    {"lock": lock, "tuning": tuning}[sys.argv[1]](sys.argv[2], sys.argv[3])
