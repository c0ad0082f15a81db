"""DOUT records of the whole-circuit benches turned into modulator codes."""

import math
import re
from pathlib import Path

import numpy as np

FULL_SCALE = 0.8   # volts differential peak
LEVELS = 8
BITS = ("dout2", "dout1", "dout0")
THERMOMETER = ("t0", "t1", "t2", "t3", "t4", "t5", "t6")
# Integrator outputs that every long record carries after its code columns.
LOOP_STATES = ("x1p", "x1n", "x2p", "x2n")


class RecordError(ValueError):
    pass


def read_record(path, columns):
    """Rows of numbers written by ngspice wrdata, whose columns are time and value pairs."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * len(columns):
            raise RecordError(f"{path}:{number}: {len(values)} values, expected {2 * len(columns)}")
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: value not finite")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: empty record")
    table = np.array(rows)

    # Steps shorter than the printed resolution of time repeat a time stamp, and the last row holds the
    # converged point. Time that runs backwards is still an error.
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise RecordError(f"{path}: time runs backwards")
    table = table[np.append(steps > 0, True)]
    time = table[:, 0]
    if time.size < 2:
        raise RecordError(f"{path}: fewer than two time points")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}


def read_echoed(path, names):
    """Values that a deck printed as `name = number` lines into its log; each must occur once."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no log")
    text = path.read_text()
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(found) != 1:
            raise RecordError(f"{path}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RecordError(f"{path}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise RecordError(f"{path}: {name} is not finite")
    return values


def sample(time, wave, instants):
    """Values at given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise RecordError(f"sampling instants {instants[:1]}..{instants[-1:]} outside the record {time[0]:.3g}..{time[-1]:.3g}")
    return np.interp(instants, time, wave)


def logic(levels, vdd):
    """Logic levels to bits; a level between 20 % and 80 % of the supply is an error, not a guess."""
    levels = np.asarray(levels, dtype=float)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise RecordError(f"sample {first}: level {levels[first]:.3f} V is neither 0 nor 1")
    return (levels > 0.5 * vdd).astype(int)


def codes_from_bits(dout2, dout1, dout0):
    return 4 * np.asarray(dout2) + 2 * np.asarray(dout1) + np.asarray(dout0)


def code_volts(codes):
    """Differential input that each code stands for: (2k - 7)/7 x 0.8 V."""
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() > LEVELS - 1):
        raise RecordError("code outside 0 to 7")
    return (2 * codes - (LEVELS - 1)) / (LEVELS - 1) * FULL_SCALE


def code_spread(codes):
    """Standard deviation of the codes and their span (largest less smallest), both in steps."""
    codes = np.asarray(codes)
    if codes.size < 2:
        raise RecordError("fewer than two codes")
    return float(np.std(codes)), int(codes.max() - codes.min())


def codes_from_waves(time, waves, vdd, first_edge, period, count, phase=0.5):
    """Codes of `count` cycles, DOUT sampled `phase` of a period after each rising CLK edge."""
    instants = first_edge + (np.arange(count) + phase) * period
    bits = [logic(sample(time, waves[name], instants), vdd) for name in BITS]
    return codes_from_bits(*bits)


def codes_from_thermometer(time, waves, vdd, first_edge, period, count, phase=0.25):
    """Codes of `count` cycles from the retiming latches' thermometer outputs.

    The latches take decision n - 1 at the falling edge before rising edge n and hold it until the falling
    edge after it, where DOUT holds it from rising edge n on. Sampling a quarter period after rising edge n
    gives the code that DOUT, sampled half a period after the same edge, would give.
    """
    instants = first_edge + (np.arange(count) + phase) * period
    bits = [logic(sample(time, waves[name], instants), vdd) for name in THERMOMETER]
    return np.sum(bits, axis=0)


def codes_from_record(path, vdd, first_edge, period, count, phase=0.5):
    time, waves = read_record(path, BITS)
    return codes_from_waves(time, waves, vdd, first_edge, period, count, phase)
