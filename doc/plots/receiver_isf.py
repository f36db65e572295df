#!/usr/bin/env python3
"""Plots the receiver's common-mode ISF and the tone's edge errors from one crc bench run.

usage: receiver_isf.py RUN_FOLDER OUTPUT_PNG TITLE

RUN_FOLDER is the crc bench's folder of one corner (spec/crc/CORNER under the --out folder),
holding isf.csv and tone.csv.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path, columns):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if len(rows) < 4 or any(column not in rows[0] for column in columns):
        raise SystemExit(f"{path}: not a table with {', '.join(columns)}")
    try:
        return {column: np.array([float(row[column]) for row in rows]) for column in columns}
    except ValueError:
        raise SystemExit(f"{path}: a value is not a number") from None


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit(__doc__)
    folder, output, title = Path(arguments[0]), Path(arguments[1]), arguments[2]
    isf = read(folder / "isf.csv", ["offset_ps", "width_ps", "isf_per_v"])
    tone = read(folder / "tone.csv", ["cycle", "transient_ps", "predicted_ps"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=90)

    # boxes inside the decision window, as steps
    fine = isf["width_ps"] < 1000
    starts = isf["offset_ps"][fine]
    ends = starts + isf["width_ps"][fine]
    values = isf["isf_per_v"][fine]
    left.stairs(values, np.append(starts, ends[-1]) / 1e3, color="tab:blue", linewidth=1.2)
    left.axhline(0, color="grey", linewidth=0.5)
    edge = re.search(r"output edge ([-0-9.]+) ps", (folder / "isf.csv").read_text())
    if edge:
        left.axvline(float(edge.group(1)) / 1e3, color="tab:red", linewidth=0.8, linestyle="--", label="output edge")
        left.legend(fontsize=7)
    left.set_xlabel("kick time after the input crossing (ns)")
    left.set_ylabel("ISF (ps per mV ns)")
    left.set_title("common-mode ISF", fontsize=9)

    cycles = tone["cycle"] - tone["cycle"][0]
    right.plot(cycles, tone["transient_ps"], "o", markersize=3, label="transient")
    right.plot(cycles, tone["predicted_ps"], "-", linewidth=1, label="ISF prediction")
    right.set_xlabel("reference cycle of the 1 MHz tone")
    right.set_ylabel("edge error (ps)")
    right.set_title("8 mV rms common-mode tone", fontsize=9)
    right.legend(fontsize=7)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
