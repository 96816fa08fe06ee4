import math

import numpy as np
import pytest

from hodrel_meas import FCH, MeasurementError
from hodrel_meas.benches import noise, psrr
from hodrel_meas.noise import device_contributions, folding_factor
from hodrel_meas.waveform import tone
from synth import VDD18, clocked, frequency_file, op_file, square, time_grid, write_wrdata

VDD = {"SIGNOFF_VDD": "1.8"}


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


# tone

def test_tone_gives_peak_amplitude_and_phase():
    time = time_grid(2.5e-3)
    values = 0.2 + sine(time, 3e-3, 2e3, 0.7) + square(time, 50e-3) + sine(time, 20e-3, 82e3)
    measured = tone(time, values, 2e3)
    assert abs(measured) == pytest.approx(3e-3, rel=1e-3)
    # a sine of phase p is cos(. + p - pi/2)
    assert np.angle(measured) == pytest.approx(0.7 - math.pi / 2, abs=2e-3)


def test_tone_with_less_than_one_period_after_settling_fails():
    time = time_grid(0.9e-3)
    with pytest.raises(MeasurementError, match="no whole"):
        tone(time, sine(time, 1.0, 2e3), 2e3)


# psrr

GATES_AT_RAILS = {"p1": 1.8, "p1b": 0.0, "p2": 0.0, "p2b": 1.8, "ph": 0.0}


def psrr_files(folder, output_2k, gain=1900.0, stop=1.1e-3, growth=0.0, frequency=2e3, gates=GATES_AT_RAILS,
               static_output=2e-6, start_up=0.0, onset=0.0):
    time = time_grid(stop)
    amplitude = output_2k * (1 + growth * time / stop) * (time >= onset)
    supply = (sine(time, 1.0, 2e3, 1.1) * amplitude + sine(time, 5e-3, 82e3) + square(time, 20e-3)
              + start_up * np.exp(-(time - 0.1e-3) / 115e-6))
    write_wrdata(folder / "psrr_tone.dat", ["time", "vout"], [time, supply])
    response = gain * np.exp(-0.4j)
    frequency_file(folder / "psrr_gain.dat", ["gr", "gi"], np.array([frequency]),
                   np.array([response.real]), np.array([response.imag]))
    op_file(folder / "gates.dat", gates)
    op_file(folder / "psrr_op.dat", {"vo1": static_output}, scale=("vdd", 1.8))


def test_psrr_refers_the_2khz_tone_to_the_input(tmp_path):
    psrr_files(tmp_path, 38e-3)
    figures = psrr(clocked(tmp_path), VDD18)
    assert figures["gain_2k"] == pytest.approx(1900.0, rel=1e-6)
    assert figures["tone_uv"] == pytest.approx(20.0, rel=2e-3)


@pytest.mark.parametrize("static_output", [0.4, -0.4])
def test_psrr_fails_where_the_servo_left_the_static_stage_off_zero(tmp_path, static_output):
    psrr_files(tmp_path, 38e-3, static_output=static_output)
    with pytest.raises(MeasurementError, match="linear range"):
        psrr(clocked(tmp_path), VDD18)


def test_psrr_fails_without_the_static_operating_point(tmp_path):
    psrr_files(tmp_path, 38e-3)
    (tmp_path / "psrr_op.dat").unlink()
    with pytest.raises(MeasurementError):
        psrr(clocked(tmp_path), VDD18)


def test_psrr_takes_off_the_tail_of_the_start_up(tmp_path):
    # 250 mV at 0.1 ms still leaves about 2 mV at the start of the last window, as much as the tone
    psrr_files(tmp_path, 3.8e-3, start_up=0.25)
    assert psrr(clocked(tmp_path), VDD18)["tone_uv"] == pytest.approx(2.0, rel=2e-2)


def test_psrr_follows_the_gain(tmp_path):
    psrr_files(tmp_path, 38e-3, gain=950.0)
    assert psrr(clocked(tmp_path), VDD18)["tone_uv"] == pytest.approx(40.0, rel=2e-3)


