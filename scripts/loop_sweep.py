#!/usr/bin/env python3
"""Loop-gain sweep, overload recovery and a search of the two loop coefficients, in the loop model,
printed as tables."""

import argparse
import itertools
import json
import math
import os
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import TONE_HZ, budget_figures, from_blocks, msa_dbfs, tone_record  # noqa: E402
from model.loop_studies import gain_sweep, overload_recovery, record_scatter, scaled_figures  # noqa: E402

SCALES = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.28, 1.4, 1.5, 1.6)
OVERLOAD_SCALES = (0.7, 0.8, 1.0, 1.28, 1.4)

# Other loops than the levels' (C1 of 13 pF, R_c1 and R_c2 of 8 and 10 segments of 20 kOhm), as (C1, R_c1,
# R_c2): the first set, and a set with C1 of three 5 pF plates, above the architecture's 6.5 to 13 pF.
OTHER_SETS = {
    "first": (10e-12, 10 * 20e3, 14 * 20e3),
    "recentred": (15e-12, 8 * 20e3, 11 * 20e3),
}
SEGMENT_OHM = 20e3
R_U, R_F = 10 * SEGMENT_OHM, 5 * SEGMENT_OHM
SUMMER_GBW_HZ = 20e6


def with_loop_set(figures, c1_f, r_c1, r_c2):
    """Figures with C1, the summer gains R_f/R_c1 and R_f/R_c2, and the summer's bandwidth at the feedback
    factor of its resistors (R_u, R_c1 and R_c2 in parallel against R_f)."""
    inputs = 1 / (1 / R_U + 1 / r_c1 + 1 / r_c2)
    return dict(figures, c1_f=c1_f, summer_gain_x1=R_F / r_c1, summer_gain_x2=R_F / r_c2,
                summer_bw_hz=SUMMER_GBW_HZ * inputs / (inputs + R_F))


def figures_of(name, swing_v=None):
    figures = budget_figures()
    if swing_v is not None:
        figures["swing_v"] = swing_v
    if name in OTHER_SETS:
        figures = with_loop_set(figures, *OTHER_SETS[name])
    return figures


# Coefficient search: k1 and k2 as multiples of the first set's, with C1 at the middle and the top of
# the architecture's 6.5 to 13 pF. The summer gains of x1 and x2 follow C1, so that each pair keeps its
# coefficients whatever C1 is, and a larger C1 only shrinks x1 and x2.
SEARCH_K1 = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
SEARCH_K2 = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
SEARCH_C1 = (10e-12, 13e-12)
SEARCH_SCALES = (0.7, 1.0, 1.6)
SNDR_LIMIT_DB = 68.0   # the specification's SNDR, at -6 dBFS
MSA_LIMIT_DBFS = -3.0   # the specification's largest stable tone


def searched_figures(k1, k2, c1_f, swing_v):
    """Budget blocks with x1's summer gain k1 and x2's k2 times the first set's, each also scaled by
    C1 over the first set's C1, and the summer's bandwidth at the feedback factor of its resistors."""
    first_c1, first_rc1, first_rc2 = OTHER_SETS["first"]
    grow = c1_f / first_c1
    return with_loop_set(dict(budget_figures(), swing_v=swing_v), c1_f, first_rc1 / (k1 * grow),
                         first_rc2 / (k2 * grow))


def case_cell(sndr, msa, peak):
    """One table cell: SNDR / MSA (none where no tone of the scan holds) / larger integrator peak."""
    return f"{sndr:.1f} / {msa:.0f} / {peak:.2f}" if math.isfinite(msa) else f"{sndr:.1f} / none / {peak:.2f}"


def search_point(point):
    k1, k2, c1_f, swing_v, seed = point
    figures = searched_figures(k1, k2, c1_f, swing_v)
    ends = []
    for scale in SEARCH_SCALES:
        loop = from_blocks(scaled_figures(figures, scale))
        tone = tone_record(loop, -6.0, seed)
        ends.append((tone["sndr_db"], msa_dbfs(loop, seed), max(tone["x1_peak_v"], tone["x2_peak_v"])))
    return k1, k2, c1_f, ends


