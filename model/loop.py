"""Behavioural model of the modulator loop, built from the figures of each corner's block runs.

The loop filter is simulated in continuous time as state equations, integrated exactly between clock
edges by the matrix exponential of its state matrix. Every difference below is differential (P minus N).

    INT1   C1 d(w1)/dt = (u - v - e1) / R_in        w1 = e1 + x1, the voltage across C1
           d(x1)/dt = wp1 (A1 e1 - x1)               single-pole OTA, wp1 = 2 pi GBW1 / A1
    INT2   C2 d(w2)/dt = (x1 - e2) / R2              w2 = e2 + x2
           d(x2)/dt = wp2 (A2 e2 - x2)
    SUMMER d(y)/dt = ws (gu u + g1 x1 + g2 x2 - y)   ws = 2 pi summer bandwidth

The DAC stands for the voltage v = R_in (sum of the units switched on - sum of those off), so seven
equal units of 0.8 V / (7 R_in) give the code levels (2k - 7)/7 x 0.8 V. The comparators decide on the
rising edge, and the DAC takes the decision at the following falling edge and holds it a full period.

The input noise is an estimate from .noise of the loop filter and DAC, given as its rms over 0.5 Hz to
10 kHz, because ngspice has no periodic noise analysis. The part that every DAC unit shares (bias
amplifier, R_b, gate and cascode lines) grows with the level the DAC returns, so it is kept apart as a
fraction of that level and scales each period's DAC output. The rest is added at the input. Both are
seeded sequences.
"""

import math
from bisect import bisect_left
from dataclasses import dataclass, field
from types import MappingProxyType

import numpy as np
from scipy.linalg import expm

from .codes import code_volts
from .spectrum import BAND_HZ, corrected, in_band_sndr, input_estimate, volt_samples

FULL_SCALE = 0.8   # volts differential peak
UNITS = 7
SUBSTEPS = 2   # per half period, for clipping and the integrator peaks
TONE_HZ = 1e3
TONE_PERIODS = 16   # of the 1 kHz tone in a coherent record: 40960 codes, 160 bins in band
MSA_TONE_PERIODS = 8   # 20480 codes, 80 bins in band
SETTLE_CODES = 1024
DC_SETTLE_CODES = 18   # edges from the release of the integrators to the first code of the dc bench
MSA_SCAN_DBFS = np.arange(-12.0, 1.5, 1.0)
STEP = FULL_SCALE / UNITS   # half the spacing of the DAC levels, in volts of input
COMMON_NOISE_STREAM = 1

SCALAR_FIGURES = (
    "rin_ohm", "c1_f", "r2_ohm", "c2_f",
    "summer_gain_u", "summer_gain_x1", "summer_gain_x2", "summer_bw_hz",
    "ota1_a0", "ota1_gbw_hz", "ota2_a0", "ota2_gbw_hz",
    "comparator_noise_v", "input_noise_v", "dac_common_noise", "input_offset_v", "swing_v", "vref_v", "clock_hz",
)
LIST_FIGURES = ("dac_unit_a", "thresholds_v")
SIGNED_FIGURES = ("input_offset_v",)
MAY_BE_ZERO = ("comparator_noise_v", "input_noise_v", "dac_common_noise")


# ---- BLOCK FIGURES ----

def nominal_figures():
    """The levels' component values with near-ideal amplifiers and no noise or offset."""
    rin = 8 * 6.25e3
    return {
        "rin_ohm": rin,
        "c1_f": 13e-12,
        "r2_ohm": 10 * 20e3,
        "c2_f": 5e-12,
        "summer_gain_u": 100e3 / 200e3,   # R_f / R_u
        "summer_gain_x1": 100e3 / 160e3,   # R_f / R_c1
        "summer_gain_x2": 100e3 / 200e3,   # R_f / R_c2
        "summer_bw_hz": 1e9,
        "ota1_a0": 1e6,
        "ota1_gbw_hz": 1e9,
        "ota2_a0": 1e6,
        "ota2_gbw_hz": 1e9,
        "dac_unit_a": [FULL_SCALE / (UNITS * rin)] * UNITS,
        "thresholds_v": [(i - 3) * FULL_SCALE / UNITS for i in range(UNITS)],
        "comparator_noise_v": 0.0,
        "input_noise_v": 0.0,
        "dac_common_noise": 0.0,
        "input_offset_v": 0.0,
        "swing_v": 0.6,
        "vref_v": 0.9,
        "clock_hz": 2.56e6,
    }


