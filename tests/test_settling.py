import numpy as np
import pytest

from hodrel_meas import MeasurementError
from hodrel_meas.settling import fit_exponential, period_means, settled_level
from hodrel_meas.waveform import CHOP_PERIOD
from synth import square, time_grid


def settling_wave(final, size, tau, stop=0.5e-3, ripple=10e-3):
    time = time_grid(stop)
    return time, final - size * np.exp(-time / tau) + square(time, ripple)


def test_period_means_remove_the_chopper_ripple():
    time = time_grid(0.2e-3)
    centres, means = period_means(time, 0.25 + square(time, 0.1), 0.0, 0.2e-3)
    assert len(means) == 16
    assert centres[-1] == pytest.approx(0.2e-3 - CHOP_PERIOD / 2)
    assert np.allclose(means, 0.25, atol=1e-6)


def test_period_means_of_a_span_shorter_than_a_period_fail():
    time = time_grid(0.2e-3)
    with pytest.raises(MeasurementError, match="no whole chopper period"):
        period_means(time, time, 0.1e-3, 0.1e-3 + CHOP_PERIOD / 2)


@pytest.mark.parametrize("final, size, tau", [(0.4, 0.05, 90e-6), (-0.2, -0.03, 133e-6)])
def test_fit_exponential_finds_a_known_settling(final, size, tau):
    centres = np.arange(40) * CHOP_PERIOD
    means = final - size * np.exp(-centres / tau)
    fitted_final, fitted_size, fitted_tau, residual = fit_exponential(centres, means)
    assert fitted_final == pytest.approx(final, abs=1e-9)
    assert fitted_tau == pytest.approx(tau, rel=1e-4)
    assert fitted_size == pytest.approx(-size * np.exp(-centres[-1] / tau), rel=1e-3)
    assert residual < 1e-9


def test_fit_exponential_of_too_few_periods_fails():
    with pytest.raises(MeasurementError, match="cannot be fitted"):
        fit_exponential(np.arange(5) * CHOP_PERIOD, np.ones(5))


def test_settled_plateau_reads_its_last_window():
    time, values = settling_wave(0.4, 0.2, 20e-6)
    assert settled_level(time, values, 0.0, 0.5e-3, 0.4) == pytest.approx(0.4, abs=1e-7)


@pytest.mark.parametrize("size", [0.05, -0.05])
def test_settling_plateau_is_extrapolated_to_its_final_value(size):
    # tau = 100 us over 0.5 ms leaves 0.7 % of the step in the last window
    time, values = settling_wave(0.4, size, 100e-6)
    last = np.mean(period_means(time, values, 0.0, 0.5e-3)[1][-8:])
    assert abs(last - 0.4) > 1e-4
    assert settled_level(time, values, 0.0, 0.5e-3, 0.4, periods=8) == pytest.approx(0.4, abs=2e-6)


def test_plateau_far_from_settled_fails():
    time, values = settling_wave(0.4, 0.2, 400e-6)
    with pytest.raises(MeasurementError, match="has not settled"):
        settled_level(time, values, 0.0, 0.5e-3, 0.4, periods=8)


def test_settling_against_a_zero_step_fails():
    time, values = settling_wave(0.4, 0.05, 100e-6)
    with pytest.raises(MeasurementError, match="zero"):
        settled_level(time, values, 0.0, 0.5e-3, 0.0)


def test_plateau_shorter_than_two_windows_fails():
    time, values = settling_wave(0.4, 0.05, 10e-6)
    with pytest.raises(MeasurementError, match="two windows"):
        settled_level(time, values, 0.4e-3, 0.5e-3, 0.4, periods=8)
