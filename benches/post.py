#!/usr/bin/env python3
"""Figures of the whole-circuit benches from the records that their decks write."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.codes import (  # noqa: E402
    BITS, LOOP_STATES, THERMOMETER, RecordError, code_spread, code_volts, codes_from_thermometer,
    codes_from_waves, read_echoed, read_record, sample)
from model.settling import (  # noqa: E402
    final_level, first_rise, period_means, period_peaks, recovery_cycles, settle_time, wake_time)
from model.spectrum import in_band_sndr, input_estimate, volt_samples  # noqa: E402

CLOCK_HZ = 2.56e6
PERIOD = 1 / CLOCK_HZ
FULL_SCALE_PP = 1.6
# Records of the whole macro hold DOUT; those of the modulator without its control logic hold the
# thermometer outputs of the retiming latches.
READERS = {"dout": (BITS, codes_from_waves), "thermometer": (THERMOMETER, codes_from_thermometer)}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def read_codes(arguments):
    bits, reader = READERS[arguments.bits]
    time, waves = read_record(run_folder() / arguments.record, bits + LOOP_STATES)
    return time, waves, reader(time, waves, corner_vdd(), arguments.first_edge, PERIOD, arguments.count)


def record_codes(arguments):
    """Codes of the record, INT1's charge change over their DAC periods in volt-samples, and the
    peaks of x1 and x2 over the record."""
    time, waves, codes = read_codes(arguments)

    # DOUT read after rising edge n holds the code that the DAC returned from edge n - 1/2 to n + 1/2
    ends = arguments.first_edge + np.array([-0.5, arguments.count - 0.5]) * PERIOD
    x1 = waves["x1p"] - waves["x1n"]
    x2 = waves["x2p"] - waves["x2n"]
    change = np.diff(sample(time, x1, ends))[0]
    probe = read_echoed(run_folder() / "run.log", ("rin_kohm", "c1_pf"))
    step = volt_samples(change, 1e3 * probe["rin_kohm"], 1e-12 * probe["c1_pf"], PERIOD)

    inside = (time >= ends[0]) & (time <= ends[1])
    peaks = {"x1_peak_v": np.abs(x1[inside]).max(), "x2_peak_v": np.abs(x2[inside]).max()}
    return codes, step, peaks


def print_loop_state(codes, peaks):
    spread, span = code_spread(codes)
    print(f"code_std = {spread:.4f}")
    print(f"code_span = {span}")
    for name, value in peaks.items():
        print(f"{name} = {value:.4f}")
    print(f"codes_used = {codes.size}")


def cpu_per_cycle(log, record_end):
    """CPU seconds of one clock cycle, from the transient time that ngspice's rusage wrote to the log."""
    match = re.search(r"Transient analysis time = ([0-9.eE+-]+)", log.read_text() if log.is_file() else "")
    if not match:
        raise RecordError(f"{log}: no transient analysis time")
    return float(match[1]) / (record_end / PERIOD)