def budget_figures():
    """Nominal components with every block at the edge of its budget in the architecture's block table
    and budgets: OTA1 60 dB and 15 MHz, OTA2 50 dB and 10 MHz, a summer of 20 MHz GBW at a feedback
    factor of 0.38, 40 uV of input noise, 1 mV of comparator noise and a swing of 0.3 V a side."""
    figures = nominal_figures()
    figures.update({
        "ota1_a0": 10 ** (60 / 20),
        "ota1_gbw_hz": 15e6,
        "ota2_a0": 10 ** (50 / 20),
        "ota2_gbw_hz": 10e6,
        "summer_bw_hz": 20e6 * 8 / 21,   # feedback factor: R_u, R_c1 and R_c2 in parallel (61.5 kOhm) against R_f
        "comparator_noise_v": 1e-3,
        "input_noise_v": 40e-6,
    })
    return figures


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"block figure {name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"block figure {name} is not finite")
    return value


def _checked(figures):
    if not hasattr(figures, "keys"):
        raise ValueError("block figures must be a mapping of name to value")
    missing = [name for name in SCALAR_FIGURES + LIST_FIGURES if name not in figures]
    unknown = [name for name in figures if name not in SCALAR_FIGURES + LIST_FIGURES]
    if missing:
        raise ValueError(f"block figures missing: {', '.join(missing)}")
    if unknown:
        raise ValueError(f"block figures unknown: {', '.join(map(str, unknown))}")

    checked = {}
    for name in SCALAR_FIGURES:
        value = _number(name, figures[name])
        if name in SIGNED_FIGURES:
            pass
        elif name in MAY_BE_ZERO:
            if value < 0:
                raise ValueError(f"block figure {name} = {value} is negative")
        elif value <= 0:
            raise ValueError(f"block figure {name} = {value} is not positive")
        checked[name] = value

    for name in LIST_FIGURES:
        values = figures[name]
        if isinstance(values, (str, bytes)) or not hasattr(values, "__len__") or len(values) != UNITS:
            raise ValueError(f"block figure {name} must hold {UNITS} values")
        checked[name] = tuple(_number(f"{name}[{i}]", value) for i, value in enumerate(values))
    if min(checked["dac_unit_a"]) <= 0:
        raise ValueError("every DAC unit current must be positive")
    if any(b <= a for a, b in zip(checked["thresholds_v"], checked["thresholds_v"][1:])):
        raise ValueError(f"thresholds {checked['thresholds_v']} do not ascend")
    if checked["ota1_a0"] <= 1 or checked["ota2_a0"] <= 1:
        raise ValueError("an OTA with a DC gain of 1 or less cannot hold a virtual ground")
    return checked


# ---- STATE EQUATIONS ----

W1, X1, W2, X2, Y = range(5)
FREE, HELD1, HELD2, HELD_BOTH = range(4)


