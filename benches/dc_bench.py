#!/usr/bin/env python3
"""Mean code at a DC input: the whole circuit on transistors, then the loop model with this run's
block figures at the same input."""

import argparse
import fcntl
import hashlib
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import post  # noqa: E402
from model import blocks, loop  # noqa: E402
from model.codes import RecordError  # noqa: E402
from model.deck import ROOT, compose, run  # noqa: E402

FIRST_EDGE = 9.1796875e-6
COUNT = 200
SHARED = ROOT / "build" / "dc_blocks"


def block_figures(folder, environment):
    """The model's block figures at this run's corner and seed. They do not depend on the input, so the
    runs at the three inputs of one corner share one set: the first run measures it under a lock, and the
    others wait for it and read it. The key holds every input of the block runs (the run's header without
    its input, the cells, the block decks, the levels and the model's code), so a change to any of them
    measures again."""
    key = hashlib.sha256()
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    key.update("\n".join(line for line in header.splitlines() if "vin_fs" not in line.lower()).encode())
    key.update(Path(environment["SIGNOFF_NETLIST"]).read_bytes())
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_SEED", "PDK_ROOT"):
        key.update(f"{name}={environment.get(name, '')}".encode())
    for pattern in ("benches/model/*.sp", "levels/*.spice", "model/*.py"):
        for path in sorted(ROOT.glob(pattern)):
            key.update(path.name.encode() + path.read_bytes())
    shared = SHARED / key.hexdigest()[:20]
    shared.mkdir(parents=True, exist_ok=True)
    with (shared / "lock").open("w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        saved = shared / "figures.json"
        if saved.is_file():
            (folder / "blocks_shared.txt").write_text(f"block figures read from {saved}\n")
            return json.loads(saved.read_text())
        figures = blocks.measure(folder / "blocks", environment)
        saved.write_text(json.dumps(figures))
        (folder / "blocks_shared.txt").write_text(f"block figures measured here and saved to {saved}\n")
        return figures


def main():
    try:
        folder = post.run_folder()
        vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)

        # WHOLE CIRCUIT
        run(compose(ROOT / "benches/dc.sp"), folder, "run")
        arguments = argparse.Namespace(record="record.txt", bits="thermometer", first_edge=FIRST_EDGE, count=COUNT)
        transistors = post.mean_code(arguments)

        # MODEL AT THE SAME INPUT
        figures = block_figures(folder, os.environ)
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
