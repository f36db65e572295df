#!/usr/bin/env python3
"""Plots the phase noise estimate by source at 800 MHz.

usage: phase_noise.py PHASE_NOISE_CSV OUTPUT_PNG TITLE

PHASE_NOISE_CSV is the phase_noise.csv that the model bench writes in its run folder
(offset frequency, then one column a source and the total, in dBc/Hz).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from traclk.noise import LABELS as SOURCE_LABELS  # noqa: E402

LABELS = {**SOURCE_LABELS, "total": "total"}


def read(path):
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        sys.exit(f"{path}: expected a header starting with frequency_hz and at least two rows")
    names = rows[0]
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        sys.exit(f"{path}: a field is not a number")
    if values.shape[1] != len(names):
        sys.exit(f"{path}: rows and header differ in length")
    return names, values


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    names, values = read(sys.argv[1])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, name in enumerate(names[1:], start=1):
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(values[:, 0], values[:, index], label=LABELS.get(name, name), **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(sys.argv[3], fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