def state_matrices(figures, held1=False, held2=False):
    """A, and the input columns of u and v, of the loop filter. An integrator whose OTA sits at its
    swing holds its output, so its row is zero and its virtual ground moves instead."""
    tau1 = figures["rin_ohm"] * figures["c1_f"]
    tau2 = figures["r2_ohm"] * figures["c2_f"]
    gain1, gain2 = figures["ota1_a0"], figures["ota2_a0"]
    pole1 = 2 * math.pi * figures["ota1_gbw_hz"] / gain1
    pole2 = 2 * math.pi * figures["ota2_gbw_hz"] / gain2
    summer = 2 * math.pi * figures["summer_bw_hz"]

    a = np.zeros((5, 5))
    b_u = np.zeros(5)
    b_v = np.zeros(5)

    # INT1
    a[W1, W1], a[W1, X1] = -1 / tau1, 1 / tau1
    b_u[W1], b_v[W1] = 1 / tau1, -1 / tau1
    if not held1:
        a[X1, W1], a[X1, X1] = pole1 * gain1, -pole1 * (gain1 + 1)

    # INT2
    a[W2, X1], a[W2, W2], a[W2, X2] = 1 / tau2, -1 / tau2, 1 / tau2
    if not held2:
        a[X2, W2], a[X2, X2] = pole2 * gain2, -pole2 * (gain2 + 1)

    # SUMMER
    a[Y, X1], a[Y, X2], a[Y, Y] = summer * figures["summer_gain_x1"], summer * figures["summer_gain_x2"], -summer
    b_u[Y] = summer * figures["summer_gain_u"]
    return a, b_u, b_v


def discretised(a, b_u, b_v, step):
    """Exact step of `step` seconds with u a straight line from u0 to u1 and v held.

    Returns phi and the columns that multiply u0, u1 and v: z1 = phi z0 + g0 u0 + g1 u1 + gv v.
    """
    size = a.shape[0]
    augmented = np.zeros((size + 3, size + 3))
    augmented[:size, :size] = a
    augmented[:size, size] = b_u   # u, which ramps
    augmented[:size, size + 2] = b_v   # v, held
    augmented[size, size + 1] = 1 / step   # du/dt = (u1 - u0) / step
    exponential = expm(augmented * step)
    phi = exponential[:size, :size]
    from_u0 = exponential[:size, size]
    from_ramp = exponential[:size, size + 1]
    from_v = exponential[:size, size + 2]
    return phi, from_u0 - from_ramp, from_ramp, from_v


@dataclass(frozen=True)
class Loop:
    figures: MappingProxyType
    period: float
    thresholds: np.ndarray
    dac_weights: np.ndarray   # 2 R_in Iu_i: the step in v when unit i turns on
    dac_floor: float   # v with every unit off
    steps: tuple = field(repr=False)   # (phi, g0, g1, gv) for FREE, HELD1, HELD2, HELD_BOTH
    noise_shape: object = None   # relative PSD of the input noise against frequency, flat if None


def from_blocks(figures):
    """Loop of one corner and seed from its block figures (SI units), checked for completeness."""
    checked = _checked(figures)
    period = 1 / checked["clock_hz"]
    units = np.array(checked["dac_unit_a"])
    step = period / (2 * SUBSTEPS)
    steps = tuple(discretised(*state_matrices(checked, held1, held2), step)
                  for held1, held2 in ((False, False), (True, False), (False, True), (True, True)))
    return Loop(
        figures=MappingProxyType(checked),
        period=period,
        thresholds=np.array(checked["thresholds_v"]),
        dac_weights=2 * checked["rin_ohm"] * units,
        dac_floor=-checked["rin_ohm"] * float(units.sum()),
        steps=steps,
    )


# ---- NOISE ----

def noise_sequence(rms, count, period, rng, shape=None):
    """Seeded noise, one sample a clock period, with `rms` over the band 0.5 Hz to 10 kHz.

    A flat PSD by default. `shape` gives a relative PSD as a function of frequency in Hz (for example
    1 + corner / f), which is imposed on white noise in the frequency domain.
    """
    # Drawn even at zero rms, so that the comparator noise of a seed does not depend on the input noise.
    white = rng.standard_normal(count)
    if rms == 0:
        return np.zeros(count)
    frequency = np.fft.rfftfreq(count, period)
    in_band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    if shape is None:
        # A sequence held between edges keeps its PSD, 2 sigma^2 T one-sided, far below the clock.
        return white * rms / math.sqrt(2 * period * (BAND_HZ[1] - BAND_HZ[0]))
    spectrum = np.fft.rfft(white)
    density = np.zeros(frequency.size)
    density[1:] = np.asarray(shape(frequency[1:]), dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0) or not in_band.any():
        raise ValueError("noise shape must be finite and not negative, on a record that reaches the band")
    noise = np.fft.irfft(spectrum * np.sqrt(density), count)
    scale = math.sqrt(np.sum(np.abs(np.fft.rfft(noise)[in_band]) ** 2) * 2 / count ** 2)
    return noise * rms / scale


