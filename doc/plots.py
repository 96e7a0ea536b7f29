#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def lock(folder, target):
    """Acquisition and period step of a loop bench run, transistors and the model on one plot each."""
    records = json.loads((Path(folder) / "records.json").read_text())
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(8, 4.8))
    titles = {"acquisition": "acquisition from 8 codes below lock", "period_step": "800 to 775 MHz period step"}
    for column, response in enumerate(("acquisition", "period_step")):
        for source, style in (("transistors", dict(marker="o", markersize=3)), ("model", dict(linestyle="--"))):
            record = records[source][response]
            cycles = np.arange(len(record["codes"]))
            codes = np.array(record["codes"]) % 64
            axes[0][column].step(cycles, codes, where="post", label=source, **({} if source == "transistors" else
                                                                             dict(linestyle="--")))
            axes[1][column].plot(cycles, record["error_ps"], label=source, **style)
        axes[0][column].set_title(titles[response], fontsize=9)
        axes[1][column].axhline(0, color="grey", linewidth=0.8)
        axes[1][column].set_xlabel("divided cycles from the release or the step")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("fine code")
    axes[1][0].set_ylabel("settled phase error (ps)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Loop at typical: transistors (schematic) and the model", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def tuning(target, *folders):
    """Line tuning curves of blocks bench runs at tt, ss and ff, in that order."""
    figure, axes = plt.subplots(1, len(folders), sharey=True, figsize=(10, 3.8))
    for axis, corner, folder in zip(np.atleast_1d(axes), CORNERS, folders):
        table = np.genfromtxt(Path(folder) / "line_table.csv", delimiter=",", names=True)
        for band in np.unique(table["band"]):
            rows = table[table["band"] == band]
            order = np.argsort(rows["code"])
            axis.plot(rows["code"][order], rows["delay_ns"][order], marker=".", label=f"band {int(band)}")
        axis.axhspan(1.25, 2.5, color="grey", alpha=0.15)
        axis.set_title(corner)
        axis.set_xlabel("fine code")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("line delay tap0 to tap360 (ns)")
    np.atleast_1d(axes)[-1].legend(fontsize=6, ncol=2)
    figure.suptitle("Line tuning curves (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if sys.argv[1] == "lock":
        lock(sys.argv[2], sys.argv[3])
    else:
        tuning(sys.argv[2], *sys.argv[3:])
