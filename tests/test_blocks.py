import math
from pathlib import Path

import numpy as np
import pytest

from model.blocks import (CLOCK_HZ, CLOCK_START, FIRST_EDGE, STEP, BlockError, check_log, comparator_noise, crossing,
                          dac_level, decisions, edge_times, gain_at, input_offset, input_stage, measured_offset,
                          noise_split, ramp_points, read_table, read_values, swing_at, swing_points)

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / CLOCK_HZ
VDD = 1.8


# ---- LOGS ----

def test_values_read_last_of_each_name():
    text = (CASES / "model_log.txt").read_text()
    values = read_values(text, ["tap3_v", "rin_ohm", "unit0_a", "summer_bw_hz"])
    assert values["tap3_v"] == pytest.approx(0.89404126788)
    assert values["rin_ohm"] == pytest.approx(49998.002405)
    assert values["unit0_a"] == pytest.approx(2.265e-6)
    assert values["summer_bw_hz"] == pytest.approx(15.45034e6)


def test_missing_value_fails():
    with pytest.raises(BlockError, match="c1_f"):
        read_values((CASES / "model_log.txt").read_text(), ["c1_f"])


@pytest.mark.parametrize("name", ["rin_ohm", "unit0_a"])
def test_garbled_value_fails(name):
    with pytest.raises(BlockError, match=name):
        read_values((CASES / "model_log_garbled.txt").read_text(), [name])


def test_ngspice_error_fails():
    with pytest.raises(BlockError, match="operating point"):
        check_log((CASES / "model_log_error.txt").read_text())
    check_log((CASES / "model_log.txt").read_text())


def test_transient_fallback_fails():
    with pytest.raises(BlockError, match="transient"):
        check_log("Transient op finished successfully\ntap3_v = 0.9\n")


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(BlockError, match="no record"):
        read_table(tmp_path / "none.txt", 1)
    (tmp_path / "short.txt").write_text("0 1 0\n1e-9 1 1e-9 2\n")
    with pytest.raises(BlockError):
        read_table(tmp_path / "short.txt", 2)
    (tmp_path / "text.txt").write_text("0 1\nabc def\n")
    with pytest.raises(BlockError):
        read_table(tmp_path / "text.txt", 1)


# ---- THRESHOLDS ----

def comparator_record(points, threshold, cycles):
    """Clock and one comparator output, 16 points a half period, deciding on each rising edge."""
    time = np.arange(PERIOD / 64, FIRST_EDGE + (cycles + 1) * PERIOD, PERIOD / 32)
    phase = (time - CLOCK_START) % PERIOD
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    clock[time < CLOCK_START] = 0.0
    times, values = zip(*points)
    decided = np.interp(edge_times(cycles), times, values) > threshold
    output = np.zeros_like(time)
    for edge, high in zip(edge_times(cycles), decided):
        output[time >= edge + 1e-9] = VDD * high
    return time, clock, output


@pytest.mark.parametrize("threshold", [0.0052, -0.0052, 3 * STEP + 0.0031])
def test_threshold_from_a_rising_ramp(threshold):
    centre = STEP * round(threshold / STEP)
    points = ramp_points(centre, 0.024, 48)
    time, clock, output = comparator_record(points, threshold, 48)
    (found,) = decisions(time, clock, [output], VDD, 48)
    assert crossing(points, found) == pytest.approx(threshold, abs=0.5e-3)


def test_ramp_that_misses_the_threshold_fails():
    points = ramp_points(0.0, 0.024, 48)
    time, clock, output = comparator_record(points, 0.03, 48)
    (found,) = decisions(time, clock, [output], VDD, 48)
    with pytest.raises(BlockError, match="did not cross"):
        crossing(points, found)


def test_decision_flipping_back_near_the_threshold():
    points = ramp_points(0.0, 0.0024, 16)
    applied = np.interp(edge_times(16), *zip(*points))
    decided = applied > 0.0
    first_high = int(np.argmax(decided))
    decided[first_high], decided[first_high + 1] = True, False
    assert crossing(points, decided) == pytest.approx(0.0, abs=0.35e-3)
    decided[first_high + 5] = False
    with pytest.raises(BlockError, match="flip"):
        crossing(points, decided)