# ---- SIMULATION ----

@dataclass
class Run:
    codes: np.ndarray   # decision at each rising edge, 0 to 7
    dac_volts: np.ndarray   # v that each decision returns, from the next falling edge for one period
    y_decided: np.ndarray   # quantizer input at each rising edge
    x1_falling: np.ndarray   # x1 at the falling edge after each rising edge
    x1: np.ndarray   # x1 and x2 at every substep
    x2: np.ndarray
    stopped: bool = False   # cut short at an integrator's swing (see simulate)

    @property
    def x1_peak_v(self):
        return float(np.abs(self.x1).max())

    @property
    def x2_peak_v(self):
        return float(np.abs(self.x2).max())

    def peaks(self, first, count):
        """Peaks of x1 and x2 while the DAC returns codes first to first + count - 1."""
        start = (2 * first + 1) * SUBSTEPS
        stop = (2 * (first + count) + 1) * SUBSTEPS + 1
        if first < 0 or stop > self.x1.size:
            raise ValueError(f"codes {first} to {first + count - 1} are not all inside the run")
        return float(np.abs(self.x1[start:stop]).max()), float(np.abs(self.x2[start:stop]).max())

    def charge_step(self, first, count, figures):
        """INT1's charge change over the DAC periods of codes first to first + count - 1, in
        volt-samples of input, as the transistor benches take it."""
        if first < 0 or first + count >= self.x1_falling.size:
            raise ValueError(f"codes {first} to {first + count} are not all inside the run")
        change = self.x1_falling[first + count] - self.x1_falling[first]
        return volt_samples(change, figures["rin_ohm"], figures["c1_f"], 1 / figures["clock_hz"])