def tone(arguments):
    codes, step, peaks = record_codes(arguments)
    result = in_band_sndr(code_volts(codes), CLOCK_HZ, arguments.tone_hz, step)
    record_end = arguments.first_edge + (arguments.count + 0.5) * PERIOD
    print(f"cpu_s_per_cycle = {cpu_per_cycle(run_folder() / 'run.log', record_end):.3f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"signal_dbfs = {20 * np.log10(result['signal_v'] / 0.8):.2f}")
    print(f"record_cycles = {codes.size}")
    print(f"inband_bins = {result['noise_bins'] + 1}")
    for name, value in peaks.items():
        print(f"{name} = {value:.4f}")


def offset(arguments):
    codes, step, peaks = record_codes(arguments)
    print(f"vos_mv = {1e3 * input_estimate(code_volts(codes), step):.3f}")
    print_loop_state(codes, peaks)


def mean_code(arguments):
    codes, step, peaks = record_codes(arguments)
    applied = float(os.environ["SIGNOFF_VIN_FS"]) * FULL_SCALE_PP / 2
    estimate = input_estimate(code_volts(codes), step)
    print(f"err_pct = {100 * (estimate - applied) / FULL_SCALE_PP:.4f}")
    print_loop_state(codes, peaks)
    return estimate


def wakeup(arguments):
    path = run_folder() / arguments.record
    time, waves = read_record(path, ("dv", "idac"))
    vdd = corner_vdd()
    start = arguments.pd_fall
    data_valid = first_rise(time, waves["dv"], vdd / 2, start) - start
    # The DAC returns charge once a period, so its current is judged as a mean over each clock period.
    ends, means = period_means(time, waves["idac"], start, PERIOD)
    # Its final value is the mean of the last 16 periods (6.25 us), which the ripple of single periods
    # (about 0.3 % at ss_cold) would otherwise shift.
    final = final_level(means, 16)
    settled = settle_time(np.concatenate([[start], ends]), np.concatenate([[0.0], means]), start, 0.005,
                          final=final)
    print(f"t_us = {1e6 * wake_time(data_valid, settled):.3f}")
    print(f"dv_us = {1e6 * data_valid:.3f}")
    print(f"dac_settle_us = {1e6 * settled:.3f}")
    print(f"idac_final_ua = {1e6 * final:.4f}")
    if arguments.codes:
        dout_check(arguments.codes, start + data_valid, start + PERIOD / 2)


def dout_check(record, data_valid, first_edge):
    """Cycles after DV whose DOUT differs from the count of the thermometer outputs that it encodes.

    DOUT sampled half a period after rising edge n and the thermometer a quarter period after the same
    edge hold the same decision (model.codes).
    """
    time, waves = read_record(run_folder() / record, BITS + THERMOMETER)
    first = int(np.ceil((data_valid - first_edge) / PERIOD))
    count = int(np.floor((time[-1] - first_edge) / PERIOD - 0.5)) - first
    if count < 16:
        raise RecordError(f"{record}: {count} cycles after DV, too few to compare DOUT")
    start = first_edge + first * PERIOD
    dout = codes_from_waves(time, waves, corner_vdd(), start, PERIOD, count)
    thermometer = codes_from_thermometer(time, waves, corner_vdd(), start, PERIOD, count)
    print(f"dout_errors = {int(np.count_nonzero(dout != thermometer))}")
    print(f"dout_cycles = {count}")


def overload(arguments):
    """Recovery after the overload: cycles until x1 and x2 stay within 1.25 times their own peaks over the
    last 384 codes of the tone that follows."""
    time, waves, codes = read_codes(arguments)
    peaks = [period_peaks(time, waves[f"{name}p"] - waves[f"{name}n"], arguments.first_edge, PERIOD,
                          arguments.count) for name in ("x1", "x2")]
    end = arguments.overload_codes
    print(f"recovery_cycles = {recovery_cycles(peaks, end, 384)}")
    print(f"overload_mean_code = {codes[:end].mean():.4f}")
    for name, trace in zip(("x1", "x2"), peaks):
        print(f"{name}_overload_peak_v = {trace[:end].max():.4f}")
        print(f"{name}_tone_peak_v = {trace[-384:].max():.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["tone", "offset", "wakeup", "overload"])
    parser.add_argument("--record", default="record.txt")
    parser.add_argument("--bits", choices=sorted(READERS), default="dout", help="what the record holds the codes as")
    parser.add_argument("--first-edge", type=float, help="first rising CLK edge of the record, s")
    parser.add_argument("--count", type=int, help="codes in the record")
    parser.add_argument("--tone-hz", type=float, default=1e3)
    parser.add_argument("--pd-fall", type=float, help="time of PD falling, s")
    parser.add_argument("--codes", help="record of DOUT and the thermometer outputs, compared after DV")
    parser.add_argument("--overload-codes", type=int, help="codes of the record under overload")
    arguments = parser.parse_args()
    actions = {"tone": tone, "offset": offset, "wakeup": wakeup, "overload": overload}
    action = actions[arguments.figure]
    try:
        action(arguments)
    except (RecordError, KeyError, ValueError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
