#!/usr/bin/env python3
"""Plots the phase error of a loop bench run against time.

usage: lock_transient.py EDGES_FILE OUTPUT_PNG TITLE

EDGES_FILE is the edges.txt that benches/loop.py writes in its run folder (reference edge
time and feedback minus reference, in seconds).
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    edges = np.loadtxt(sys.argv[1], ndmin=2)
    if edges.shape[1] != 2 or len(edges) < 2:
        sys.exit(f"{sys.argv[1]}: expected two columns of edge times and errors")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(edges[:, 0] * 1e6, edges[:, 1] * 1e12, marker=".", linewidth=1)
    axes.axhspan(-100, 100, color="0.9", label="lock window, 100 ps")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("feedback - reference (ps)")
    axes.set_title(sys.argv[3], fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