def test_psrr_of_an_output_without_a_2khz_product(tmp_path):
    psrr_files(tmp_path, 0.0)
    assert psrr(clocked(tmp_path), VDD18)["tone_uv"] < 0.02


@pytest.mark.parametrize("change, message", [
    ({"growth": 8.0, "onset": 0.7e-3}, "not settled"),
    ({"gain": 1e-3}, "did not reach"),
    ({"frequency": 2.5e3}, "nearest"),
    ({"gates": {**GATES_AT_RAILS, "p2": 0.9}}, "not at a rail"),
    ({"stop": 0.8e-3}, "no whole"),
])
def test_psrr_of_a_bad_run_fails(tmp_path, change, message):
    psrr_files(tmp_path, 38e-3, **change)
    with pytest.raises(MeasurementError, match=message):
        psrr(clocked(tmp_path), VDD18)


# noise

HARMONIC_WEIGHTS = [8 / (math.pi * k) ** 2 for k in (1, 3, 5, 7, 9)]
FREQUENCY = np.logspace(3, 7, 81)


DEVICES = """inoise_total = 2.000000e-06
onoise_total = 1.000000e-03
inoise_total.m.x1.ma.msky130_fd_pr__pfet_01v8_lvt = 6.324555e-07
inoise_total.m.x1.ma.msky130_fd_pr__pfet_01v8_lvt.1overf = 3.000000e-07
inoise_total.m.x1.ma.msky130_fd_pr__pfet_01v8_lvt.id = 5.000000e-07
inoise_total.r.x1.r1.rbody = 1.264911e-06
onoise_total.r.x1.r1.rbody = 9.000000e-04
inoise_total.m.x1.mb.msky130_fd_pr__nfet_01v8 = 1.264911e-07
"""


def noise_folder(folder, density, gates=None, devices=DEVICES):
    frequency_file(folder / "noise.dat", ["inoise_spectrum"], FREQUENCY, density)
    op_file(folder / "gates.dat", gates or {"p1": 1.8, "p1b": 0.0, "p2": 1e-4, "p2b": 1.7999})
    (folder / "noise_devices.txt").write_text(devices)
    return folder


def test_device_contributions_are_densities_in_descending_order(tmp_path):
    (tmp_path / "devices.txt").write_text(DEVICES)
    found = device_contributions(tmp_path / "devices.txt", 4e3)
    # 1.264911e-06 V rms over 4 kHz is 20 nV/rtHz, and so on
    assert [name for name, _ in found] == ["r.x1.r1.rbody", "m.x1.ma.msky130_fd_pr__pfet_01v8_lvt",
                                           "m.x1.mb.msky130_fd_pr__nfet_01v8"]
    assert [density for _, density in found] == pytest.approx([20e-9, 10e-9, 2e-9], rel=1e-5)


def test_device_contributions_follow_the_bandwidth(tmp_path):
    (tmp_path / "devices.txt").write_text(DEVICES)
    assert device_contributions(tmp_path / "devices.txt", 1e3)[0][1] == pytest.approx(40e-9, rel=1e-5)


def test_device_contributions_of_a_garbled_file_fail(tmp_path):
    (tmp_path / "devices.txt").write_text(DEVICES + "v(out) = 3.0\n")
    with pytest.raises(MeasurementError, match="not an integrated noise value"):
        device_contributions(tmp_path / "devices.txt", 4e3)


def test_device_contributions_without_devices_fail(tmp_path):
    (tmp_path / "devices.txt").write_text("inoise_total = 2.0e-06\n")
    with pytest.raises(MeasurementError, match="no device"):
        device_contributions(tmp_path / "devices.txt", 4e3)


def test_noise_logs_the_largest_contributions(tmp_path):
    figures = noise(noise_folder(tmp_path, np.full(FREQUENCY.size, 20e-9)), VDD)
    assert figures["log"][0] == "contribution at fch: r.x1.r1.rbody 20 nV/rtHz"
    assert len(figures["log"]) == 3


