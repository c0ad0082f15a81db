import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from model.blocks import input_offset, measured_offset
from model.codes import code_volts
from model.loop import (
    budget_figures, dc_input_estimate, from_blocks, in_band_noise_v, largest_stable, msa_dbfs, noise_sequence,
    nominal_figures, overload_steps, simulate, stability_record, stable, state_matrices, tone_input,
    tone_overload_steps, tone_record)
from model.loop_studies import overload_recovery, record_scatter, scaled_figures
from model.spectrum import BAND_HZ, corrected, input_estimate

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 2.56e6
STEP = 0.8 / 7   # DAC unit in volts of input


def near_ideal():
    figures = nominal_figures()
    figures.update(ota1_a0=1e8, ota2_a0=1e8, ota1_gbw_hz=1e11, ota2_gbw_hz=1e11, summer_bw_hz=1e11)
    return figures


def ntf_denominator(a1, a2, delay=0.5):
    """Numerator and denominator, in powers of 1/z, of the NTF of L(s) = k1/s + k2/s^2 with an NRZ DAC
    pulse from `delay` to `delay` + 1 periods (at most one period late), by the impulse-invariant
    transform. Sampled, the pulse response of 1/s is 1 - delay at n = 1 and 1 after, and that of 1/s^2
    is (1 - delay)^2/2 at n = 1 and n - delay - 1/2 after."""
    poly = np.polynomial.polynomial
    square = poly.polymul([1, -1], [1, -1])
    first = poly.polyadd((1 - delay) * poly.polymul([0, 1], square), poly.polymul([0, 0, 1], [1, -1]))
    second = poly.polyadd((1 - delay) ** 2 / 2 * poly.polymul([0, 1], square), [0, 0, 1])
    second = poly.polyadd(second, (0.5 - delay) * poly.polymul([0, 0, 1], [1, -1]))
    return square, poly.polyadd(poly.polyadd(square, a1 * first), a2 * second)


def coefficients(figures):
    """a1 and a2 of the sampled loop. The quantizer gives one DAC step of 2 x 0.8/7 V for each
    threshold step."""
    quantizer = 2 * STEP / (figures["thresholds_v"][4] - figures["thresholds_v"][3])
    tau1 = figures["rin_ohm"] * figures["c1_f"]
    tau2 = figures["r2_ohm"] * figures["c2_f"]
    a1 = quantizer * figures["summer_gain_x1"] * PERIOD / tau1
    a2 = quantizer * figures["summer_gain_x2"] * PERIOD ** 2 / (tau1 * tau2)
    return a1, a2


# ---- LOOP AGAINST ITS NTF ----

def test_codes_follow_the_impulse_invariant_ntf():
    # Each code is the input plus the NTF applied to the quantizer's own error, v - 2y. The residual
    # falls with the blocks' bandwidth (3e-4 V at 1 GHz, 3e-6 V at 100 GHz), so 1e-5 V bounds it here.
    figures = near_ideal()
    run = simulate(from_blocks(figures), np.full(3000, 0.1234), seed=0)
    error = run.dac_volts - 2 * run.y_decided
    a1, a2 = coefficients(figures)
    assert a1 == pytest.approx(0.75120, abs=1e-5) and a2 == pytest.approx(0.23475, abs=1e-5)

    numerator, denominator = ntf_denominator(a1, a2)
    residual = run.dac_volts - 0.1234 - lfilter(numerator, denominator, error)
    assert np.abs(residual[200:]).max() < 1e-5
    assert np.abs(error).max() > 0.05

    # A DAC that took its decision a full period late would not follow this NTF.
    _, late = ntf_denominator(a1, a2, delay=1.0)
    wrong = run.dac_volts - 0.1234 - lfilter(numerator, late, error)
    assert np.abs(wrong[200:]).max() > 1e-2


def test_ntf_poles_of_the_chosen_coefficients():
    _, denominator = ntf_denominator(*coefficients(nominal_figures()))
    radii = sorted(np.abs(np.roots(denominator)))
    # C1 of 13 pF with R_c1 and R_c2 of 8 and 10 segments (the set of 10 pF, 10 and 14 gave 0.6525 and 0.7463)
    assert radii == pytest.approx([0.5966, 0.7618, 0.7618], abs=1e-3)


