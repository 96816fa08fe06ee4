import math

import numpy as np
import pytest
from scipy.optimize import brentq

from hodrel_meas import MeasurementError
from hodrel_meas.benches import core_loops, loop_gain, loops
from hodrel_meas.loops import crossings, largest_gain, phase_margin, whole_loop_margin
from synth import CASES, loop_file, op_file, two_pole

FREQUENCY = np.logspace(1, 9, 161)
VDD = {"SIGNOFF_VDD": "1.8"}


def exact_margin(dc_gain, first_pole, second_pole):
    unity = brentq(lambda f: abs(two_pole(f, dc_gain, first_pole, second_pole)) - 1, first_pole, 1e10)
    return 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole))


def shaped_loop(frequency, level_points, phase_points):
    """L whose log|L| and phase are straight in log f between the given points."""
    x = np.log10(frequency)
    level = np.interp(x, *zip(*level_points))
    phase = np.interp(x, *zip(*phase_points))
    return 10 ** level * np.exp(1j * np.radians(phase))


# phase margin

@pytest.mark.parametrize("second_pole", [0.3e6, 1e6, 5e6])
def test_phase_margin_of_a_two_pole_loop(second_pole):
    loop = two_pole(FREQUENCY, 1000.0, 1e3, second_pole)
    assert phase_margin(FREQUENCY, loop) == pytest.approx(exact_margin(1000.0, 1e3, second_pole), abs=0.3)


def test_phase_margin_of_real_ngspice_output():
    frequency, loop = loop_gain(CASES / "ngspice_loop_two_pole.dat")
    assert phase_margin(frequency, loop) == pytest.approx(exact_margin(1000.0, 1e3, 1e6), abs=0.3)
    assert 20 * math.log10(abs(loop[0])) == pytest.approx(60.0, abs=0.01)


def test_crossing_frequency_of_a_one_pole_loop():
    (unity, margin), = crossings(FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, 1e15))
    assert unity == pytest.approx(1e6, rel=2e-3)
    assert margin == pytest.approx(90.0, abs=0.2)


@pytest.mark.parametrize("phases, worst", [
    ([(1, -60), (3, -150), (7, -100)], 30.0),
    ([(1, -60), (3, -80), (5, -160), (7, -160)], 20.0),
])
def test_phase_margin_takes_the_worst_of_three_crossings(phases, worst):
    # |L| crosses 1 at 1 kHz down, at 10 kHz up and at 100 kHz down
    levels = [(1, 2), (3, 0), (3.5, -0.5), (4, 0), (4.5, 0.5), (5, 0), (9, -4)]
    loop = shaped_loop(FREQUENCY, levels, phases)
    found = crossings(FREQUENCY, loop)
    assert [f for f, _ in found] == pytest.approx([1e3, 1e4, 1e5], rel=1e-6)
    assert phase_margin(FREQUENCY, loop) == pytest.approx(worst, abs=1e-6)


def test_loop_gain_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="check its sign"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000.0, 1e3, 1e6))


def test_loop_gain_below_one_fails():
    with pytest.raises(MeasurementError, match="does not cross 1"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e3, 1e6))


def test_sweep_that_stops_before_the_crossing_fails():
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(MeasurementError, match="does not cross 1"):
        phase_margin(frequency, two_pole(frequency, 1000.0, 1e3, 1e6))


# loops bench

