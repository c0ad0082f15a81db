from pathlib import Path

import numpy as np
import pytest

from behaviour import SAMPLE_RATE, modulate, tone
from model.codes import (
    THERMOMETER, RecordError, code_spread, code_volts, codes_from_record, codes_from_thermometer, codes_from_waves,
    read_echoed, read_record)
from model.spectrum import in_band_sndr

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / SAMPLE_RATE
VDD = 1.8


def write_record(path, codes, order=("dout2", "dout1", "dout0")):
    """DOUT as ngspice wrdata writes it, four points a cycle, changing just after each rising edge."""
    bits = {"dout2": (codes >> 2) & 1, "dout1": (codes >> 1) & 1, "dout0": codes & 1}
    time = np.arange(4 * codes.size) * PERIOD / 4
    columns = []
    for name in order:
        level = np.repeat(bits[name], 4) * VDD
        columns += [time, level]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def latch_and_dout_waves(decisions):
    """Thermometer outputs of the retiming latches and DOUT as the circuit times them, 40 points a cycle.

    Decision n is taken at rising edge n, passes the latches at the falling edge half a period later and is
    registered into DOUT at rising edge n + 1.
    """
    time = np.arange(40 * (decisions.size + 2)) * PERIOD / 40
    cycle = time / PERIOD
    latched = np.clip(np.floor(cycle - 0.5), -1, decisions.size - 1).astype(int)
    registered = np.clip(np.floor(cycle) - 1, -1, decisions.size - 1).astype(int)
    code_latched = np.where(latched >= 0, decisions[latched], 0)
    code_registered = np.where(registered >= 0, decisions[registered], 0)
    waves = {name: VDD * (code_latched > unit) for unit, name in enumerate(THERMOMETER)}
    waves.update({"dout2": VDD * ((code_registered >> 2) & 1), "dout1": VDD * ((code_registered >> 1) & 1),
                  "dout0": VDD * (code_registered & 1)})
    return time, waves


def test_thermometer_codes_equal_dout_codes():
    decisions = np.array([3, 4, 4, 3, 0, 7, 5, 2, 6, 1, 3, 4])
    time, waves = latch_and_dout_waves(decisions)
    dout = codes_from_waves(time, waves, VDD, 2 * PERIOD, PERIOD, 8)
    thermometer = codes_from_thermometer(time, waves, VDD, 2 * PERIOD, PERIOD, 8)
    assert list(dout) == list(decisions[1:9])
    assert list(thermometer) == list(dout)


def test_codes_read_back(tmp_path):
    codes = np.array([0, 7, 3, 4, 1, 6, 2, 5])
    write_record(tmp_path / "dout.txt", codes)
    assert list(codes_from_record(tmp_path / "dout.txt", VDD, 0.0, PERIOD, codes.size)) == list(codes)


def test_code_volts_ends_and_middle():
    assert list(code_volts([0, 3, 4, 7])) == pytest.approx([-0.8, -0.8 / 7, 0.8 / 7, 0.8])
    with pytest.raises(RecordError):
        code_volts([8])


def test_swapped_bit_order_fails_the_tone(tmp_path):
    codes, states = modulate(tone(2560))
    write_record(tmp_path / "right.txt", codes)
    write_record(tmp_path / "swapped.txt", codes, order=("dout0", "dout1", "dout2"))
    step = states[-1] - states[0]
    right = codes_from_record(tmp_path / "right.txt", VDD, 0.0, PERIOD, 2560)
    swapped = codes_from_record(tmp_path / "swapped.txt", VDD, 0.0, PERIOD, 2560)
    assert in_band_sndr(code_volts(right), SAMPLE_RATE, 1e3, step)["sndr_db"] > 90
    assert in_band_sndr(code_volts(swapped), SAMPLE_RATE, 1e3, step)["sndr_db"] < 40


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "absent.txt", ("dout2", "dout1", "dout0"))


def test_empty_record_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(RecordError):
        read_record(tmp_path / "empty.txt", ("dout2", "dout1", "dout0"))


@pytest.mark.parametrize("name", ["dout_garbled.txt", "dout_two_columns.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(RecordError):
        read_record(CASES / name, ("dout2", "dout1", "dout0"))


def test_undecided_level_fails():
    with pytest.raises(RecordError):
        codes_from_record(CASES / "dout_undecided.txt", VDD, 0.0, PERIOD / 4, 1, phase=0.5)


def test_record_too_short_fails(tmp_path):
    write_record(tmp_path / "dout.txt", np.arange(8))
    with pytest.raises(RecordError):
        codes_from_record(tmp_path / "dout.txt", VDD, 0.0, PERIOD, 9)


def test_echoed_values_read_back():
    values = read_echoed(CASES / "log_probe.txt", ("rin_kohm", "c1_pf"))
    assert values == {"rin_kohm": 50.0721, "c1_pf": 10.0432}


@pytest.mark.parametrize("name", ["log_probe_twice.txt", "log_probe_garbled.txt", "absent.txt"])
def test_echoed_value_twice_garbled_or_missing_fails(name):
    with pytest.raises(RecordError):
        read_echoed(CASES / name, ("rin_kohm", "c1_pf"))


def test_code_spread_of_known_sequences():
    assert code_spread([3, 4, 3, 4]) == (pytest.approx(0.5), 1)
    assert code_spread([4, 4, 0, 7, 4]) == (pytest.approx(np.std([4, 4, 0, 7, 4])), 7)
    assert code_spread([0, 7, 0, 7]) == code_spread([7, 0, 7, 0])
    with pytest.raises(RecordError):
        code_spread([3])


def test_repeated_time_keeps_the_last_row():
    time, waves = read_record(CASES / "dout_repeated_time.txt", ("dout2", "dout1", "dout0"))
    assert list(time) == pytest.approx([0.0, 1e-7, 2e-7])
    assert list(waves["dout1"]) == pytest.approx([0.0, 0.1, 0.1])


def test_time_running_backwards_fails():
    with pytest.raises(RecordError):
        read_record(CASES / "dout_time_backwards.txt", ("dout2", "dout1", "dout0"))