def search_table(seed, swing_v, workers):
    print(f"## Search of the loop coefficients, budget blocks, swing {swing_v} V, seed {seed}")
    print()
    print(f"k1 and k2 from {SEARCH_K1[0]} to {SEARCH_K1[-1]} times the first set's, C1 "
          + " and ".join(f"{c * 1e12:.0f} pF" for c in SEARCH_C1)
          + "; at loop-gain scales " + ", ".join(f"{s}" for s in SEARCH_SCALES)
          + f": SNDR at -6 dBFS (dB) / MSA (dBFS) / larger integrator peak at -6 dBFS (V). A pair covers the"
          f" spread when every scale gives at least {SNDR_LIMIT_DB:.0f} dB and {MSA_LIMIT_DBFS:.0f} dBFS.")
    print()
    points = [(k1, k2, c1, swing_v, seed) for c1, k1, k2 in itertools.product(SEARCH_C1, SEARCH_K1, SEARCH_K2)]
    with Pool(workers) as pool:
        results = pool.map(search_point, points, chunksize=1)
    heads = " | ".join(f"x{s}" for s in SEARCH_SCALES)
    print(f"| C1 (pF) | k1 | k2 | {heads} | Covers |")
    print("|---|---|---|" + "---|" * len(SEARCH_SCALES) + "---|")
    covering = 0
    for k1, k2, c1_f, ends in results:
        cells = " | ".join(case_cell(*end) for end in ends)
        covers = all(sndr >= SNDR_LIMIT_DB and msa >= MSA_LIMIT_DBFS for sndr, msa, _ in ends)
        covering += covers
        print(f"| {c1_f * 1e12:.0f} | {k1:.1f} | {k2:.1f} | {cells} | {'yes' if covers else 'no'} |")
    print()
    print(f"{covering} of {len(results)} pairs cover the spread")
    print()


def segment_figures(c1_f, rc1_segments, rc2_segments, swing_v):
    """Budget blocks with C1 and the summer's R_c1 and R_c2 as whole 20 kOhm segments."""
    return with_loop_set(dict(budget_figures(), swing_v=swing_v), c1_f, rc1_segments * SEGMENT_OHM,
                         rc2_segments * SEGMENT_OHM)


def segment_point(point):
    c1_f, rc1_segments, rc2_segments, swing_v, seed, scale = point
    loop = from_blocks(scaled_figures(segment_figures(c1_f, rc1_segments, rc2_segments, swing_v), scale))
    tone = tone_record(loop, -6.0, seed)
    return point, tone["sndr_db"], msa_dbfs(loop, seed), max(tone["x1_peak_v"], tone["x2_peak_v"])


def segments_table(c1_pf, rc1_list, rc2_list, seeds, scales, swing_v, workers):
    print(f"## Whole-segment summer resistors with C1 {c1_pf:g} pF, budget blocks, swing {swing_v} V")
    print()
    print("SNDR at -6 dBFS (dB) / MSA (dBFS) / larger integrator peak at -6 dBFS (V), at each loop-gain"
          " scale and seed. A case holds when it gives at least"
          f" {SNDR_LIMIT_DB:.0f} dB and {MSA_LIMIT_DBFS:.0f} dBFS.")
    print()
    points = [(c1_pf * 1e-12, n1, n2, swing_v, seed, scale)
              for n1, n2, seed, scale in itertools.product(rc1_list, rc2_list, seeds, scales)]
    with Pool(workers) as pool:
        results = pool.map(segment_point, points, chunksize=1)
    print("| R_c1 | R_c2 | Seed | " + " | ".join(f"x{s}" for s in scales) + " | Cases held |")
    print("|---|---|---|" + "---|" * len(scales) + "---|")
    rows = {}
    for (_, n1, n2, _, seed, scale), sndr, msa, peak in results:
        rows.setdefault((n1, n2, seed), []).append((sndr, msa, peak))
    for (n1, n2, seed), cases in rows.items():
        cells = " | ".join(case_cell(*case) for case in cases)
        held = sum(sndr >= SNDR_LIMIT_DB and msa >= MSA_LIMIT_DBFS for sndr, msa, _ in cases)
        print(f"| {n1} | {n2} | {seed} | {cells} | {held} of {len(cases)} |")
    print()


def swing_note(swing_v):
    return "" if swing_v is None else f", swing {swing_v} V"


