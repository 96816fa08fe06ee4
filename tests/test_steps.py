import numpy as np
import pytest

from hodrel_meas import MeasurementError
from hodrel_meas.benches import boost, idle, linearity, startup, step, step_gain
from synth import VDD18, clocked, plateaus, square, step_file, time_grid, write_wrdata


# step

def test_step_gain_of_a_chopped_step(tmp_path):
    step_file(tmp_path / "step.dat", 2000.0)
    assert step_gain(tmp_path / "step.dat") == pytest.approx(2000.0, rel=1e-4)


def test_step_gain_keeps_its_sign(tmp_path):
    step_file(tmp_path / "step.dat", -1950.0, offset=-3e-3)
    assert step_gain(tmp_path / "step.dat") == pytest.approx(-1950.0, rel=1e-4)


def test_step_gain_reads_the_settled_end_of_each_plateau(tmp_path):
    # settling this slow would move a window at the start of a plateau by about 35 %
    time, vin, settled = plateaus((-100e-6, 100e-6), (1e-3, 1e-3), tau=80e-6)
    vout = 2000 * settled + square(time, 5e-3)
    write_wrdata(tmp_path / "step.dat", ["time", "vin", "vout"], [time, vin, vout])
    assert step_gain(tmp_path / "step.dat") == pytest.approx(2000.0, rel=1e-3)


@pytest.mark.parametrize("gain", [2000.0, -1950.0])
def test_step_gain_is_extrapolated_from_a_plateau_still_settling(tmp_path, gain):
    # 0.6 ms plateaus with tau = 100 us: the last window still reads about 0.5 % short of the settled step
    time, vin, settled = plateaus((-100e-6, 100e-6), (0.7e-3, 0.6e-3), tau=100e-6)
    vout = gain * settled + 3e-3 + square(time, 5e-3)
    write_wrdata(tmp_path / "step.dat", ["time", "vin", "vout"], [time, vin, vout])
    assert step_gain(tmp_path / "step.dat") == pytest.approx(gain, rel=2e-4)


def test_step_gain_of_a_plateau_that_has_not_settled_fails(tmp_path):
    # tau = 400 us leaves a third of the step outstanding, more than a fit may extrapolate
    time, vin, settled = plateaus((-100e-6, 100e-6), (0.7e-3, 0.6e-3), tau=400e-6)
    write_wrdata(tmp_path / "step.dat", ["time", "vin", "vout"], [time, vin, 2000 * settled])
    with pytest.raises(MeasurementError, match="has not settled"):
        step_gain(tmp_path / "step.dat")


def test_step_gain_of_a_plateau_with_two_time_constants_fails(tmp_path):
    time, vin, fast = plateaus((-100e-6, 100e-6), (0.7e-3, 0.6e-3), tau=40e-6)
    _, _, slow = plateaus((-100e-6, 100e-6), (0.7e-3, 0.6e-3), tau=300e-6)
    vout = 2000 * (0.9 * fast + 0.1 * slow)
    write_wrdata(tmp_path / "step.dat", ["time", "vin", "vout"], [time, vin, vout])
    with pytest.raises(MeasurementError, match="residual"):
        step_gain(tmp_path / "step.dat")


