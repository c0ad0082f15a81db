#!/usr/bin/env python3
"""Loop-gain sweep and overload recovery of the loop model, printed as tables."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import budget_figures, from_blocks  # noqa: E402
from model.loop_studies import gain_sweep, overload_recovery, scaled_figures  # noqa: E402

SCALES = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.28, 1.4, 1.5, 1.6)
OVERLOAD_SCALES = (0.7, 0.8, 1.0, 1.28, 1.4)

# Re-centred loop: C1 of three 5 pF plates, R_c1 of 8 and R_c2 of 11 segments of 20 kOhm
RECENTRED_C1 = 15e-12
RECENTRED_RC1 = 8 * 20e3
RECENTRED_RC2 = 11 * 20e3
R_U, R_F = 10 * 20e3, 5 * 20e3
SUMMER_GBW_HZ = 20e6


def figures_of(name):
    figures = budget_figures()
    if name == "recentred":
        inputs = 1 / (1 / R_U + 1 / RECENTRED_RC1 + 1 / RECENTRED_RC2)
        figures.update({
            "c1_f": RECENTRED_C1,
            "summer_gain_x1": R_F / RECENTRED_RC1,
            "summer_gain_x2": R_F / RECENTRED_RC2,
            "summer_bw_hz": SUMMER_GBW_HZ * inputs / (inputs + R_F),
        })
    return figures


def sweep_table(name, seed, scales):
    print(f"## Loop-gain sweep, {name} coefficients, budget blocks, seed {seed}")
    print()
    print("| Scale | SNDR (dB) | H2 (dBc) | H3 (dBc) | x1 peak (V) | x2 peak (V) | Codes | MSA (dBFS) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in gain_sweep(figures_of(name), scales, seed):
        low, high = row["codes_used"]
        print(f"| {row['scale']:.2f} | {row['sndr_db']:.1f} | {row['h2_dbc']:.1f} | {row['h3_dbc']:.1f} "
              f"| {row['x1_peak_v']:.3f} | {row['x2_peak_v']:.3f} | {low} to {high} | {row['msa_dbfs']:.0f} |")
    print()


def overload_table(name, seed, scales):
    print(f"## Overload of 1.2 FS for 1 ms, then the -6 dBFS tone, {name} coefficients, budget blocks, seed {seed}")
    print()
    print("| Scale | States back (cycles) | Filtered output back (cycles) |")
    print("|---|---|---|")
    for scale in scales:
        result = overload_recovery(from_blocks(scaled_figures(figures_of(name), scale)), seed)
        print(f"| {scale:.2f} | {result['state_cycles']} | {result['output_cycles']} |")
    print()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=["sweep", "overload"])
    parser.add_argument("--coefficients", choices=["nominal", "recentred"], default="nominal")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--scales", type=float, nargs="+")
    arguments = parser.parse_args()
    start = time.process_time()
    if arguments.study == "sweep":
        sweep_table(arguments.coefficients, arguments.seed, arguments.scales or SCALES)
    else:
        overload_table(arguments.coefficients, arguments.seed, arguments.scales or OVERLOAD_SCALES)
    print(f"CPU time {time.process_time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