def test_output_between_rails_fails():
    points = ramp_points(0.0, 0.024, 12)
    time, clock, output = comparator_record(points, 0.0, 12)
    with pytest.raises(BlockError, match="between the rails"):
        decisions(time, clock, [0.5 * output + 0.45], VDD, 12)


def test_missing_clock_edges_fail():
    points = ramp_points(0.0, 0.024, 12)
    time, clock, output = comparator_record(points, 0.0, 12)
    with pytest.raises(BlockError, match="rising edge"):
        decisions(time, clock, [output], VDD, 40)


# ---- OTA AND SWING ----

def test_gain_bandwidth_of_a_single_pole():
    frequency = np.logspace(0, 9, 91)
    gain = 1000 / np.abs(1 + 1j * frequency / 10e3)
    assert gain_at(frequency, gain, 10) == pytest.approx(1000, rel=1e-3)
    assert gain_at(frequency, gain, 1e6) * 1e6 == pytest.approx(10e6, rel=1e-3)
    assert gain_at(frequency, gain, 1.5e6) * 1.5e6 == pytest.approx(10e6, rel=1e-3)
    with pytest.raises(BlockError):
        gain_at(frequency, gain, 2e9)


def limited(levels, gain, high, low):
    """Soft-limited amplifier, tanh towards HIGH above zero and towards LOW below it."""
    inputs = np.linspace(-3 * high / gain, 3 * high / gain, 401)
    outputs = np.where(inputs > 0, high * np.tanh(gain * inputs / high), low * np.tanh(gain * inputs / low))
    return outputs, inputs


# ---- OFFSET AND NOISE ----

def test_offset_sign_and_scale():
    unit = 2.2857e-6
    rin = STEP / unit
    assert input_offset(unit + 20e-9, -unit + 20e-9, [unit] * 7, rin) == pytest.approx(20e-9 / unit * 0.8 / 7)
    assert input_offset(unit - 20e-9, -unit - 20e-9, [unit] * 7, rin) == pytest.approx(-1.0e-3, rel=0.01)
    assert measured_offset(unit + 20e-9, -unit + 20e-9) == pytest.approx(20e-9 / unit * 0.8 / 7)
    with pytest.raises(BlockError, match="wrong signs"):
        input_offset(-unit, unit, [unit] * 7, rin)


def test_offset_leaves_the_units_own_error_to_the_loop():
    # Units 0 to 2 high by 1 % and the rest equal: the net currents at codes 3 and 4 carry 3 % of a unit
    # of mid-scale error, which the offset leaves out and the code-read offset keeps.
    unit = 2.2857e-6
    rin = STEP / unit
    units = [1.01 * unit] * 3 + [unit] * 4
    net3 = -(sum(units[:3]) - sum(units[3:]))
    net4 = -(sum(units[:4]) - sum(units[4:]))
    assert input_offset(net3, net4, units, rin) == pytest.approx(0.0, abs=1e-12)
    assert measured_offset(net3, net4) == pytest.approx(-0.03 * STEP)


def test_dac_levels_of_the_noise_codes():
    unit = 2.2857e-6
    rin = STEP / unit
    assert [dac_level([unit] * 7, code, rin) for code in (0, 3, 7)] == pytest.approx([-0.8, -STEP, 0.8])


def test_noise_split_recovers_its_parts():
    # 19 uV that ignores the level, 50 ppm of the level, correlation 0.3
    levels = [-0.8, -STEP, 0.8]
    a, c, rho = 19e-6, 50e-6, 0.3
    noise = [math.sqrt(a ** 2 + 2 * rho * a * c * level + (c * level) ** 2) for level in levels]
    assert noise_split(noise, levels) == pytest.approx((a, c, rho), rel=1e-6)
    assert noise_split([20e-6] * 3, levels) == pytest.approx((20e-6, 0.0, 0.0), abs=1e-12)