def test_integrator_poles_of_a_finite_ota():
    # A0 of 1000 and 15 MHz make INT1 leak at 1/(A0 R_in C1 + A0/(2 pi GBW)) and add a pole near
    # 2 pi GBW + 1/(R_in C1).
    figures = dict(budget_figures())
    matrix, _, _ = state_matrices(figures)
    poles = sorted(-np.linalg.eigvals(matrix[:2, :2]).real)
    tau1 = figures["rin_ohm"] * figures["c1_f"]
    gain, bandwidth = figures["ota1_a0"], 2 * math.pi * figures["ota1_gbw_hz"]
    assert poles[0] == pytest.approx(1 / (gain * tau1 + gain / bandwidth), rel=0.002)
    assert poles[1] == pytest.approx(bandwidth + 1 / tau1, rel=0.002)


# ---- DAC UNITS ----

def tone_with_unit(unit, factor):
    figures = nominal_figures()
    units = list(figures["dac_unit_a"])
    units[unit] *= factor
    figures["dac_unit_a"] = units
    loop = from_blocks(figures)
    return loop, tone_record(loop, -6.0, seed=0)


def test_one_unit_one_percent_high_loses_sndr():
    # Unit 3 switches at the middle threshold, so its error h s3 (h = 1 % of a unit, s3 = +-1) enters
    # at the input unshaped. If it switched exactly at the tone's zero crossings, its harmonics would be
    # those of a square wave, the third at 4 h/(3 pi), -58.3 dBc at -6 dBFS. The loop's own switching
    # sequence s3 predicts the SNDR within 0.5 dB, and the third harmonic lies between -62 dBc and the
    # square wave's level.
    ideal = tone_with_unit(3, 1.0)[1]
    loop, faulty = tone_with_unit(3, 1.01)

    count = 16 * 2560
    run = simulate(loop, tone_input(loop, -6.0, 1024 + count + 1), seed=0)
    switching = np.where(run.codes[1024:1024 + count] > 3, 1.0, -1.0)
    spectrum = np.abs(np.fft.rfft(0.01 * STEP * switching)) ** 2 * 2 / count ** 2
    bins = np.fft.rfftfreq(count, PERIOD)
    in_band = (bins >= BAND_HZ[0]) & (bins <= BAND_HZ[1]) & (bins != 1e3)
    signal = (0.8 * 10 ** (-6 / 20)) ** 2 / 2
    floor = signal / 10 ** (ideal["sndr_db"] / 10)
    expected = 10 * math.log10(signal / (floor + spectrum[in_band].sum()))

    square_h3 = 20 * math.log10(4 * 0.01 * STEP / (3 * math.pi) / (0.8 * 10 ** (-6 / 20)))
    assert faulty["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert ideal["sndr_db"] - faulty["sndr_db"] > 20
    assert -62 < faulty["h3_dbc"] < square_h3 + 0.1


def test_lowest_unit_high_costs_offset_only():
    # At -6 dBFS the codes stay within 1 to 6, so unit 0 is always on and its error is a constant.
    ideal = tone_with_unit(3, 1.0)[1]
    faulty = tone_with_unit(0, 1.01)[1]
    assert faulty["codes_used"][0] >= 1
    assert faulty["sndr_db"] == pytest.approx(ideal["sndr_db"], abs=1.0)


# ---- BLOCK FIGURES ----

def case_figures(name):
    return json.loads((CASES / name).read_text())


def test_figures_of_a_block_run_build_a_loop():
    loop = from_blocks(case_figures("loop_figures_split.json"))
    assert loop.thresholds[0] == pytest.approx(-0.3401)
    assert loop.dac_floor == pytest.approx(-0.8, rel=1e-3)


@pytest.mark.parametrize("name", ["loop_figures_garbled.json", "loop_figures_missing.json"])
def test_garbled_or_missing_figure_file_fails(name):
    with pytest.raises(ValueError):
        from_blocks(case_figures(name))


@pytest.mark.parametrize("key", sorted(nominal_figures()))
def test_every_missing_figure_fails(key):
    figures = nominal_figures()
    del figures[key]
    with pytest.raises(ValueError, match=key):
        from_blocks(figures)


@pytest.mark.parametrize("key, value", [
    ("rin_ohm", "50k"), ("c1_f", float("nan")), ("ota1_gbw_hz", float("inf")), ("ota2_a0", None),
    ("swing_v", True), ("c2_f", -5e-12), ("clock_hz", 0.0), ("comparator_noise_v", -1e-3),
    ("dac_unit_a", [2.29e-6] * 6), ("dac_unit_a", "2.29e-6"), ("thresholds_v", [0.3, 0.2, 0.1, 0.0, -0.1, -0.2, -0.3]),
    ("thresholds_v", [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, float("nan")]), ("ota1_a0", 1.0),
])
def test_garbled_figure_fails(key, value):
    figures = nominal_figures()
    figures[key] = value
    with pytest.raises(ValueError):
        from_blocks(figures)


def test_unknown_figure_fails():
    figures = nominal_figures()
    figures["ota1_gbw"] = 15e6
    with pytest.raises(ValueError, match="ota1_gbw"):
        from_blocks(figures)


# ---- LARGEST STABLE AMPLITUDE ----

SCAN = [-9.0, -8.0, -7.0, -6.0, -5.0]


def test_largest_stable_in_either_order():
    verdicts = [True, True, True, True, False]
    assert largest_stable(SCAN, verdicts) == largest_stable(SCAN[::-1], verdicts[::-1]) == -6.0


def test_stable_scan_to_its_top():
    assert largest_stable(SCAN, [True] * 5) == -5.0


@pytest.mark.parametrize("which", ["x1", "x2"])
def test_either_integrator_at_its_swing_stops_the_scan(which):
    small = [0.2, 0.3, 0.4, 0.5, 0.55]
    large = [0.25, 0.35, 0.6, 0.7, 0.5]
    x1, x2 = (large, small) if which == "x1" else (small, large)
    verdicts = [stable(a, b, 0.6, -0.5, amplitude) for a, b, amplitude in zip(x1, x2, SCAN)]
    assert verdicts == [True, True, False, False, True]
    assert largest_stable(SCAN, verdicts) == -8.0
    assert largest_stable(SCAN[::-1], verdicts[::-1]) == -8.0


def test_overload_beyond_what_the_tone_asks_is_unstable():
    # Up to full scale a tone asks no overload; at +1 dBFS its peak lies 0.427 threshold spacings past
    # the outer DAC level.
    assert tone_overload_steps(-1.0) == 0.0
    assert tone_overload_steps(1.0) == pytest.approx((0.8 * 10 ** (1 / 20) - 0.8) / (2 * STEP))
    assert stable(0.2, 0.2, 0.6, 0.0, -1.0)
    assert not stable(0.2, 0.2, 0.6, 0.1, -1.0)
    assert stable(0.2, 0.2, 0.6, 0.4, 1.0)
    assert not stable(0.2, 0.2, 0.6, 0.5, 1.0)
    with pytest.raises(ValueError):
        stable(0.2, float("nan"), 0.6, 0.0, -1.0)


def test_overload_counts_threshold_spacings_past_the_range():
    loop = from_blocks(nominal_figures())
    edge = 4 * STEP   # one spacing past the top threshold, half a spacing past the top level
    assert overload_steps(loop, [0.0, edge]) == pytest.approx(0.0)
    assert overload_steps(loop, [-edge - 0.5 * STEP, 0.1]) == pytest.approx(0.5)
    assert overload_steps(loop, [-0.1, 0.1]) < 0
    with pytest.raises(ValueError):
        overload_steps(loop, [])


def test_scan_that_fails_at_once_is_minus_infinity():
    assert largest_stable([-9.0, -8.0], [False, True]) == -math.inf


def test_scan_with_repeated_or_missing_amplitudes_fails():
    with pytest.raises(ValueError):
        largest_stable([-9.0, -9.0], [True, True])
    with pytest.raises(ValueError):
        largest_stable([-9.0, float("nan")], [True, True])
    with pytest.raises(ValueError):
        largest_stable([], [])


def test_tone_above_full_scale_makes_the_loop_unstable():
    # The same loop holds a -1 dBFS tone with both integrators far inside the swing, while at +3 dBFS
    # the integrators run to their swing: the record is cut short and fails.
    loop = from_blocks(budget_figures())
    held = stability_record(loop, -1.0, seed=1)
    assert held["stable"] and max(held["x1_peak_v"], held["x2_peak_v"]) < 0.5 * 0.6
    lost = stability_record(loop, 3.0, seed=1)
    assert not lost["stable"]
    assert max(lost["x1_peak_v"], lost["x2_peak_v"]) == pytest.approx(0.6)


def test_mismatch_harmonic_does_not_lower_the_largest_stable_tone():
    # Unit 3 at 1 % high adds a harmonic that grows with the tone, so the SNDR falls from -12 to -9 dBFS
    # (59.9 to 58.5 dB), where a scan on the rising SNDR stopped. The loop is as stable as with equal units.
    equal = from_blocks(budget_figures())
    figures = budget_figures()
    figures["dac_unit_a"] = [unit * (1.01 if i == 3 else 1.0) for i, unit in enumerate(figures["dac_unit_a"])]
    mismatched = from_blocks(figures)
    sndr = [tone_record(mismatched, amplitude, seed=1, periods=8)["sndr_db"] for amplitude in (-12.0, -9.0)]
    assert sndr[1] < sndr[0]
    assert msa_dbfs(mismatched, seed=1) == msa_dbfs(equal, seed=1) == -1.0


# ---- DC INPUT ESTIMATE ----

@pytest.mark.parametrize("vin", [-0.4, 0.0, 0.4])
def test_dc_estimate_of_an_ideal_loop_is_the_input(vin):
    assert dc_input_estimate(from_blocks(nominal_figures()), vin, seed=0) == pytest.approx(vin, abs=1e-6)


def test_dc_estimate_carries_offset_and_corner_rc():
    # R_in C1 at 0.78 times nominal: the charge term must use the corner's own R_in and C1.
    figures = scaled_figures(nominal_figures(), 1 / 0.78)
    figures["input_offset_v"] = 1.5e-3
    loop = from_blocks(figures)
    assert dc_input_estimate(loop, 0.4, seed=0) == pytest.approx(0.4015, abs=1e-5)

    run = simulate(loop, np.full(219, 0.4), seed=0)
    plain = float(np.mean(code_volts(run.codes[18:218])))
    assert abs(plain - 0.4015) > 1e-4


def test_dc_estimate_with_noise_stays_within_budget():
    loop = from_blocks(budget_figures())
    estimates = [dc_input_estimate(loop, 0.4, seed) for seed in range(3)]
    assert max(abs(value - 0.4) for value in estimates) < 1e-3
    assert len(set(estimates)) == 3


# ---- DAC UNITS: OFFSET AND COMMON NOISE ----

UNEQUAL = (1.02, 1.01, 1.03, 1.0, 0.99, 0.98, 0.97)   # mid-scale error I0 + I1 + I2 - I4 - I5 - I6 = 0.12 units


@pytest.mark.parametrize("vin", [0.0, 0.2])
def test_offset_with_unequal_units_meets_the_charge_balance(vin):
    # A static current of 0.3 % of a unit enters INT1 besides the DAC. The loop-filter run's net current
    # at each code is that current less the DAC's own, units on less units off. On average the DAC
    # returns each period the charge that the input and the static current bring, so the mean DAC level,
    # with INT1's charge change added, is the input plus R_in times the static current. Counting the
    # units' mid-scale error in the offset as well would move it by 0.12 units, about 14 mV.
    figures = near_ideal()
    rin = figures["rin_ohm"]
    unit = 0.8 / (7 * rin)
    units = [unit * factor for factor in UNEQUAL]
    static = 0.003 * unit

    def net(code):
        return static - (sum(units[:code]) - sum(units[code:]))

    offset = input_offset(net(3), net(4), units, rin)
    assert offset == pytest.approx(rin * static, rel=1e-9)
    figures.update(dac_unit_a=units, input_offset_v=offset)
    loop = from_blocks(figures)

    first, count = 100, 20000
    run = simulate(loop, np.full(first + count + 1, vin), seed=0)
    step = run.charge_step(first, count, loop.figures)
    balance = input_estimate(run.dac_volts[first:first + count], step)
    assert balance == pytest.approx(vin + rin * static, abs=2e-6)


def test_codes_read_the_offset_that_the_net_currents_give():
    # At zero input the loop toggles between codes 3 and 4, and the codes, read at the nominal levels,
    # give the offset that the net currents at those codes give, mid-scale error included, once.
    figures = near_ideal()
    rin = figures["rin_ohm"]
    unit = 0.8 / (7 * rin)
    units = [unit * factor for factor in UNEQUAL]
    static = 0.003 * unit
    net3 = static - (sum(units[:3]) - sum(units[3:]))
    net4 = static - (sum(units[:4]) - sum(units[4:]))
    figures.update(dac_unit_a=units, input_offset_v=input_offset(net3, net4, units, rin))
    loop = from_blocks(figures)
    run = simulate(loop, np.zeros(2 * 10 ** 4 + 1), seed=0)
    assert set(run.codes[100:]) == {3, 4}
    assert dc_input_estimate(loop, 0.0, seed=0, count=2 * 10 ** 4 - 100) == pytest.approx(
        measured_offset(net3, net4), abs=2e-6)


def in_band_noise(volts, step=0.0):
    """In-band rms of a coherent record with the tone's bin left out."""
    count = volts.size
    spectrum = np.abs(np.fft.rfft(corrected(volts, step))) ** 2 * 2 / count ** 2
    bins = np.fft.rfftfreq(count, PERIOD)
    return math.sqrt(spectrum[(bins >= BAND_HZ[0]) & (bins <= BAND_HZ[1]) & (np.abs(bins - 1e3) > 1)].sum())


def test_common_noise_grows_with_the_dac_level():
    # 500 ppm of noise common to every unit. At -6 dBFS the DAC returns levels of about 0.3 V rms, so
    # 150 uV of that noise enters in band, against 500 ppm of one code step at code 3. The codes carry
    # it within 10 % of the estimate that the model bench prints.
    quiet = from_blocks(near_ideal())
    loop = from_blocks(dict(near_ideal(), dac_common_noise=500e-6))
    count = 16 * 2560
    noise = []
    for model in (quiet, loop):
        run = simulate(model, tone_input(model, -6.0, 1024 + count + 1), seed=2)
        step = run.charge_step(1024, count, model.figures)
        noise.append(in_band_noise(code_volts(run.codes[1024:1024 + count]), step))
    levels = run.dac_volts[1024:1024 + count]
    expected = in_band_noise_v(loop, float(np.sqrt(np.mean(levels ** 2))))
    assert 0.25 < float(np.sqrt(np.mean(levels ** 2))) < 0.35
    assert math.sqrt(noise[1] ** 2 - noise[0] ** 2) == pytest.approx(expected, rel=0.1)
    assert expected > 2.5 * 500e-6 * STEP


def test_common_noise_leaves_the_other_noise_of_a_seed():
    figures = budget_figures()
    tone = tone_input(from_blocks(figures), -6.0, 3000)
    plain = simulate(from_blocks(figures), tone, seed=4)
    common = simulate(from_blocks(dict(figures, dac_common_noise=1e-9)), tone, seed=4)
    assert np.array_equal(plain.codes, common.codes)


# ---- NOISE, SEEDS AND SWING ----

def in_band_rms(sequence):
    count = sequence.size
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / count ** 2
    bins = np.fft.rfftfreq(count, PERIOD)
    return math.sqrt(spectrum[(bins >= BAND_HZ[0]) & (bins <= BAND_HZ[1])].sum())


@pytest.mark.parametrize("shape", [None, lambda f: 1 + 2e3 / f])
def test_input_noise_has_its_in_band_rms(shape):
    sequence = noise_sequence(40e-6, 2 ** 18, PERIOD, np.random.default_rng(3), shape)
    assert in_band_rms(sequence) == pytest.approx(40e-6, rel=0.05)


def test_same_seed_same_codes():
    loop = from_blocks(budget_figures())
    tone = tone_input(loop, -6.0, 3000)
    first, again, other = (simulate(loop, tone, seed).codes for seed in (5, 5, 6))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_overload_holds_the_integrators_at_their_swing_and_recovers():
    loop = from_blocks(budget_figures())
    result = overload_recovery(loop, seed=1, overload_s=0.2e-3, after_s=0.5e-3)
    assert result["x1_peak_overload_v"] == pytest.approx(0.6)
    assert result["x2_peak_overload_v"] == pytest.approx(0.6)
    assert result["state_cycles"] < 50


def test_one_short_record_scatters_with_the_tone_phase():
    """A 2560-code record holds nine noise bins in band, so its SNDR moves by decibels with the start
    phase of the tone."""
    figures = dict(nominal_figures(), comparator_noise_v=0.0, input_noise_v=0.0)
    quiet = from_blocks(figures)
    phases = [2 * math.pi * index / 8 for index in range(8)]
    short = record_scatter(quiet, phases, periods=1)
    assert all(math.isfinite(value) for value in short)
    assert max(short) - min(short) > 2.0
