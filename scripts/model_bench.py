#!/usr/bin/env python3
"""Command bench `model`: block runs at the run's corner and seed, then the loop model on their figures."""

import math
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402
from model.blocks import BlockError, run_blocks  # noqa: E402

# Printed name, figure, scale
SCALARS = (
    ("rin_kohm", "rin_ohm", 1e-3),
    ("c1_pf", "c1_f", 1e12),
    ("r2_kohm", "r2_ohm", 1e-3),
    ("c2_pf", "c2_f", 1e12),
    ("summer_gain_u", "summer_gain_u", 1),
    ("summer_gain_x1", "summer_gain_x1", 1),
    ("summer_gain_x2", "summer_gain_x2", 1),
    ("summer_bw_mhz", "summer_bw_hz", 1e-6),
    ("ota1_gbw_mhz", "ota1_gbw_hz", 1e-6),
    ("ota2_gbw_mhz", "ota2_gbw_hz", 1e-6),
    ("comparator_noise_uv", "comparator_noise_v", 1e6),
    ("input_noise_uv", "input_noise_v", 1e6),
    ("dac_common_noise_ppm", "dac_common_noise", 1e6),
    ("input_offset_mv", "input_offset_v", 1e3),
    ("swing_v", "swing_v", 1),
    ("vref_v", "vref_v", 1),
    ("clock_mhz", "clock_hz", 1e-6),
)


def printed(figures, details):
    lines = [f"{name} = {figures[key] * scale:.6g}" for name, key, scale in SCALARS]
    for name in ("ota1", "ota2"):
        lines.append(f"{name}_a0_db = {20 * math.log10(figures[name + '_a0']):.6g}")
    mean = sum(figures["dac_unit_a"]) / len(figures["dac_unit_a"])
    for i, current in enumerate(figures["dac_unit_a"]):
        lines.append(f"unit{i}_ua = {current * 1e6:.7g}")
        lines.append(f"unit{i}_dev_pct = {100 * (current / mean - 1):.6g}")
    # Scaled by sqrt(7/6) as dac.dev_pct, because the mean holds each unit itself
    worst = max(abs(current / mean - 1) for current in figures["dac_unit_a"])
    lines.append(f"unit_dev_max_pct = {100 * math.sqrt(7 / 6) * worst:.6g}")
    for i, threshold in enumerate(figures["thresholds_v"]):
        lines.append(f"thr{i}_mv = {threshold * 1e3:.6g}")
        lines.append(f"thr{i}_err_mv = {(threshold - (i - 3) * 0.8 / 7) * 1e3:.6g}")
    lines.append(f"summer_cm_error_mv = {details['summer_cm_error_v'] * 1e3:.6g}")
    lines.append(f"summer_offset_mv = {details['summer_offset_v'] * 1e3:.6g}")
    lines.append(f"ota1_offset_mv = {details['ota1_offset_v'] * 1e3:.6g}")
    lines.append(f"measured_offset_mv = {details['measured_offset_v'] * 1e3:.6g}")
    for code, noise in details["noise_codes_v"].items():
        lines.append(f"noise_code{code}_uv = {noise * 1e6:.6g}")
    lines.append(f"noise_correlation = {details['noise_correlation']:.4g}")
    lines.append(f"comparator_integration_ns = {details['comparator_integration_s'] * 1e9:.6g}")
    for name, seconds in details["cpu_s"].items():
        lines.append(f"cpu_{name}_s = {seconds:.3g}")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, details = run_blocks(folder)
    except BlockError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print("\n".join(printed(figures, details)), flush=True)

    # LOOP MODEL
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    built = loop.from_blocks(figures)
    tone = loop.tone_record(built, -6.0, seed)
    if not math.isfinite(tone["sndr_db"]):
        print("model bench: SNDR not finite", file=sys.stderr)
        return 1
    print(f"sndr_db = {tone['sndr_db']:.6g}", flush=True)
    print(f"tone_noise_uv = {loop.in_band_noise_v(built, tone['dac_rms_v']) * 1e6:.6g}", flush=True)
    print(f"msa_dbfs = {loop.msa_dbfs(built, seed):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
