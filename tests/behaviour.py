"""Second-order error-feedback modulator with the macro's eight levels, for testing the SNDR code."""

import numpy as np

from model.codes import code_volts

SAMPLE_RATE = 2.56e6


def modulate(inputs, dither_seed=None):
    """Codes and INT1's state, in volt-samples, before each code and after the last."""
    levels = code_volts(np.arange(8))
    rng = np.random.default_rng(dither_seed)
    previous = [0.0, 0.0]
    state = 0.0
    codes = np.empty(inputs.size, dtype=int)
    states = np.empty(inputs.size + 1)
    for n, u in enumerate(inputs):
        states[n] = state
        y = u - 2 * previous[0] + previous[1]
        if dither_seed is not None:
            y += rng.normal(0, 1e-3)
        code = int(np.clip(np.round((y / 0.8 * 7 + 7) / 2), 0, 7))
        error = levels[code] - y
        previous = [error, previous[0]]
        state += u - levels[code]
        codes[n] = code
    states[-1] = state
    return codes, states


def tone(count, amplitude=0.4, frequency=1e3, phase=0.3, offset=0.0):
    time = np.arange(count) / SAMPLE_RATE
    return offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)