def simulate(loop, input_volts, seed, stop_after=None):
    """Codes, DAC levels and integrator states for an input given at each rising edge.

    The input between two edges is the straight line that joins them, and it holds after the last. The
    static offset and the seeded input noise are added to it, and the noise common to every DAC unit
    scales the level that the DAC returns. The integrators start from reset, and the DAC starts with
    the decision of the summer at the first input.

    With `stop_after`, the run ends at the first period after code `stop_after` in which an integrator
    stands at its swing, with `stopped` set and the records cut there, because the stability verdict
    is then known.
    """
    figures = loop.figures
    drive = np.asarray(input_volts, dtype=float)
    if drive.ndim != 1 or drive.size < 2:
        raise ValueError("input must be a sequence of at least two edge values")
    if not np.all(np.isfinite(drive)):
        raise ValueError("input not finite")
    count = drive.size
    rng = np.random.default_rng(seed)
    drive = drive + figures["input_offset_v"] + noise_sequence(
        figures["input_noise_v"], count, loop.period, rng, loop.noise_shape)
    comparator_noise = rng.normal(0.0, figures["comparator_noise_v"], (count, UNITS))
    # A generator of its own, so that the input and comparator noise of a seed stay as they were.
    common_noise = 1.0 + noise_sequence(figures["dac_common_noise"], count, loop.period,
                                        np.random.default_rng((seed, COMMON_NOISE_STREAM)))

    # INPUT ON THE SUBSTEP GRID
    per_period = 2 * SUBSTEPS
    edges = np.append(drive, drive[-1])
    fraction = np.arange(per_period) / per_period
    grid = np.append((edges[:-1, None] + np.diff(edges)[:, None] * fraction).ravel(), edges[-1])
    phi, g0, g1, gv = loop.steps[FREE]
    free_drive = np.outer(grid[:-1], g0) + np.outer(grid[1:], g1)

    codes = np.empty(count, dtype=int)
    dac_volts = np.empty(count)
    y_decided = np.empty(count)
    x1_falling = np.empty(count)
    trajectory = np.empty((count * per_period + 1, 5))

    z = np.zeros(5)
    z[Y] = figures["summer_gain_u"] * drive[0]
    v = loop.dac_floor + float(loop.dac_weights @ (z[Y] > loop.thresholds))
    trajectory[0] = z

    # LINEAR PERIODS
    # While neither integrator reaches its swing, the loop filter is linear, so the states are first
    # taken edge to edge with one matrix a period, and the substeps filled in afterwards. From the first
    # period in which an integrator reaches its swing, the run goes on substep by substep.
    states, levels = _free_periods(loop, free_drive, comparator_noise, common_noise, z, v)
    substeps = _substep_states(phi, gv, free_drive, states, levels[:, 2], v)
    outside = np.abs(substeps[:, :, [X1, X2]]).max(axis=(1, 2)) >= figures["swing_v"]
    linear = int(np.argmax(outside)) if outside.any() else count
    codes[:linear] = levels[:linear, 0]
    dac_volts[:linear] = levels[:linear, 1]
    y_decided[:linear] = states[:linear, Y]
    trajectory[1:linear * per_period + 1] = substeps[:linear].reshape(-1, 5)
    x1_falling[:linear] = substeps[:linear, SUBSTEPS - 1, X1]
    if linear == count:
        return Run(codes, dac_volts, y_decided, x1_falling, trajectory[:, X1].copy(), trajectory[:, X2].copy())
    if linear:
        z = states[linear].copy()
        v = levels[linear - 1, 2]

    # SUBSTEPS FROM THE FIRST CLIPPED PERIOD
    swing = figures["swing_v"]
    gain1, gain2 = figures["ota1_a0"], figures["ota2_a0"]
    thresholds, weights, floor = loop.thresholds, loop.dac_weights, loop.dac_floor
    mode = FREE
    index = linear * per_period
    for k in range(linear, count):
        # DECISION ON THE RISING EDGE
        fired = z[Y] + comparator_noise[k] > thresholds
        y_decided[k] = z[Y]
        codes[k] = int(np.count_nonzero(fired))
        dac_volts[k] = floor + float(weights @ fired)
        decided = dac_volts[k] * common_noise[k]

        held = False
        for sub in range(per_period):
            # DAC TAKES THE DECISION ON THE FALLING EDGE
            if sub == SUBSTEPS:
                x1_falling[k] = z[X1]
                v = decided

            if mode == FREE:
                z = phi @ z + free_drive[index] + gv * v
            else:
                phi_m, g0_m, g1_m, gv_m = loop.steps[mode]
                z = phi_m @ z + g0_m * grid[index] + g1_m * grid[index + 1] + gv_m * v
            index += 1

            # OTA OUTPUT SWING
            if mode or not (-swing < z[X1] < swing and -swing < z[X2] < swing):
                mode = _clipped(z, mode, swing, gain1, gain2)
                held = True
            trajectory[index] = z

        if held and stop_after is not None and stop_after < k < count - 1:
            return Run(codes[:k + 1], dac_volts[:k + 1], y_decided[:k + 1], x1_falling[:k + 1],
                       trajectory[:index + 1, X1].copy(), trajectory[:index + 1, X2].copy(), stopped=True)

    return Run(codes, dac_volts, y_decided, x1_falling, trajectory[:, X1].copy(), trajectory[:, X2].copy())


