import numpy as np
import pytest

from behaviour import SAMPLE_RATE, modulate, tone
from model.codes import RecordError, code_volts
from model.spectrum import in_band_sndr, input_estimate, volt_samples

PERIOD = 2560


def test_known_second_harmonic():
    time = np.arange(PERIOD) / SAMPLE_RATE
    second = 0.4 * 10 ** (-70 / 20)
    volts = 0.4 * np.sin(2 * np.pi * 1e3 * time) + second * np.sin(2 * np.pi * 2e3 * time + 1.0)
    result = in_band_sndr(volts, SAMPLE_RATE, 1e3)
    assert result["sndr_db"] == pytest.approx(70.0, abs=0.01)
    assert result["signal_v"] == pytest.approx(0.4, rel=1e-6)
    assert result["noise_bins"] == 9


def test_noise_spread_over_the_band():
    time = np.arange(PERIOD) / SAMPLE_RATE
    volts = 0.4 * np.sin(2 * np.pi * 1e3 * time)
    for harmonic in range(2, 11):
        volts += 1e-4 * np.cos(2 * np.pi * harmonic * 1e3 * time)
    volts += 0.05 * np.sin(2 * np.pi * 50e3 * time) + 0.01
    expected = 10 * np.log10(0.4 ** 2 / (9 * 1e-4 ** 2))
    assert in_band_sndr(volts, SAMPLE_RATE, 1e3)["sndr_db"] == pytest.approx(expected, abs=0.01)


def test_tone_off_bin_fails():
    volts = tone(PERIOD)
    with pytest.raises(RecordError):
        in_band_sndr(volts, SAMPLE_RATE, 1.5e3)


def test_tone_out_of_band_fails():
    with pytest.raises(RecordError):
        in_band_sndr(tone(PERIOD), SAMPLE_RATE, 20e3)


def one_period_records(count=12):
    inputs = tone(PERIOD * count * 2)
    codes, states = modulate(inputs)
    volts = code_volts(codes)
    truth = in_band_sndr(volts[: PERIOD * 16], SAMPLE_RATE, 1e3)["sndr_db"]
    records = []
    for number in range(count):
        start = number * (PERIOD + 263)
        records.append((volts[start:start + PERIOD], states[start + PERIOD] - states[start]))
    return truth, records


def test_charge_change_recovers_one_period_sndr():
    truth, records = one_period_records()
    results = [in_band_sndr(volts, SAMPLE_RATE, 1e3, step)["sndr_db"] for volts, step in records]
    assert truth > 100
    assert min(results) > truth - 12


def test_charge_change_of_wrong_sign_is_caught():
    truth, records = one_period_records()
    results = [in_band_sndr(volts, SAMPLE_RATE, 1e3, -step)["sndr_db"] for volts, step in records]
    assert min(results) < 68


def test_input_estimate_is_exact_with_charge_change():
    inputs = np.full(200, 0.1234)
    codes, states = modulate(inputs)
    volts = code_volts(codes)
    step = states[-1] - states[0]
    assert input_estimate(volts, step) == pytest.approx(0.1234, abs=1e-12)
    assert abs(input_estimate(volts, -step) - 0.1234) > 1e-4


def test_charge_change_uses_the_corner_rc():
    # INT1 with R_in C1 25 % above nominal holds 25 % more volt-samples in each volt of x1.
    period = 1 / SAMPLE_RATE
    nominal_rc = 50e3 * 10e-12
    r_in, c1 = 50e3 * 1.1, 10e-12 * 1.1364
    inputs = np.full(50, 0.0371)
    codes, states = modulate(inputs)
    x1_change = (states[-1] - states[0]) * period / (r_in * c1)
    volts = code_volts(codes)
    right = input_estimate(volts, volt_samples(x1_change, r_in, c1, period))
    nominal = input_estimate(volts, x1_change * nominal_rc / period)
    assert right == pytest.approx(0.0371, abs=1e-12)
    assert abs(nominal - 0.0371) > 1e-4


def test_rc_that_is_not_positive_fails():
    with pytest.raises(RecordError):
        volt_samples(0.1, 0.0, 10e-12, 1 / SAMPLE_RATE)
    with pytest.raises(RecordError):
        volt_samples(0.1, 50e3, -1e-12, 1 / SAMPLE_RATE)
