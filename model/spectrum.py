"""In-band SNDR and input estimates from modulator codes."""

import numpy as np

from .codes import RecordError

BAND_HZ = (0.5, 10e3)


def volt_samples(x1_change, r_in, c1, period):
    """INT1's change of differential output over a record in volt-samples of input.

    One volt of x1 holds R_in C1 / T volt-samples, with R_in and C1 as they stand at the corner.
    """
    if not (r_in > 0 and c1 > 0 and period > 0):
        raise RecordError(f"R_in {r_in}, C1 {c1} and period {period} must be positive")
    return x1_change * r_in * c1 / period


def corrected(volts, charge_step):
    """Codes in volts with INT1's charge change over the record added to the first sample.

    INT1 integrates (u - v), so the sum of the codes differs from the sum of the input only by
    the charge that INT1 gained over the record, expressed in volt-samples of input. A coherent
    record without that term leaks the difference of its end states into every bin equally.
    """
    volts = np.array(volts, dtype=float)
    if volts.ndim != 1 or volts.size == 0:
        raise RecordError("no codes")
    if not np.isfinite(charge_step):
        raise RecordError("charge change not finite")
    volts[0] += charge_step
    return volts


def input_estimate(volts, charge_step):
    """Mean input over the record: the plain mean of the codes with INT1's charge change added."""
    return float(np.mean(corrected(volts, charge_step)))


def in_band_sndr(volts, sample_rate, tone_hz, charge_step=0.0, band=BAND_HZ):
    """SNDR in dB of a coherent record with a rectangular window.

    The tone must fall on a bin. Every other bin inside the band counts as noise and distortion,
    so harmonics in band are kept. Bin 0 holds DC and is out of band.
    """
    volts = corrected(volts, charge_step)
    count = volts.size
    resolution = sample_rate / count
    tone_bin = tone_hz / resolution
    if abs(tone_bin - round(tone_bin)) > 1e-6 or round(tone_bin) < 1:
        raise RecordError(f"{tone_hz} Hz is not on a bin of a {count}-sample record")
    tone_bin = int(round(tone_bin))

    spectrum = np.fft.rfft(volts)
    power = np.abs(spectrum) ** 2
    bins = np.arange(power.size) * resolution
    in_band = (bins >= band[0]) & (bins <= band[1])
    if not in_band[tone_bin]:
        raise RecordError(f"tone bin {tone_bin} is out of band")

    noise_bins = in_band.copy()
    noise_bins[tone_bin] = False
    if noise_bins.sum() < 2:
        raise RecordError("fewer than two noise bins in band")
    noise = power[noise_bins].sum()
    signal = power[tone_bin]
    if noise <= 0 or signal <= 0:
        raise RecordError("no noise or no signal in band")
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "tone_bin": tone_bin,
        "noise_bins": int(noise_bins.sum()),
        "signal_v": 2 * np.abs(spectrum[tone_bin]) / count,
    }
