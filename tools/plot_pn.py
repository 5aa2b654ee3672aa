# Phase noise by source

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

GROUPS = ("coil", "core", "vref", "regulator", "varactor_bias", "supply")
LABELS = {"coil": "coil", "core": "core devices", "vref": "vref", "regulator": "regulator", "varactor_bias": "varactor bias",
          "supply": "vdd_osc (assumed 10 nV/rtHz)"}
OFFSET_HZ = 1e6


def read_rows(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    for row in rows:
        for key in ["freq_hz", "flicker_core"] + [f"density_{group}" for group in GROUPS]:
            if key not in row:
                raise SystemExit(f"{path} lacks {key}")
            value = float(row[key])
            if not math.isfinite(value) or value < 0:
                raise SystemExit(f"{path} has a bad {key}")
    return rows


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_pn.py pn_sources.csv out.png")
    rows = read_rows(sys.argv[1])
    print(f"plotting {len(rows)} settings from {sys.argv[1]}")

    # draw each group with its slope, the core's 1/f^3 part below its corner
    worst = max(rows, key=lambda row: sum(float(row[f"density_{group}"]) for group in GROUPS))
    offsets = np.logspace(5, 7, 41)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    total = np.zeros_like(offsets)
    for group in GROUPS:
        density = float(worst[f"density_{group}"]) * (OFFSET_HZ / offsets) ** 2
        if group == "core":
            flicker = float(worst["flicker_core"])
            density = density + flicker * (OFFSET_HZ / offsets) ** 2 * (OFFSET_HZ / offsets - 1)
        total += density
        axis.semilogx(offsets, 10 * np.log10(density / 2), label=LABELS[group])
    axis.semilogx(offsets, 10 * np.log10(total / 2), "k", linewidth=2, label="sum")
    axis.axhline(-112, color="gray", linestyle="--", linewidth=1)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz), estimate")
    axis.set_title(f"Phase noise by source at {float(worst['freq_hz']) / 1e9:.2f} GHz")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
