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
10 kHz, because ngspice has no periodic noise analysis. It is added at the input as a seeded sequence.
"""

import math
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
RISE_SPAN_DB = 3.0

SCALAR_FIGURES = (
    "rin_ohm", "c1_f", "r2_ohm", "c2_f",
    "summer_gain_u", "summer_gain_x1", "summer_gain_x2", "summer_bw_hz",
    "ota1_a0", "ota1_gbw_hz", "ota2_a0", "ota2_gbw_hz",
    "comparator_noise_v", "input_noise_v", "input_offset_v", "swing_v", "vref_v", "clock_hz",
)
LIST_FIGURES = ("dac_unit_a", "thresholds_v")
SIGNED_FIGURES = ("input_offset_v",)
MAY_BE_ZERO = ("comparator_noise_v", "input_noise_v")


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


def simulate(loop, input_volts, seed):
    """Codes, DAC levels and integrator states for an input given at each rising edge.

    The input between two edges is the straight line that joins them, and it holds after the last. The
    static offset and the seeded input noise are added to it. The integrators start from reset, and the
    DAC starts with the decision of the summer at the first input.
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

    # INPUT ON THE SUBSTEP GRID
    per_period = 2 * SUBSTEPS
    edges = np.append(drive, drive[-1])
    fraction = np.arange(per_period) / per_period
    grid = np.append((edges[:-1, None] + np.diff(edges)[:, None] * fraction).ravel(), edges[-1])
    phi, g0, g1, gv = loop.steps[FREE]
    free_drive = np.outer(grid[:-1], g0) + np.outer(grid[1:], g1)

    swing = figures["swing_v"]
    gain1, gain2 = figures["ota1_a0"], figures["ota2_a0"]
    thresholds, weights, floor = loop.thresholds, loop.dac_weights, loop.dac_floor

    codes = np.empty(count, dtype=int)
    dac_volts = np.empty(count)
    y_decided = np.empty(count)
    x1_falling = np.empty(count)
    trajectory = np.empty((count * per_period + 1, 5))

    z = np.zeros(5)
    z[Y] = figures["summer_gain_u"] * drive[0]
    start_fired = z[Y] > thresholds
    v = floor + float(weights @ start_fired)
    dac_term = gv * v
    mode = FREE
    trajectory[0] = z
    index = 0

    for k in range(count):
        # DECISION ON THE RISING EDGE
        fired = z[Y] + comparator_noise[k] > thresholds
        y_decided[k] = z[Y]
        # The code counts the comparators that fired. A bubble would read differently through the
        # encoder in CTRL, but thresholds 114 mV apart never cross with millivolts of noise.
        codes[k] = int(np.count_nonzero(fired))
        decided = floor + float(weights @ fired)
        dac_volts[k] = decided

        for sub in range(per_period):
            # DAC TAKES THE DECISION ON THE FALLING EDGE
            if sub == SUBSTEPS:
                x1_falling[k] = z[X1]
                v = decided
                dac_term = gv * v

            if mode == FREE:
                z = phi @ z + free_drive[index] + dac_term
            else:
                phi_m, g0_m, g1_m, gv_m = loop.steps[mode]
                z = phi_m @ z + g0_m * grid[index] + g1_m * grid[index + 1] + gv_m * v
            index += 1

            # OTA OUTPUT SWING
            if mode or not (-swing < z[X1] < swing and -swing < z[X2] < swing):
                mode = _clipped(z, mode, swing, gain1, gain2)
            trajectory[index] = z

    return Run(codes, dac_volts, y_decided, x1_falling, trajectory[:, X1].copy(), trajectory[:, X2].copy())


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


