#!/usr/bin/env python3
"""Draws x1, x2 and the eight bits of one modulator_dc run through reset and recovery."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from suipa.measure import PATHS, read_wrdata


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding states.txt and bits.txt")
    parser.add_argument("--out", default="doc/modulator_dc.png")
    parser.add_argument("--stop-ns", type=float, default=400.0)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    time, states = read_wrdata(Path(arguments.folder, "states.txt"), 2)
    bit_time, vectors = read_wrdata(Path(arguments.folder, "bits.txt"), 2 + PATHS)
    vdd = vectors[0][-1]
    shown = time * 1e9 <= arguments.stop_ns
    bits_shown = bit_time * 1e9 <= arguments.stop_ns

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7.5, 5.0), sharex=True, height_ratios=[2, 1.4])
    upper.plot(time[shown] * 1e9, states[0][shown], label="x1", linewidth=0.8)
    upper.plot(time[shown] * 1e9, states[1][shown], label="x2", linewidth=0.8)
    upper.axvline(38.75, color="gray", linestyle=":", linewidth=0.8)
    upper.text(40, 0.98, "rst released", fontsize=8, color="gray", va="top")
    upper.set_ylabel("V")
    upper.set_ylim(0.0, 1.2)
    upper.legend(loc="lower right", fontsize=8)
    upper.grid(alpha=0.3)
    if arguments.title:
        upper.set_title(arguments.title, fontsize=9)

    for path in range(PATHS):
        level = vectors[2 + path][bits_shown] / vdd
        lower.plot(bit_time[bits_shown] * 1e9, path + 0.8 * level, linewidth=0.6, color="black")
    lower.set_yticks(range(PATHS), [f"y{path}" for path in range(PATHS)], fontsize=7)
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3, axis="x")

    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    main()