def test_noise_split_that_no_common_source_explains_fails():
    levels = [-0.8, -STEP, 0.8]
    with pytest.raises(BlockError, match="three distinct"):
        noise_split([20e-6, 21e-6, 22e-6], [-0.8, -0.8, 0.8])
    with pytest.raises(BlockError, match="falls towards the outer codes"):
        noise_split([15e-6, 20e-6, 15e-6], levels)
    with pytest.raises(BlockError, match="correlation"):
        noise_split([10e-6, 12e-6, 60e-6], levels)


def test_comparator_noise_estimate():
    # 0.3 mV on each pair of held gates and 30 nV/rtHz over 0.5 ns (1 GHz of noise bandwidth)
    expected = math.sqrt(2 * 0.3e-3 ** 2 + (30e-9) ** 2 * 1e9)
    assert comparator_noise(0.3e-3, 30e-9, 0.5e-9) == pytest.approx(expected)
    assert comparator_noise(0.3e-3, 30e-9, 0.5e-9) == pytest.approx(1.039e-3, rel=0.01)
    with pytest.raises(BlockError):
        comparator_noise(0.3e-3, 30e-9, 0.0)


# ---- NETLIST COPIES ----

def test_input_stage_copies_pairs_and_tail():
    text = input_stage((CASES / "model_comparator.spice").read_text())
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert sorted(names) == ["XM1", "XM2", "XM3", "XM4", "XMT"]


def test_input_stage_missing_device_fails():
    text = (CASES / "model_comparator.spice").read_text().replace("XM3 dr hold_refp tail", "XM3 dr hold_refp node")
    with pytest.raises(BlockError, match="4 input-stage devices"):
        input_stage(text)


# ---- SWING ----

def _swing_log(rows):
    lines = []
    for level, x1, x2, gain1, gain2 in rows:
        lines.append(f"swing_held {level} {x1} {x2}")
        lines.append(f"swing_gain {level} {gain1} {gain2}")
    return "\n".join(lines) + "\n"


SWING_ROWS = [
    (1.2, 1.2, 1.2, 2400.0, 1600.0),
    (1.4, 1.39, 1.38, 800.0, 300.0),
    (-1.2, -1.2, -1.2, 2500.0, 1700.0),
    (-1.4, -1.4, -1.39, 1000.0, 400.0),
]


def test_swing_interpolates_to_half_gain_on_the_worse_side():
    points = swing_points(_swing_log(SWING_ROWS))
    # INT1 with 3000 at zero: half is 1500, between 1.2 V (2400) and 1.39 V (800) on the positive side
    assert swing_at(points, 3000.0, 0) == pytest.approx(1.2 + 0.19 * 900 / 1600)
    # INT2 with 2000 at zero: 1000, between 1.2 V (1600) and 1.38 V (300) on the positive side
    assert swing_at(points, 2000.0, 1) == pytest.approx(1.2 + 0.18 * 600 / 1300)


def test_swing_not_reached_fails():
    points = swing_points(_swing_log(SWING_ROWS))
    with pytest.raises(BlockError, match="last level"):
        swing_at(points, 1500.0, 0)


def test_swing_line_with_a_note_run_on():
    text = _swing_log(SWING_ROWS).replace("-1.39 1000.0", "-1.39 1000.0").replace(
        "swing_held -1.4 -1.4 -1.39", "swing_held -1.4 -1.4 -1.39Note: Starting dynamic gmin stepping")
    assert swing_points(text)[-1.4][:2] == (-1.4, -1.39)


def test_swing_with_one_side_or_garbled_line_fails():
    with pytest.raises(BlockError, match="both sides"):
        swing_points(_swing_log(SWING_ROWS[:2]))
    with pytest.raises(BlockError, match="not numbers"):
        swing_points(_swing_log(SWING_ROWS) + "swing_gain 1.6 x3 3\n")
    with pytest.raises(BlockError, match="no held outputs"):
        swing_points(_swing_log(SWING_ROWS) + "swing_gain 1.6 10 3\n")
