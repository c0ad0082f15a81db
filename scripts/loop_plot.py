#!/usr/bin/env python3
"""SNDR of the loop model against the amplitude of a 1 kHz tone, drawn for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import budget_figures, from_blocks  # noqa: E402
from model.loop_studies import sndr_curve  # noqa: E402

AMPLITUDES_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/loop_sndr.png")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    curve = sndr_curve(from_blocks(budget_figures()), AMPLITUDES_DBFS, arguments.seed)
    for amplitude, sndr, x1_peak, x2_peak in curve:
        print(f"{amplitude:6.1f} dBFS  SNDR {sndr:6.2f} dB  x1 {x1_peak:.3f} V  x2 {x2_peak:.3f} V")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot([row[0] for row in curve], [row[1] for row in curve], "o-")
    axes.axhline(68, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("1 kHz tone (dBFS)")
    axes.set_ylabel("SNDR, 0.5 Hz to 10 kHz (dB)")
    axes.set_title("HOAMOD loop model, present coefficients (C1 13 pF), blocks at budget", fontsize=10)
    axes.text(0.02, 0.95, f"from the model (seed {arguments.seed}), not from transistors",
              transform=axes.transAxes, fontsize=8, va="top")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
