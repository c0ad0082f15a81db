import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.codes import RecordError

SPEC = importlib.util.spec_from_file_location("dac_charge", Path(__file__).parent.parent / "benches" / "dac_charge.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_fit_finds_step_edge_charges_and_residue():
    rng = np.random.default_rng(3)
    codes = np.clip(np.round(3.5 + 2.5 * np.sin(np.arange(600) / 40) + rng.normal(0, 0.6, 600)), 0, 7).astype(int)
    change = np.diff(codes, prepend=codes[0])
    step = -1.77e-12
    noise = rng.normal(0, 4e-15, codes.size)
    charges = step * codes + 7e-15 * np.clip(change, 0, None) - 6.7e-15 * np.clip(-change, 0, None) + 1e-13 + noise
    result = bench.fit(codes, charges)
    assert result["step_pc"] == pytest.approx(1.77, rel=1e-3)
    assert result["up_fc"] == pytest.approx(-7.0, abs=0.5)
    assert result["down_fc"] == pytest.approx(6.7, abs=0.5)
    assert result["residue_pct"] == pytest.approx(100 * 4e-15 / 1.77e-12, rel=0.1)


def test_period_charges_of_a_steady_current():
    time = np.linspace(0, bench.FIRST_EDGE + 12 * bench.PERIOD, 5000)
    charges = bench.period_charges(time, np.full(time.size, 2e-6), 10)
    assert charges == pytest.approx(np.full(10, 2e-6 * bench.PERIOD), rel=1e-9)


def test_record_too_short_fails():
    time = np.linspace(0, bench.FIRST_EDGE + 5 * bench.PERIOD, 100)
    with pytest.raises(RecordError, match="ends before"):
        bench.period_charges(time, np.ones(time.size), 10)


def test_codes_text_moves_each_unit_after_the_rising_edge():
    text = bench.codes_text(np.array([3, 4, 4, 2]), 1.8)
    line = next(line for line in text.splitlines() if line.startswith("vin3 "))
    # unit 3 turns on at edge 1 and off at edge 3
    start = bench.FIRST_EDGE + bench.PERIOD + bench.LATCH_DELAY
    assert f"{start:.9e} 0.0000 {start + bench.RAMP:.9e} 1.8000" in line
    assert line.count("pwl(") == 1 and len(text.splitlines()) == 14
