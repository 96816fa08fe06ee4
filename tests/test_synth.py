import numpy as np
import pytest
from scipy.integrate import trapezoid

from hodrel_meas import CHOP_PERIOD
from synth import CASES, square, time_grid, write_wrdata


def test_writer_reproduces_ngspice_layout(tmp_path):
    reference = CASES / "ngspice_tran.dat"
    text = reference.read_text().splitlines()
    data = np.loadtxt(reference, skiprows=1)
    write_wrdata(tmp_path / "copy.dat", text[0].split(), data.T)
    assert (tmp_path / "copy.dat").read_text() == reference.read_text()


def test_square_averages_to_zero_over_whole_periods():
    time = time_grid(1e-3)
    ripple = square(time, 1.0)
    inside = (time >= 200e-6) & (time <= 200e-6 + 16 * CHOP_PERIOD)
    # 200 us is not aligned with the phase, but the grid has no sample exactly at the bounds
    start, stop = 200e-6, 200e-6 + 16 * CHOP_PERIOD
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, ripple)
    assert abs(trapezoid(v, t) / (stop - start)) < 1e-9
    assert np.ptp(ripple) == pytest.approx(2.0)


def test_grid_is_not_uniform():
    steps = np.diff(time_grid(1e-3))
    assert steps.min() < 20e-9 and steps.max() > 0.5e-6