def test_step_bench_gain_loss(tmp_path):
    step_file(tmp_path / "step_rs75k.dat", 1980.0)
    step_file(tmp_path / "step_rs0.dat", 2000.0)
    step_file(tmp_path / "step_o1.dat", 495.0)
    figures = step(clocked(tmp_path), VDD18)
    assert figures["gain"] == pytest.approx(1980.0, rel=1e-4)
    assert figures["gain0"] == pytest.approx(2000.0, rel=1e-4)
    assert figures["gain_loss_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["stage1_gain"] == pytest.approx(495.0, rel=1e-4)
    assert figures["filter_gain"] == pytest.approx(4.0, rel=1e-4)


def test_step_bench_filter_gain_follows_the_first_stage(tmp_path):
    step_file(tmp_path / "step_rs75k.dat", 2000.0)
    step_file(tmp_path / "step_rs0.dat", 2000.0)
    step_file(tmp_path / "step_o1.dat", 1000.0)
    assert step(clocked(tmp_path), VDD18)["filter_gain"] == pytest.approx(2.0, rel=1e-4)


def test_step_bench_without_the_first_stage_file_fails(tmp_path):
    step_file(tmp_path / "step_rs75k.dat", 2000.0)
    step_file(tmp_path / "step_rs0.dat", 2000.0)
    with pytest.raises(MeasurementError, match="step_o1.dat"):
        step(clocked(tmp_path), VDD18)


def test_step_bench_gain_loss_sign_follows_the_files(tmp_path):
    step_file(tmp_path / "step_rs75k.dat", 2000.0)
    step_file(tmp_path / "step_rs0.dat", 1980.0)
    step_file(tmp_path / "step_o1.dat", 500.0)
    assert step(clocked(tmp_path), VDD18)["gain_loss_pct"] == pytest.approx(-1.0101, abs=0.01)


def test_step_with_short_plateaus_fails(tmp_path):
    step_file(tmp_path / "step.dat", 2000.0, durations=(0.3e-3, 0.3e-3))
    with pytest.raises(MeasurementError, match="shorter than"):
        step_gain(tmp_path / "step.dat")


def test_step_with_one_level_fails(tmp_path):
    step_file(tmp_path / "step.dat", 2000.0, levels=(100e-6,), durations=(2e-3,))
    with pytest.raises(MeasurementError, match="plateaus found"):
        step_gain(tmp_path / "step.dat")


def test_step_bench_without_the_second_file_fails(tmp_path):
    step_file(tmp_path / "step_rs75k.dat", 2000.0)
    with pytest.raises(MeasurementError, match="missing"):
        step(clocked(tmp_path), VDD18)


# idle

def idle_file(path, offset_uv, levels=(0.0, 100e-6), gain=2000.0, idd=180e-6, ripple=(30e-3, 50e-3),
              stage1_offset_uv=3.0, gain1=500.0, tau=50e-6, durations=(0.7e-3, 0.6e-3)):
    time, vin, settled = plateaus(levels, durations, tau=tau)
    vout = gain * (settled + offset_uv * 1e-6) + square(time, 2e-3)
    first = time < 0.75e-3
    vo1 = gain1 * (settled + stage1_offset_uv * 1e-6)
    vo1 += np.where(first, square(time, ripple[0]), square(time, ripple[1]))
    # a start-up transient that the measuring window must leave out
    vo1 += 0.3 * np.exp(-time / 20e-6)
    current = idd + square(time, 40e-6)
    write_wrdata(path, ["time", "vin", "vout", "vo1", "idd"], [time, vin, vout, vo1, current])


@pytest.mark.parametrize("offset_uv", [7.0, -12.5])
def test_idle_figures(tmp_path, offset_uv):
    idle_file(tmp_path / "idle.dat", offset_uv)
    figures = idle(clocked(tmp_path, stop=1.3e-3), VDD18)
    assert figures["offset_uv"] == pytest.approx(offset_uv, abs=0.02)
    assert figures["stage1_offset_uv"] == pytest.approx(3.0, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(180.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(60.0, abs=0.1)


def test_idle_refers_the_offset_through_a_gain_still_settling(tmp_path):
    # tau = 110 us leaves about 1 % of the step outstanding at the end of the second plateau
    idle_file(tmp_path / "idle.dat", 20.0, tau=110e-6)
    assert idle(clocked(tmp_path, stop=1.3e-3), VDD18)["offset_uv"] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("stage1_offset_uv", [-40.0, 250.0])
def test_idle_first_stage_offset_is_referred_through_its_own_gain(tmp_path, stage1_offset_uv):
    idle_file(tmp_path / "idle.dat", 5.0, stage1_offset_uv=stage1_offset_uv, gain1=480.0)
    figures = idle(clocked(tmp_path, stop=1.3e-3), VDD18)
    assert figures["stage1_offset_uv"] == pytest.approx(stage1_offset_uv, abs=0.1)
    assert figures["offset_uv"] == pytest.approx(5.0, abs=0.02)


def test_idle_with_the_plateaus_swapped_fails(tmp_path):
    idle_file(tmp_path / "idle.dat", 7.0, levels=(100e-6, 0.0))
    with pytest.raises(MeasurementError, match="not at zero input"):
        idle(clocked(tmp_path, stop=1.3e-3), VDD18)


def test_idle_with_negative_supply_current_fails(tmp_path):
    idle_file(tmp_path / "idle.dat", 7.0, idd=-180e-6)
    with pytest.raises(MeasurementError, match="not positive"):
        idle(clocked(tmp_path, stop=1.3e-3), VDD18)


def test_idle_missing_a_column_fails(tmp_path):
    time, vin, settled = plateaus((0.0, 100e-6), (0.7e-3, 0.6e-3))
    write_wrdata(tmp_path / "idle.dat", ["time", "vin", "vout", "idd"], [time, vin, settled, settled])
    with pytest.raises(MeasurementError, match="does not match"):
        idle(clocked(tmp_path, stop=1.3e-3), VDD18)


# linearity

LEVELS = (-200e-6, -100e-6, 0.0, 100e-6, 200e-6)


def linearity_file(path, gain, cubic, levels=LEVELS):
    time, vin, settled = plateaus(levels, (0.8e-3,) * len(levels))
    vout = gain * settled + cubic * settled ** 3 + 5e-3 + square(time, 5e-3)
    write_wrdata(path, ["time", "vin", "vout"], [time, vin, vout])


@pytest.mark.parametrize("cubic", [1.6667e9, -1.6667e9])
def test_linearity_of_a_cubic(tmp_path, cubic):
    # for levels -2h..2h the line fit leaves 2.4*c*h^3 at +-h and the slope is g + 3.4*c*h^2
    h = 100e-6
    expected = 100 * 2.4 * abs(cubic) * h ** 3 / (4 * h * abs(2000 + 3.4 * cubic * h ** 2))
    linearity_file(tmp_path / "linearity.dat", 2000.0, cubic)
    figures = linearity(clocked(tmp_path), VDD18)
    assert figures["nl_pct"] == pytest.approx(expected, rel=2e-3)
    assert figures["lin_gain"] == pytest.approx(2000 + 3.4 * cubic * h ** 2, rel=1e-4)


def test_linearity_of_a_straight_line_is_zero(tmp_path):
    linearity_file(tmp_path / "linearity.dat", 2000.0, 0.0)
    assert linearity(clocked(tmp_path), VDD18)["nl_pct"] < 1e-3


def test_linearity_with_four_levels_fails(tmp_path):
    linearity_file(tmp_path / "linearity.dat", 2000.0, 0.0, levels=LEVELS[:4])
    with pytest.raises(MeasurementError, match="at least 5"):
        linearity(clocked(tmp_path), VDD18)


# boost

def admittance_file(path, frequency, capacitance, conductance=1e-6):
    admittance = conductance + 2j * np.pi * frequency * capacitance
    write_wrdata(path, ["frequency", "yr", "yi"], [frequency, admittance.real, admittance.imag])


def test_boost_figures(tmp_path):
    step_file(tmp_path / "boost_on.dat", 2000.0)
    step_file(tmp_path / "boost_off.dat", 1960.0)
    admittance_file(tmp_path / "cp.dat", np.logspace(4, 6, 21), 0.45e-12)
    figures = boost(clocked(tmp_path), VDD18)
    assert figures["loop_gain"] == pytest.approx(0.02, abs=2e-4)
    assert figures["cp_pf"] == pytest.approx(0.45, rel=1e-6)


def test_boost_loop_gain_sign_follows_the_files(tmp_path):
    step_file(tmp_path / "boost_on.dat", 1960.0)
    step_file(tmp_path / "boost_off.dat", 2000.0)
    admittance_file(tmp_path / "cp.dat", np.array([80e3]), 0.45e-12)
    assert boost(clocked(tmp_path), VDD18)["loop_gain"] == pytest.approx(-0.0204, abs=2e-4)


def test_cp_of_a_single_frequency(tmp_path):
    step_file(tmp_path / "boost_on.dat", 2000.0)
    step_file(tmp_path / "boost_off.dat", 1960.0)
    admittance_file(tmp_path / "cp.dat", np.array([80e3]), 0.6e-12)
    assert boost(clocked(tmp_path), VDD18)["cp_pf"] == pytest.approx(0.6, rel=1e-6)


def test_cp_with_the_admittance_sign_swapped_fails(tmp_path):
    step_file(tmp_path / "boost_on.dat", 2000.0)
    step_file(tmp_path / "boost_off.dat", 1960.0)
    admittance_file(tmp_path / "cp.dat", np.logspace(4, 6, 21), -0.45e-12)
    with pytest.raises(MeasurementError, match="not positive"):
        boost(clocked(tmp_path), VDD18)


def test_cp_far_from_fch_fails(tmp_path):
    step_file(tmp_path / "boost_on.dat", 2000.0)
    step_file(tmp_path / "boost_off.dat", 1960.0)
    admittance_file(tmp_path / "cp.dat", np.array([1e6, 2e6]), 0.45e-12)
    with pytest.raises(MeasurementError, match="nearest"):
        boost(clocked(tmp_path), VDD18)


# startup

def startup_file(path, final, stop=1.2e-3, rise=0.3e-3):
    time = time_grid(stop, step=(1e-6, 5e-6))
    current = final * np.clip(time / rise, 0, 1)
    write_wrdata(path, ["time", "current"], [time, current])


@pytest.mark.parametrize("fast, slow", [(2.1e-6, 1.9e-6), (1.9e-6, 2.1e-6)])
def test_startup_takes_the_lower_current(tmp_path, fast, slow):
    startup_file(tmp_path / "startup_fast.dat", fast)
    startup_file(tmp_path / "startup_slow.dat", slow)
    assert startup(tmp_path, {})["iref_ua"] == pytest.approx(1.9, rel=1e-6)


def test_startup_that_stays_off_reads_near_zero(tmp_path):
    startup_file(tmp_path / "startup_fast.dat", 2e-6)
    startup_file(tmp_path / "startup_slow.dat", 1e-9)
    assert startup(tmp_path, {})["iref_ua"] == pytest.approx(1e-3, rel=1e-6)


def test_startup_with_too_short_a_record_fails(tmp_path):
    startup_file(tmp_path / "startup_fast.dat", 2e-6)
    write_wrdata(tmp_path / "startup_slow.dat", ["time", "current"],
                 [np.array([0.0, 1e-3]), np.array([0.0, 2e-6])])
    with pytest.raises(MeasurementError, match="samples"):
        startup(tmp_path, {})