def _free_periods(loop, free_drive, comparator_noise, common_noise, z, v):
    """Decisions and edge states of the loop with no integrator held, in plain floats, because numpy
    calls on five-element vectors would cost ten times more. Returns the state at each rising edge and
    the code, DAC level and DAC output of each decision."""
    phi, _, _, gv = loop.steps[FREE]
    per_period = 2 * SUBSTEPS
    count = comparator_noise.shape[0]

    # EDGE-TO-EDGE MAP
    powers = [np.eye(5)]
    for _ in range(per_period):
        powers.append(phi @ powers[-1])
    periods = free_drive.reshape(count, per_period, 5)
    from_input = sum(periods[:, i] @ powers[per_period - 1 - i].T for i in range(per_period))
    from_old = sum(powers[per_period - 1 - i] @ gv for i in range(SUBSTEPS))
    from_new = sum(powers[per_period - 1 - i] @ gv for i in range(SUBSTEPS, per_period))
    (a00, a01, a02, a03, a04), (a10, a11, a12, a13, a14), (a20, a21, a22, a23, a24), \
        (a30, a31, a32, a33, a34), (a40, a41, a42, a43, a44) = powers[per_period].tolist()
    o0, o1, o2, o3, o4 = from_old.tolist()
    n0, n1, n2, n3, n4 = from_new.tolist()
    inputs = from_input.tolist()

    # DECISIONS
    # The code counts the comparators that fired. A bubble would read differently through the encoder
    # in CTRL, but thresholds 114 mV apart never cross with millivolts of noise. Where the noise leaves
    # a decision's thresholds in order, the comparators that fire are the lowest ones, so the code is
    # found by bisection.
    shifted = loop.thresholds[None, :] - comparator_noise
    ordered = np.all(np.diff(shifted, axis=1) > 0, axis=1).tolist()
    shifted = shifted.tolist()
    weights = loop.dac_weights.tolist()
    cumulative = np.concatenate([[0.0], np.cumsum(loop.dac_weights)]).tolist()
    common = common_noise.tolist()
    floor = loop.dac_floor
    s0, s1, s2, s3, s4 = z.tolist()   # W1, X1, W2, X2, Y
    states, levels = [], []
    for k in range(count):
        states.append((s0, s1, s2, s3, s4))
        if ordered[k]:
            code = bisect_left(shifted[k], s4)
            level = floor + cumulative[code]
        else:
            code, level = 0, floor
            for threshold, weight in zip(shifted[k], weights):
                if s4 > threshold:
                    code += 1
                    level += weight
        decided = level * common[k]
        levels.append((code, level, decided))
        d0, d1, d2, d3, d4 = inputs[k]
        s0, s1, s2, s3, s4 = (
            a00 * s0 + a01 * s1 + a02 * s2 + a03 * s3 + a04 * s4 + d0 + o0 * v + n0 * decided,
            a10 * s0 + a11 * s1 + a12 * s2 + a13 * s3 + a14 * s4 + d1 + o1 * v + n1 * decided,
            a20 * s0 + a21 * s1 + a22 * s2 + a23 * s3 + a24 * s4 + d2 + o2 * v + n2 * decided,
            a30 * s0 + a31 * s1 + a32 * s2 + a33 * s3 + a34 * s4 + d3 + o3 * v + n3 * decided,
            a40 * s0 + a41 * s1 + a42 * s2 + a43 * s3 + a44 * s4 + d4 + o4 * v + n4 * decided)
        v = decided
    return np.array(states), np.array(levels)


def _substep_states(phi, gv, free_drive, states, decided, v):
    """States at every substep of the linear periods, from the state at each rising edge."""
    per_period = 2 * SUBSTEPS
    count = states.shape[0]
    outputs = np.concatenate([[v], decided])
    periods = free_drive.reshape(count, per_period, 5)
    result = np.empty((count, per_period, 5))
    current = states
    for j in range(per_period):
        held = outputs[:-1] if j < SUBSTEPS else outputs[1:]
        current = current @ phi.T + periods[:, j] + np.outer(held, gv)
        result[:, j] = current
    return result