def loops_folder(folder, buffer_cm=5e6, buffer_dm=20e6, fcm=(4e6, 8e6, 2e6), cm_parasitic=0.05,
                 fb_end=(3e6, 6e6), fb_boost=(9e6, 4e6)):
    loop_file(folder / "loops_buf_cm.dat", FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, buffer_cm))
    loop_file(folder / "loops_buf_dm.dat", FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, buffer_dm))
    loop_file(folder / "loops_main.dat", FREQUENCY, two_pole(FREQUENCY, 1e4, 100.0, 8e6))
    loop_file(folder / "loops_cmfb.dat", FREQUENCY, two_pole(FREQUENCY, 300.0, 1e3, 1e6))
    loop_file(folder / "loops_cmpar.dat", FREQUENCY, -two_pole(FREQUENCY, cm_parasitic, 1e3, 1e15))
    for index, pole in enumerate(fcm, start=1):
        loop_file(folder / f"loops_fcm{index}.dat", FREQUENCY, two_pole(FREQUENCY, 100.0, 1e3, pole))
    for port, pole in zip(("oap", "oan"), fb_end):
        loop_file(folder / f"loops_fb_{port}.dat", FREQUENCY, two_pole(FREQUENCY, 1e4, 100.0, pole))
    for port, pole in zip(("pcp", "pcn"), fb_boost):
        loop_file(folder / f"loops_fb_{port}.dat", FREQUENCY, two_pole(FREQUENCY, 3e3, 1e3, pole))
    op_file(folder / "gates.dat", {"p1": 1.8, "p1b": 0.0})
    return folder


@pytest.mark.parametrize("buffer_cm, buffer_dm", [(5e6, 20e6), (20e6, 5e6)])
def test_loops_bench_figures(tmp_path, buffer_cm, buffer_dm):
    figures = loops(loops_folder(tmp_path, buffer_cm, buffer_dm), VDD)
    assert figures["buf_pm_deg"] == pytest.approx(exact_margin(1000.0, 1e3, 5e6), abs=0.3)
    assert figures["main_pm_deg"] == pytest.approx(exact_margin(1e4, 100.0, 8e6), abs=0.3)
    assert figures["main_dc_db"] == pytest.approx(80.0, abs=0.05)
    assert figures["cmfb_pm_deg"] == pytest.approx(exact_margin(300.0, 1e3, 1e6), abs=0.3)
    assert figures["cmpar_gain"] == pytest.approx(0.05, rel=1e-4)
    assert figures["fcm_pm_deg"] == pytest.approx(exact_margin(100.0, 1e3, 2e6), abs=0.3)


@pytest.mark.parametrize("fcm", [(2e6, 4e6, 8e6), (8e6, 2e6, 4e6), (8e6, 4e6, 2e6)])
def test_loops_bench_takes_the_lowest_filter_margin(tmp_path, fcm):
    figures = loops(loops_folder(tmp_path, fcm=fcm), VDD)
    assert figures["fcm_pm_deg"] == pytest.approx(exact_margin(100.0, 1e3, 2e6), abs=0.3)


def test_loops_bench_without_filter_loops_fails_that_figure(tmp_path):
    figures = loops(loops_folder(tmp_path, fcm=()), VDD)
    assert isinstance(figures["fcm_pm_deg"], MeasurementError)
    assert "no loops_fcm" in str(figures["fcm_pm_deg"])
    assert figures["buf_pm_deg"] == pytest.approx(exact_margin(1000.0, 1e3, 5e6), abs=0.3)


def test_loops_bench_with_a_bad_filter_loop_fails_that_figure(tmp_path):
    loops_folder(tmp_path)
    (tmp_path / "loops_fcm2.dat").write_text(" frequency lr li\n")
    figures = loops(tmp_path, VDD)
    assert "no data rows" in str(figures["fcm_pm_deg"])
    assert not isinstance(figures["cmfb_pm_deg"], MeasurementError)


def test_loops_bench_with_a_wrong_sign_loop_fails_only_that_figure(tmp_path):
    loops_folder(tmp_path)
    loop_file(tmp_path / "loops_cmfb.dat", FREQUENCY, -two_pole(FREQUENCY, 300.0, 1e3, 1e6))
    figures = loops(tmp_path, VDD)
    assert "check its sign" in str(figures["cmfb_pm_deg"])
    assert figures["main_dc_db"] == pytest.approx(80.0, abs=0.05)


# fb_gm loops: the worse R2 end and the worse tail booster

@pytest.mark.parametrize("fb_end, fb_boost", [((3e6, 6e6), (9e6, 4e6)), ((6e6, 3e6), (4e6, 9e6))])
def test_loops_bench_takes_the_lower_margin_of_each_fb_gm_pair(tmp_path, fb_end, fb_boost):
    figures = loops(loops_folder(tmp_path, fb_end=fb_end, fb_boost=fb_boost), VDD)
    assert figures["fb_end_pm_deg"] == pytest.approx(exact_margin(1e4, 100.0, 3e6), abs=0.3)
    assert figures["fb_boost_pm_deg"] == pytest.approx(exact_margin(3e3, 1e3, 4e6), abs=0.3)


