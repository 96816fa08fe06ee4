import numpy as np
import pytest

from hodrel_meas import MeasurementError
from hodrel_meas.benches import chain_clock
from hodrel_meas.waveform import CHOP_PERIOD, clock_errors
from synth import VDD18, clock_wave, clocked, write_wrdata


def test_a_clean_chopper_clock_has_no_errors():
    assert clock_errors(*clock_wave(), 1.8) == 0


def test_a_missed_toggle_is_one_error():
    assert clock_errors(*clock_wave(skip=(40,)), 1.8) == 1


def test_a_double_toggle_is_counted():
    # two extra edges 3 ns apart, 1 us into a half period, split it into three wrong intervals
    start = 20e-6 + 40 * CHOP_PERIOD / 2 + 1e-6
    assert clock_errors(*clock_wave(extra=(start, start + 3e-9)), 1.8) == 3


def test_a_clock_at_twice_the_rate_is_all_errors():
    time, phase = clock_wave(half_period=CHOP_PERIOD / 4)
    edges = np.count_nonzero(np.diff(phase > 0.9))
    assert clock_errors(time, phase, 1.8) == edges - 1


def test_the_threshold_follows_the_supply():
    time, phase = clock_wave(vdd=1.71)
    assert clock_errors(time, phase, 1.71) == 0
    with pytest.raises(MeasurementError, match="did not run"):
        clock_errors(time, phase, 3.6)


def test_a_stuck_clock_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasurementError, match="did not run"):
        clock_errors(time, np.zeros_like(time), 1.8)


def test_the_chain_clock_file(tmp_path):
    assert chain_clock(clocked(tmp_path, skip=(3, 9)), VDD18) == 2


def test_a_missing_clock_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        chain_clock(tmp_path, VDD18)


def test_a_clock_file_with_the_wrong_column_fails(tmp_path):
    time, phase = clock_wave()
    write_wrdata(tmp_path / "clock.dat", ["time", "vout"], [time, phase])
    with pytest.raises(MeasurementError, match="does not match"):
        chain_clock(tmp_path, VDD18)