def sweep_table(name, seed, scales, swing_v=None):
    print(f"## Loop-gain sweep, {name} coefficients, budget blocks{swing_note(swing_v)}, seed {seed}")
    print()
    print("| Scale | SNDR (dB) | H2 (dBc) | H3 (dBc) | x1 peak (V) | x2 peak (V) | Codes | MSA (dBFS) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in gain_sweep(figures_of(name, swing_v), scales, seed):
        low, high = row["codes_used"]
        print(f"| {row['scale']:.2f} | {row['sndr_db']:.1f} | {row['h2_dbc']:.1f} | {row['h3_dbc']:.1f} "
              f"| {row['x1_peak_v']:.3f} | {row['x2_peak_v']:.3f} | {low} to {high} | {row['msa_dbfs']:.0f} |")
    print()


def overload_table(name, seed, scales, swing_v=None):
    print(f"## Overload of 1.2 FS for 1 ms, then the -6 dBFS tone, {name} coefficients, budget blocks"
          f"{swing_note(swing_v)}, seed {seed}")
    print()
    print("| Scale | States back (cycles) | Filtered output back (cycles) |")
    print("|---|---|---|")
    for scale in scales:
        result = overload_recovery(from_blocks(scaled_figures(figures_of(name, swing_v), scale)), seed)
        print(f"| {scale:.2f} | {result['state_cycles']} | {result['output_cycles']} |")
    print()


RECORD_CODES = 2560   # the tone row's record


def records_table(figures_path, count, seed):
    """SNDR of the noise-free model over one 2560-code record, as the tone row reads it, at `count` start
    phases of the tone, on the block figures that a model bench run wrote (figures.json)."""
    figures = json.loads(Path(figures_path).read_text())
    quiet = from_blocks(dict(figures, comparator_noise_v=0.0, input_noise_v=0.0, dac_common_noise=0.0))
    periods = RECORD_CODES * TONE_HZ / figures["clock_hz"]
    phases = [2 * math.pi * index / count for index in range(count)]
    values = sorted(record_scatter(quiet, phases, periods, seed))
    print(f"Noise-free model on {figures_path}, {RECORD_CODES} codes, {count} start phases, seed {seed}")
    print("SNDR (dB): " + ", ".join(f"{value:.2f}" for value in values))
    mean = sum(values) / count
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    print(f"least {values[0]:.2f}, median {values[count // 2]:.2f}, greatest {values[-1]:.2f}, "
          f"mean {mean:.2f}, standard deviation {deviation:.2f} dB")


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=["sweep", "overload", "search", "segments", "records"])
    parser.add_argument("--coefficients", choices=["nominal", *OTHER_SETS], default="nominal")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--scales", type=float, nargs="+")
    parser.add_argument("--swing", type=float, help="integrator swing in volts differential, in place of the budget's 0.6 V")
    parser.add_argument("--workers", type=int, default=1, help="processes of search and segments, one loop model each")
    parser.add_argument("--c1-pf", type=float, default=13.0, help="C1 of segments")
    parser.add_argument("--rc1", type=int, nargs="+", default=[7, 8], help="R_c1 of segments, in 20 kOhm segments")
    parser.add_argument("--rc2", type=int, nargs="+", default=[9, 10, 11], help="R_c2 of segments, in 20 kOhm segments")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3], help="seeds of segments")
    parser.add_argument("--figures", help="records: figures.json of a model bench run")
    parser.add_argument("--count", type=int, default=64, help="records: start phases of the tone")
    arguments = parser.parse_args()
    start = cpu_seconds()
    if arguments.study == "sweep":
        sweep_table(arguments.coefficients, arguments.seed, arguments.scales or SCALES, arguments.swing)
    elif arguments.study == "search":
        if arguments.swing is None:
            parser.error("search needs --swing, the swing measured in place")
        search_table(arguments.seed, arguments.swing, arguments.workers)
    elif arguments.study == "segments":
        if arguments.swing is None:
            parser.error("segments needs --swing, the swing measured in place")
        segments_table(arguments.c1_pf, arguments.rc1, arguments.rc2, arguments.seeds,
                       arguments.scales or (0.7, 1.6), arguments.swing, arguments.workers)
    elif arguments.study == "records":
        if arguments.figures is None:
            parser.error("records needs --figures, the block figures of a model bench run")
        records_table(arguments.figures, arguments.count, arguments.seed)
    else:
        overload_table(arguments.coefficients, arguments.seed, arguments.scales or OVERLOAD_SCALES, arguments.swing)
    print(f"CPU time {cpu_seconds() - start:.1f} s, worker processes included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