def test_loops_bench_with_a_wrong_sign_booster_fails_that_figure(tmp_path):
    loops_folder(tmp_path)
    loop_file(tmp_path / "loops_fb_pcn.dat", FREQUENCY, -two_pole(FREQUENCY, 3e3, 1e3, 4e6))
    figures = loops(tmp_path, VDD)
    assert "check its sign" in str(figures["fb_boost_pm_deg"])
    assert figures["fb_end_pm_deg"] == pytest.approx(exact_margin(1e4, 100.0, 3e6), abs=0.3)


def test_loops_bench_with_a_gate_off_the_rails_fails(tmp_path):
    loops_folder(tmp_path)
    op_file(tmp_path / "gates.dat", {"p1": 1.8, "p1b": 0.6})
    with pytest.raises(MeasurementError, match="not at a rail"):
        loops(tmp_path, VDD)


# parasitic common-mode loop

def test_largest_gain_of_a_one_pole_loop_of_either_sign():
    loop = two_pole(FREQUENCY, 0.3, 1e3, 1e15)
    assert largest_gain(FREQUENCY, loop) == pytest.approx(0.3, rel=1e-4)
    assert largest_gain(FREQUENCY, -loop) == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("levels", [
    [(1, -1.3), (3, -0.4), (5, -1.0), (9, -3)],
    [(1, -1.0), (5, -1.3), (7, -0.4), (9, -3)],
])
def test_largest_gain_takes_the_peak_wherever_it_is(levels):
    loop = shaped_loop(FREQUENCY, levels, [(1, 170), (9, 90)])
    assert largest_gain(FREQUENCY, loop) == pytest.approx(10 ** -0.4, rel=1e-6)


def test_largest_gain_of_a_broken_loop_fails():
    loop = two_pole(FREQUENCY, 0.3, 1e3, 1e6)
    loop[40] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        largest_gain(FREQUENCY, loop)
    with pytest.raises(MeasurementError, match="no points"):
        largest_gain(FREQUENCY[:0], loop[:0])


def test_whole_loop_margin_needs_an_inner_loop_below_one():
    loop = two_pole(FREQUENCY, 300.0, 1e3, 1e6)
    assert whole_loop_margin(FREQUENCY, loop, 0.99) == pytest.approx(exact_margin(300.0, 1e3, 1e6), abs=0.3)
    with pytest.raises(MeasurementError, match="not the whole loop's"):
        whole_loop_margin(FREQUENCY, loop, 1.0)


def test_loops_bench_with_a_strong_parasitic_loop_voids_the_cmfb_margin(tmp_path):
    figures = loops(loops_folder(tmp_path, cm_parasitic=3.0), VDD)
    assert figures["cmpar_gain"] == pytest.approx(3.0, rel=1e-4)
    assert "not the whole loop's" in str(figures["cmfb_pm_deg"])
    assert figures["main_pm_deg"] == pytest.approx(exact_margin(1e4, 100.0, 8e6), abs=0.3)


def test_loops_bench_without_the_parasitic_loop_fails_both_common_mode_figures(tmp_path):
    loops_folder(tmp_path)
    (tmp_path / "loops_cmpar.dat").unlink()
    figures = loops(tmp_path, VDD)
    assert "file is missing" in str(figures["cmpar_gain"])
    assert "file is missing" in str(figures["cmfb_pm_deg"])
    assert figures["buf_pm_deg"] == pytest.approx(exact_margin(1000.0, 1e3, 5e6), abs=0.3)


# core_loops: the buffer loops of the drawn core in the first stage, from the thermopile models and from 0 ohm

def core_loops_folder(folder, thermopile=(5e6, 20e6), short=(20e6, 8e6)):
    op_file(folder / "gates.dat", {"p1": 1.8, "p1b": 0.0})
    for suffix, poles in (("_rs75k", thermopile), ("_rs0", short)):
        for mode, pole in zip(("cm", "dm"), poles):
            loop_file(folder / f"loops_buf_{mode}{suffix}.dat", FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, pole))
    return folder


