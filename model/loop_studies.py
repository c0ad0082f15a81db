"""Studies of the loop model: loop-gain spread, amplitude and overload recovery."""

import math

import numpy as np

from .codes import code_volts
from .loop import FULL_SCALE, TONE_HZ, from_blocks, msa_dbfs, simulate, tone_input, tone_record


def scaled_figures(figures, scale):
    """Figures with R_in C1 and R2 C2 both divided by `scale`, as a corner's RC spread moves them.

    C1 and C2 are scaled, so 7 Iu R_in stays at full scale as the bias block keeps it. The loop
    coefficients then move as k1 ~ scale and k2 ~ scale squared.
    """
    if not scale > 0:
        raise ValueError(f"loop-gain scale {scale} is not positive")
    changed = dict(figures)
    changed["c1_f"] = figures["c1_f"] / scale
    changed["c2_f"] = figures["c2_f"] / scale
    return changed


def gain_sweep(figures, scales, seed, with_msa=True):
    """One row a loop-gain scale: SNDR, harmonics and peaks of the -6 dBFS tone, and the MSA."""
    rows = []
    for scale in scales:
        loop = from_blocks(scaled_figures(figures, scale))
        row = {"scale": float(scale), **tone_record(loop, -6.0, seed)}
        if with_msa:
            row["msa_dbfs"] = msa_dbfs(loop, seed)
        rows.append(row)
    return rows


def record_scatter(loop, phases, periods, seed=1):
    """SNDR of one short coherent record of the -6 dBFS tone at each start phase of the tone. A record of
    2560 codes holds ten bins in band, nine of them noise, so one record's SNDR moves with the path that
    the quantization error takes, which the start phase, or any other small change of the loop's path,
    draws afresh."""
    return [tone_record(loop, -6.0, seed, periods=periods, phase=float(phase))["sndr_db"] for phase in phases]


def sndr_curve(loop, amplitudes_dbfs, seed):
    """SNDR and integrator peaks against the amplitude of the 1 kHz tone, one record an amplitude."""
    curve = []
    for amplitude in amplitudes_dbfs:
        result = tone_record(loop, float(amplitude), seed)
        curve.append((float(amplitude), result["sndr_db"], result["x1_peak_v"], result["x2_peak_v"]))
    return curve


def overload_recovery(loop, seed, level_fs=1.2, overload_s=1e-3, after_s=1e-3, margin=1.25,
                      output_tolerance_v=1e-3, filter_codes=128):
    """Recovery from a DC overload of `level_fs` times full scale, followed by the -6 dBFS tone.

    A second run of the tone alone, with the same seed, is the reference. Counted from the end of the
    overload, in clock cycles:
    - state_cycles, until x1 and x2 stay within `margin` times the reference run's peaks;
    - output_cycles, until the difference of the two code streams, through a sinc2 filter of
      `filter_codes` codes, stays within `output_tolerance_v`. This includes the filter's own delay.
    """
    overload = int(round(overload_s / loop.period))
    count = overload + int(round(after_s / loop.period))
    tone = tone_input(loop, -6.0, count)
    disturbed = tone.copy()
    disturbed[:overload] = level_fs * FULL_SCALE
    reference = simulate(loop, tone, seed)
    run = simulate(loop, disturbed, seed)

    # INTEGRATOR STATES
    per_period = (run.x1.size - 1) // count
    start = overload * per_period
    limit1 = margin * np.abs(reference.x1[start:]).max()
    limit2 = margin * np.abs(reference.x2[start:]).max()
    outside = (np.abs(run.x1[start:]) > limit1) | (np.abs(run.x2[start:]) > limit2)

    # FILTERED OUTPUT
    boxcar = np.ones(filter_codes) / filter_codes
    difference = code_volts(run.codes) - code_volts(reference.codes)
    filtered = np.convolve(np.convolve(difference, boxcar), boxcar)[:count][overload:]
    apart = np.abs(filtered) > output_tolerance_v

    if outside[-per_period:].any() or apart[-1]:
        raise ValueError("the loop has not recovered by the end of the run")
    return {
        "state_cycles": _last(outside, per_period),
        "output_cycles": _last(apart, 1),
        "x1_peak_overload_v": float(np.abs(run.x1[:start]).max()),
        "x2_peak_overload_v": float(np.abs(run.x2[:start]).max()),
        "x1_limit_v": float(limit1),
        "x2_limit_v": float(limit2),
    }


def _last(flags, per_cycle):
    """Cycles until the last raised flag has passed, with `per_cycle` flags a cycle."""
    if not flags.any():
        return 0
    return math.ceil((np.flatnonzero(flags)[-1] + 1) / per_cycle)