def test_noise_of_a_white_spectrum(tmp_path):
    figures = noise(noise_folder(tmp_path, np.full(FREQUENCY.size, 20e-9)), VDD)
    fold = math.sqrt(sum(HARMONIC_WEIGHTS))
    assert figures["fold"] == pytest.approx(fold, rel=1e-9)
    assert figures["en_fch_nv"] == pytest.approx(20.0, rel=1e-9)
    assert figures["en_nv"] == pytest.approx(20.0 * fold, rel=1e-9)


def test_noise_folding_of_a_flicker_spectrum(tmp_path):
    # S = S0 (1 + fch/f), so S(fch) = 2 S0 and S(k fch) = S0 (1 + 1/k)
    psd = (15e-9) ** 2 * (1 + FCH / FREQUENCY)
    figures = noise(noise_folder(tmp_path, np.sqrt(psd)), VDD)
    fold = math.sqrt(sum(w * (1 + 1 / k) / 2 for w, k in zip(HARMONIC_WEIGHTS, (1, 3, 5, 7, 9))))
    assert figures["fold"] == pytest.approx(fold, rel=2e-3)
    assert figures["en_fch_nv"] == pytest.approx(15.0 * math.sqrt(2), rel=2e-3)


def test_noise_density_is_taken_between_sweep_points():
    frequency = np.array([50e3, 100e3, 300e3, 1e6])
    psd = 1e-16 * (1e5 / frequency) ** 2
    assert folding_factor(frequency, psd) == pytest.approx(
        math.sqrt(sum(w / k ** 2 for w, k in zip(HARMONIC_WEIGHTS, (1, 3, 5, 7, 9)))), rel=1e-9)


def test_noise_sweep_short_of_9_fch_fails(tmp_path):
    frequency_file(tmp_path / "noise.dat", ["inoise_spectrum"], np.logspace(3, 5.7, 30), np.full(30, 2e-8))
    op_file(tmp_path / "gates.dat", {"p1": 1.8})
    with pytest.raises(MeasurementError, match="outside the analysed range"):
        noise(tmp_path, VDD)


def test_noise_of_zero_density_fails(tmp_path):
    density = np.full(FREQUENCY.size, 20e-9)
    density[40] = 0.0
    with pytest.raises(MeasurementError, match="zero or negative"):
        noise(noise_folder(tmp_path, density), VDD)


def test_output_noise_column_fails(tmp_path):
    frequency_file(tmp_path / "noise.dat", ["onoise_spectrum"], FREQUENCY, np.full(FREQUENCY.size, 2e-8))
    op_file(tmp_path / "gates.dat", {"p1": 1.8})
    with pytest.raises(MeasurementError, match="does not match"):
        noise(tmp_path, VDD)


@pytest.mark.parametrize("gates", [{"p1": 1.8, "p1b": 0.9}, {"p1": 0.2, "p1b": 1.8}, {"p1": 1.62, "p1b": 0.0}])
def test_noise_with_a_gate_off_the_rails_fails(tmp_path, gates):
    with pytest.raises(MeasurementError, match="not at a rail"):
        noise(noise_folder(tmp_path, np.full(FREQUENCY.size, 20e-9), gates), VDD)


def test_noise_gates_are_judged_against_the_run_supply(tmp_path):
    folder = noise_folder(tmp_path, np.full(FREQUENCY.size, 20e-9), {"p1": 1.89, "p1b": 0.0})
    noise(folder, {"SIGNOFF_VDD": "1.89"})
    with pytest.raises(MeasurementError, match="not at a rail"):
        noise(folder, {"SIGNOFF_VDD": "1.71"})


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_VDD": "high"}, {"SIGNOFF_VDD": "nan"}, {"SIGNOFF_VDD": "0"}])
def test_noise_without_a_supply_value_fails(tmp_path, environ):
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        noise(noise_folder(tmp_path, np.full(FREQUENCY.size, 20e-9)), environ)


def test_noise_without_gates_fails(tmp_path):
    frequency_file(tmp_path / "noise.dat", ["inoise_spectrum"], FREQUENCY, np.full(FREQUENCY.size, 2e-8))
    with pytest.raises(MeasurementError, match="missing"):
        noise(tmp_path, VDD)