def _clipped(z, mode, swing, gain1, gain2):
    """Hold an integrator output that reached the swing, and free it once its OTA pulls it back in."""
    for flag, out, across, gain in ((HELD1, X1, W1, gain1), (HELD2, X2, W2, gain2)):
        if mode & flag:
            target = gain * (z[across] - z[out])
            if (z[out] > 0 and target < z[out]) or (z[out] < 0 and target > z[out]):
                mode &= ~flag
        elif abs(z[out]) > swing:
            z[out] = math.copysign(swing, z[out])
            mode |= flag
    return mode


# ---- FIGURES OF THE BENCHES ----

def tone_input(loop, amplitude_dbfs, count, frequency=TONE_HZ, phase=0.3):
    time = np.arange(count) * loop.period
    return FULL_SCALE * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * frequency * time + phase)


def tone_record(loop, amplitude_dbfs, seed, periods=TONE_PERIODS, phase=0.3):
    """SNDR, harmonics, integrator peaks and the stability verdict of a coherent record of a 1 kHz tone."""
    record = int(round(periods * loop.figures["clock_hz"] / TONE_HZ))
    run = simulate(loop, tone_input(loop, amplitude_dbfs, SETTLE_CODES + record + 1, phase=phase), seed)
    codes = run.codes[SETTLE_CODES:SETTLE_CODES + record]
    step = run.charge_step(SETTLE_CODES, record, loop.figures)
    volts = code_volts(codes)
    result = in_band_sndr(volts, loop.figures["clock_hz"], TONE_HZ, step)

    spectrum = np.fft.rfft(corrected(volts, step))
    tone_bin = result["tone_bin"]
    harmonics = {}
    for order in (2, 3):
        level = np.abs(spectrum[order * tone_bin]) / np.abs(spectrum[tone_bin])
        harmonics[f"h{order}_dbc"] = 20 * math.log10(max(level, 1e-15))

    levels = run.dac_volts[SETTLE_CODES:SETTLE_CODES + record]
    return {
        "sndr_db": float(result["sndr_db"]),
        "signal_dbfs": 20 * math.log10(result["signal_v"] / FULL_SCALE),
        **harmonics,
        **_verdict(loop, run, amplitude_dbfs, record),
        "dac_rms_v": float(np.sqrt(np.mean(levels ** 2))),
        "codes_used": (int(codes.min()), int(codes.max())),
    }


def sndr_db(loop, seed, amplitude_dbfs=-6.0):
    """In-band SNDR of a -6 dBFS 1 kHz tone over 40960 coherent codes (160 bins in band)."""
    value = tone_record(loop, amplitude_dbfs, seed)["sndr_db"]
    if not math.isfinite(value):
        raise ValueError("SNDR not finite")
    return value


# ---- STABILITY ----

def overload_steps(loop, y_decided):
    """Largest excursion of the quantizer input beyond its no-overload range, in threshold spacings.

    The range ends one spacing beyond each outer threshold, half a level spacing past the outer DAC
    levels, where the quantization error leaves +-STEP. Negative while the input stays inside.
    """
    y = np.asarray(y_decided, dtype=float)
    if y.size == 0 or not np.all(np.isfinite(y)):
        raise ValueError("quantizer input empty or not finite")
    t = loop.thresholds
    above = (y.max() - t[-1]) / (t[-1] - t[-2]) - 1
    below = (t[0] - y.min()) / (t[1] - t[0]) - 1
    return float(max(above, below))


def tone_overload_steps(amplitude_dbfs):
    """Overload that a tone asks by itself: its peak beyond the outer DAC levels, in threshold spacings
    (2 STEP of input each). Zero up to full scale."""
    peak = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    return max(0.0, (peak - FULL_SCALE) / (2 * STEP))


def stability_record(loop, amplitude_dbfs, seed, periods=MSA_TONE_PERIODS):
    """Integrator peaks, quantizer overload and verdict of a coherent 1 kHz tone record. The run ends at
    the first period after the settling codes in which an integrator reaches its swing, because the
    verdict is then known."""
    record = int(round(periods * loop.figures["clock_hz"] / TONE_HZ))
    run = simulate(loop, tone_input(loop, amplitude_dbfs, SETTLE_CODES + record + 1), seed,
                   stop_after=SETTLE_CODES)
    if run.stopped:
        start = (2 * SETTLE_CODES + 1) * SUBSTEPS
        return {"x1_peak_v": float(np.abs(run.x1[start:]).max()), "x2_peak_v": float(np.abs(run.x2[start:]).max()),
                "overload_steps": math.nan, "stable": False}
    return _verdict(loop, run, amplitude_dbfs, record)


