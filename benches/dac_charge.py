#!/usr/bin/env python3
"""Command bench `dac_charge`: the charge that the DAC returns each period under three solver settings.

The seven drivers and the extracted array take 1200 codes of the loop model's -6 dBFS tone. The charge of
each period, from one falling clock edge to the next, is fitted to the code and to the number of units
that switch up and down at its start. What the fit leaves is printed as a share of one code step for the
long records' solver, for the same with vntol and abstol ten times their defaults, and for those with
device bypass as well, which the whole-circuit harness once used.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402
from model.codes import RecordError, read_record  # noqa: E402
from model.deck import ROOT, compose, run  # noqa: E402

PERIOD = 390.625e-9
FIRST_EDGE = 2e-6   # first rising edge of CLK
LATCH_DELAY = 3e-9   # comparator outputs move this long after the rising edge
RAMP = 0.5e-9
CODES = 1200
SETTLE = 200   # model codes left out before the record
SKIP = 20   # periods left out while the bias settles
SEED = 1
SOLVERS = {"exact": "", "tolerances": ".options vntol=1e-5 abstol=1e-11\n",
           "bypass": ".options vntol=1e-5 abstol=1e-11 bypass=1\n"}


def model_codes():
    built = loop.from_blocks(loop.nominal_figures())
    run_ = loop.simulate(built, loop.tone_input(built, -6.0, SETTLE + CODES), SEED)
    return run_.codes[SETTLE:SETTLE + CODES]


def codes_text(codes, vdd):
    """PWL sources for each driver: unit i is on (D high) while the code exceeds i."""
    lines = []
    for unit in range(7):
        on = (codes > unit).astype(int)
        for name, level in ((f"in{unit}", on), (f"inb{unit}", 1 - on)):
            points = [(0.0, level[0] * vdd)]
            for n in np.flatnonzero(np.diff(level)) + 1:
                start = FIRST_EDGE + n * PERIOD + LATCH_DELAY
                points += [(start, level[n - 1] * vdd), (start + RAMP, level[n] * vdd)]
            pwl = " ".join(f"{time:.9e} {value:.4f}" for time, value in points)
            lines.append(f"v{name} {name} 0 pwl({pwl})")
    return "\n".join(lines) + "\n"


def period_charges(time, current, count):
    """Charge of each period from the falling edge after rising edge n to the next falling edge."""
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    edges = FIRST_EDGE + (np.arange(count + 1) + 0.5) * PERIOD
    if edges[-1] > time[-1]:
        raise RecordError("the record ends before the last period")
    return np.diff(np.interp(edges, time, charge))


def fit(codes, charges):
    """Code step, charge per unit switching up and down, and the rms of what is left, per code step."""
    used = slice(SKIP, len(codes))
    change = np.diff(codes, prepend=codes[0])
    basis = np.column_stack([codes, np.clip(change, 0, None), np.clip(-change, 0, None), np.ones(len(codes))])
    solution, *_ = np.linalg.lstsq(basis[used], charges[used], rcond=None)
    residue = charges[used] - basis[used] @ solution
    step, up, down, _ = solution
    return {"step_pc": abs(step) * 1e12, "up_fc": up * 1e15 * np.sign(step), "down_fc": down * 1e15 * np.sign(step),
            "residue_pct": 100 * residue.std() / abs(step)}


def transient_seconds(log):
    match = re.search(r"Transient analysis time = ([0-9.eE+-]+)", log.read_text())
    if not match:
        raise RecordError(f"{log}: no transient analysis time")
    return float(match[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        codes = model_codes()
        (folder / "codes.spice").write_text(codes_text(codes, vdd))
        for name, options in SOLVERS.items():
            (folder / "solver.spice").write_text(options)
            log = run(compose(ROOT / "benches" / "dac_charge.sp"), folder, f"dac_charge_{name}")
            print(f"{name}_cpu_s = {transient_seconds(log):.1f}", flush=True)
            time, waves = read_record(folder / "charge.txt", ("ip", "in"))
            charges = period_charges(time, waves["ip"] - waves["in"], len(codes))
            for key, value in fit(codes, charges).items():
                print(f"{name}_{key} = {value:.6g}", flush=True)
    except (KeyError, ValueError, RecordError) as error:
        print(f"dac_charge bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
