import numpy as np
import pytest

from model.codes import RecordError
from model.settling import (
    final_level, first_rise, period_means, period_peaks, recovery_cycles, settle_time, wake_time)


def test_exponential_settles_at_known_time():
    time = np.linspace(0, 20e-6, 200001)
    start = 2e-6
    tau = 1e-6
    values = np.where(time < start, 0.0, 2.286e-6 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * np.log(1 / 0.005)
    assert settle_time(time, values, start, 0.005) == pytest.approx(expected, rel=1e-3)


def test_overshoot_counts_until_inside():
    time = np.linspace(0, 10e-6, 10001)
    values = np.ones_like(time)
    values[(time > 3e-6) & (time < 4e-6)] = 1.01
    assert settle_time(time, values, 0.0, 0.005) == pytest.approx(4e-6, abs=2e-9)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 101)
    values = np.sin(2 * np.pi * 3.3e6 * time) + 2
    with pytest.raises(RecordError):
        settle_time(time, values, 0.0, 0.005, final=2.0)


def test_first_rise_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert first_rise(time, values, 0.9) == pytest.approx(1.5)


def test_no_rise_fails():
    with pytest.raises(RecordError):
        first_rise(np.arange(4.0), np.zeros(4), 0.9)


def test_wake_time_takes_the_later_in_both_orders():
    assert wake_time(14.8e-6, 6.0e-6) == 14.8e-6
    assert wake_time(6.0e-6, 14.8e-6) == 14.8e-6


def test_period_means_of_a_known_wave():
    period = 390.625e-9
    time = np.linspace(0, 20 * period, 20001)
    glitch = 3e-6 * np.sin(2 * np.pi * time / period) ** 3
    values = 16e-6 + glitch + np.where(time < 5 * period, 8e-6, 0.0)
    ends, means = period_means(time, values, 0.0, period)
    assert ends.size == 20
    assert means[:5] == pytest.approx(24e-6, rel=1e-3)
    assert means[5:] == pytest.approx(16e-6, rel=1e-3)
    # Judged on period means, the current is settled at the end of the first period inside the band.
    settled = settle_time(np.concatenate([[0.0], ends]), np.concatenate([[0.0], means]), 0.0, 0.005)
    assert settled == pytest.approx(6 * period, rel=1e-6)


def test_period_means_need_two_periods():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(RecordError):
        period_means(time, np.ones_like(time), 0.0, 0.6e-6)


def test_final_level_ignores_a_low_last_period():
    # Inside the band from period 11 on, with +-0.35 % ripple, and a last period 0.25 % low. Judged against that last
    # period the +0.35 % periods fall outside 0.5 %; against the mean of the last 16 they do not.
    rng = np.random.default_rng(7)
    means = np.concatenate([np.linspace(0.0, 0.99, 10), 1 + 0.0035 * rng.uniform(-1, 1, 90)])
    means[60] = 1.0035
    means[-1] = 0.9975
    ends = np.arange(1, means.size + 1, dtype=float)
    time = np.concatenate([[0.0], ends])
    values = np.concatenate([[0.0], means])
    assert settle_time(time, values, 0.0, 0.005) > 60
    final = final_level(means, 16)
    assert final == pytest.approx(1.0, abs=0.002)
    assert settle_time(time, values, 0.0, 0.005, final=final) == pytest.approx(11.0)


def test_final_level_needs_enough_periods():
    with pytest.raises(RecordError):
        final_level(np.ones(20), 16)


def test_period_peaks_of_a_known_wave():
    period = 1.0
    time = np.linspace(-0.5, 9.5, 10001)
    values = np.where(time < 4.5, 2.0, 0.5) * np.sin(2 * np.pi * time)
    peaks = period_peaks(time, values, 0.0, period, 10)
    assert peaks[:4] == pytest.approx(2.0, rel=1e-3)
    assert peaks[5:] == pytest.approx(0.5, rel=1e-3)


def test_recovery_counts_from_the_start_in_both_traces():
    quiet = np.full(40, 0.3)
    first = quiet.copy()
    second = quiet.copy()
    first[:10] = 0.6
    second[:13] = 0.6
    assert recovery_cycles([first, second], 5, 16) == 8
    assert recovery_cycles([second, first], 5, 16) == 8
    assert recovery_cycles([quiet, quiet], 5, 16) == 0


def test_recovery_needs_a_reference():
    with pytest.raises(RecordError):
        recovery_cycles(np.ones(20), 10, 16)