def stable(x1_peak_v, x2_peak_v, swing_v, overload, amplitude_dbfs):
    """Both integrators inside the swing, and the quantizer overloaded no further than the tone asks."""
    values = (x1_peak_v, x2_peak_v, swing_v, overload, amplitude_dbfs)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"stability figures {values} are not all finite")
    return max(x1_peak_v, x2_peak_v) < swing_v and overload <= tone_overload_steps(amplitude_dbfs)


def _verdict(loop, run, amplitude_dbfs, record):
    x1_peak, x2_peak = run.peaks(SETTLE_CODES, record)
    overload = overload_steps(loop, run.y_decided[SETTLE_CODES:SETTLE_CODES + record])
    return {"x1_peak_v": x1_peak, "x2_peak_v": x2_peak, "overload_steps": overload,
            "stable": stable(x1_peak, x2_peak, loop.figures["swing_v"], overload, amplitude_dbfs)}


def largest_stable(amplitudes_dbfs, verdicts):
    """Largest amplitude up to which, in ascending order, every amplitude is stable; minus infinity when
    even the lowest is not."""
    table = sorted(zip((float(a) for a in amplitudes_dbfs), verdicts))
    if not table or not all(math.isfinite(amplitude) for amplitude, _ in table):
        raise ValueError("amplitude scan empty or not finite")
    if len({amplitude for amplitude, _ in table}) != len(table):
        raise ValueError("amplitude scan repeats an amplitude")
    largest = -math.inf
    for amplitude, stable in table:
        if not stable:
            break
        largest = amplitude
    return largest


def msa_scan(loop, seed, amplitudes_dbfs=MSA_SCAN_DBFS, stop_early=True):
    """Tone records at rising amplitudes, stopping after the first unstable one when `stop_early`."""
    rows = []
    for amplitude in sorted(amplitudes_dbfs):
        rows.append((float(amplitude), stability_record(loop, amplitude, seed)))
        if stop_early and not rows[-1][1]["stable"]:
            break
    return rows


def msa_dbfs(loop, seed):
    """Largest 1 kHz tone, on a 1 dB grid from -12 dBFS, up to which the loop stays stable: x1 and x2
    inside the swing and the quantizer overloaded no further than the tone asks. The SNDR plays no part,
    so a DAC harmonic that stops the SNDR rising does not lower it."""
    rows = msa_scan(loop, seed)
    return largest_stable([amplitude for amplitude, _ in rows], [row["stable"] for _, row in rows])


def in_band_noise_v(loop, dac_rms_v):
    """In-band input-referred noise of the loop filter and DAC while the DAC returns levels of rms
    `dac_rms_v`. The part that every unit shares grows with the level. Its correlation with the rest
    is left out, which holds for a record whose mean level is near zero, such as a tone."""
    figures = loop.figures
    return math.hypot(figures["input_noise_v"], figures["dac_common_noise"] * dac_rms_v)


def dc_input_estimate(loop, vin_diff, seed, count=200):
    """Input estimate of `count` codes at a DC input, taken as the dc bench takes it: the record starts
    18 edges after the integrators leave reset, and INT1's charge change is added to the plain mean."""
    if count < 2:
        raise ValueError("too few codes")
    run = simulate(loop, np.full(DC_SETTLE_CODES + count + 1, float(vin_diff)), seed)
    codes = run.codes[DC_SETTLE_CODES:DC_SETTLE_CODES + count]
    step = run.charge_step(DC_SETTLE_CODES, count, loop.figures)
    return input_estimate(code_volts(codes), step)