@pytest.mark.parametrize("thermopile, short", [((5e6, 20e6), (20e6, 8e6)), ((20e6, 5e6), (8e6, 20e6))])
def test_core_loops_takes_the_lower_buffer_margin_of_each_source(tmp_path, thermopile, short):
    figures = core_loops(core_loops_folder(tmp_path, thermopile, short), VDD)
    assert figures["buf_pm_deg"] == pytest.approx(exact_margin(1000.0, 1e3, 5e6), abs=0.3)
    assert figures["buf0_pm_deg"] == pytest.approx(exact_margin(1000.0, 1e3, 8e6), abs=0.3)


def test_core_loops_keeps_the_sources_apart(tmp_path):
    figures = core_loops(core_loops_folder(tmp_path, (20e6, 20e6), (3e6, 20e6)), VDD)
    assert figures["buf_pm_deg"] == pytest.approx(exact_margin(1000.0, 1e3, 20e6), abs=0.3)
    assert figures["buf0_pm_deg"] == pytest.approx(exact_margin(1000.0, 1e3, 3e6), abs=0.3)


def test_core_loops_with_a_gate_off_its_rail_fails(tmp_path):
    core_loops_folder(tmp_path)
    op_file(tmp_path / "gates.dat", {"p1": 1.8, "p1b": 0.9})
    with pytest.raises(MeasurementError, match="not at a rail"):
        core_loops(tmp_path, VDD)


def test_core_loops_without_the_gates_fails(tmp_path):
    core_loops_folder(tmp_path)
    (tmp_path / "gates.dat").unlink()
    with pytest.raises(MeasurementError):
        core_loops(tmp_path, VDD)


# a missing or garbled loop file fails its own figure and leaves the others standing

@pytest.mark.parametrize("bench, make_folder, name, figure, other", [
    (loops, loops_folder, "loops_fb_oan.dat", "fb_end_pm_deg", "fb_boost_pm_deg"),
    (loops, loops_folder, "loops_fb_pcp.dat", "fb_boost_pm_deg", "fb_end_pm_deg"),
    (core_loops, core_loops_folder, "loops_buf_dm_rs75k.dat", "buf_pm_deg", "buf0_pm_deg"),
    (core_loops, core_loops_folder, "loops_buf_cm_rs0.dat", "buf0_pm_deg", "buf_pm_deg"),
])
def test_a_missing_loop_fails_only_its_figure(tmp_path, bench, make_folder, name, figure, other):
    make_folder(tmp_path)
    (tmp_path / name).unlink()
    figures = bench(tmp_path, VDD)
    assert "file is missing" in str(figures[figure])
    assert not isinstance(figures[other], MeasurementError)


@pytest.mark.parametrize("bench, make_folder, name, figure, other, other_margin", [
    (loops, loops_folder, "loops_fb_oap.dat", "fb_end_pm_deg", "fb_boost_pm_deg", (3e3, 1e3, 4e6)),
    (core_loops, core_loops_folder, "loops_buf_dm_rs0.dat", "buf0_pm_deg", "buf_pm_deg", (1000.0, 1e3, 5e6)),
])
def test_a_garbled_loop_fails_only_its_figure(tmp_path, bench, make_folder, name, figure, other, other_margin):
    make_folder(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace("e+", "x+", 1))
    figures = bench(tmp_path, VDD)
    assert isinstance(figures[figure], MeasurementError)
    assert figures[other] == pytest.approx(exact_margin(*other_margin), abs=0.3)


def test_core_loops_with_a_wrong_sign_loop_fails_that_figure(tmp_path):
    core_loops_folder(tmp_path)
    loop_file(tmp_path / "loops_buf_dm_rs75k.dat", FREQUENCY, -two_pole(FREQUENCY, 1000.0, 1e3, 20e6))
    figures = core_loops(tmp_path, VDD)
    assert "check its sign" in str(figures["buf_pm_deg"])
    assert not isinstance(figures["buf0_pm_deg"], MeasurementError)
