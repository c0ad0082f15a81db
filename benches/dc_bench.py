#!/usr/bin/env python3
"""Mean code at a DC input: the whole circuit on transistors, then the loop model with this run's
block figures at the same input."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import post  # noqa: E402
from model import blocks, loop  # noqa: E402
from model.codes import RecordError  # noqa: E402
from model.deck import ROOT, compose, run  # noqa: E402

FIRST_EDGE = 16.8203125e-6
COUNT = 200


def main():
    try:
        folder = post.run_folder()
        vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)

        # WHOLE CIRCUIT
        run(compose(ROOT / "benches/dc.sp"), folder, "run")
        arguments = argparse.Namespace(record="record.txt", first_edge=FIRST_EDGE, count=COUNT)
        transistors = post.mean_code(arguments)

        # MODEL AT THE SAME INPUT
        figures = blocks.measure(folder / "blocks", os.environ)
        model = loop.dc_input_estimate(loop.from_blocks(figures), vin_fs * post.FULL_SCALE_PP / 2, seed,
                                       count=COUNT)
    except (RecordError, blocks.BlockError, KeyError, ValueError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    print(f"model_err_pct = {100 * (model - vin_fs * post.FULL_SCALE_PP / 2) / post.FULL_SCALE_PP:.4f}")
    print(f"model_diff_pct = {100 * (model - transistors) / post.FULL_SCALE_PP:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