def tone_record(loop, amplitude_dbfs, seed, periods=TONE_PERIODS):
    """SNDR, harmonics and integrator peaks of a coherent record of a 1 kHz tone."""
    record = int(round(periods * loop.figures["clock_hz"] / TONE_HZ))
    run = simulate(loop, tone_input(loop, amplitude_dbfs, SETTLE_CODES + record + 1), seed)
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

    x1_peak, x2_peak = run.peaks(SETTLE_CODES, record)
    return {
        "sndr_db": float(result["sndr_db"]),
        "signal_dbfs": 20 * math.log10(result["signal_v"] / FULL_SCALE),
        **harmonics,
        "x1_peak_v": x1_peak,
        "x2_peak_v": x2_peak,
        "codes_used": (int(codes.min()), int(codes.max())),
    }


def sndr_db(loop, seed, amplitude_dbfs=-6.0):
    """In-band SNDR of a -6 dBFS 1 kHz tone over 40960 coherent codes (160 bins in band)."""
    value = tone_record(loop, amplitude_dbfs, seed)["sndr_db"]
    if not math.isfinite(value):
        raise ValueError("SNDR not finite")
    return value


def largest_stable(amplitudes_dbfs, sndrs_db, x1_peaks_v, x2_peaks_v, swing_v, span_db=RISE_SPAN_DB):
    """Largest amplitude up to which, in ascending order, both integrators stay inside the swing and
    the SNDR still rises with amplitude.

    The rise is judged against the highest amplitude at least `span_db` lower, because the floor of a
    weakly shaped loop is tonal and can dip by a dB or so from one step to the next. Amplitudes with
    none that far below are judged on the swing alone. Returns minus infinity when even the lowest fails.
    """
    table = sorted(zip(amplitudes_dbfs, sndrs_db, x1_peaks_v, x2_peaks_v))
    if not table or any(not all(map(math.isfinite, row)) for row in table):
        raise ValueError("amplitude scan empty or not finite")
    if len({row[0] for row in table}) != len(table):
        raise ValueError("amplitude scan repeats an amplitude")
    largest = -math.inf
    for index, (amplitude, sndr, x1_peak, x2_peak) in enumerate(table):
        below = [row[1] for row in table[:index] if row[0] <= amplitude - span_db + 1e-9]
        inside = max(x1_peak, x2_peak) < swing_v
        rising = not below or sndr > below[-1]
        if not (inside and rising):
            break
        largest = amplitude
    return largest


def msa_scan(loop, seed, amplitudes_dbfs=MSA_SCAN_DBFS, stop_early=True):
    """Tone records at rising amplitudes, stopping after the first that fails when `stop_early`."""
    rows = []
    for amplitude in sorted(amplitudes_dbfs):
        rows.append((float(amplitude), tone_record(loop, amplitude, seed, MSA_TONE_PERIODS)))
        if stop_early and _largest(loop, rows) < amplitude:
            break
    return rows


def _largest(loop, rows):
    table = [(amplitude, r["sndr_db"], r["x1_peak_v"], r["x2_peak_v"]) for amplitude, r in rows]
    return largest_stable(*zip(*table), loop.figures["swing_v"])


def msa_dbfs(loop, seed):
    """Largest 1 kHz tone, on a 1 dB grid from -12 dBFS, with every integrator inside its linear swing
    and the SNDR still rising with amplitude (over 3 dB, see largest_stable).

    Every amplitude runs with the same seed, so the input noise is the same sequence at each step and
    does not blur the rise.
    """
    return _largest(loop, msa_scan(loop, seed))


def dc_input_estimate(loop, vin_diff, seed, count=200):
    """Input estimate of `count` codes at a DC input, taken as the dc bench takes it: the record starts
    18 edges after the integrators leave reset, and INT1's charge change is added to the plain mean."""
    if count < 2:
        raise ValueError("too few codes")
    run = simulate(loop, np.full(DC_SETTLE_CODES + count + 1, float(vin_diff)), seed)
    codes = run.codes[DC_SETTLE_CODES:DC_SETTLE_CODES + count]
    step = run.charge_step(DC_SETTLE_CODES, count, loop.figures)
    return input_estimate(code_volts(codes), step)
