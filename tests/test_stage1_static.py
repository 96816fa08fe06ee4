import numpy as np
import pytest

from hodrel_meas import MeasurementError
from hodrel_meas.benches import stage1_static
from synth import VDD18, frequency_file, op_file

GATES = {"p1": 1.8, "p1b": 0.0, "p2": 0.0, "p2b": 1.8, "ph": 0.0}


def static_files(folder, output, gain, gates=GATES):
    op_file(folder / "gates.dat", gates)
    op_file(folder / "static_op.dat", {"vo1": output}, scale=("vdd", 1.8))
    frequency_file(folder / "static_gain.dat", ["g1r", "g1i"], np.array([10.0]),
                   np.array([gain.real]), np.array([gain.imag]))
    return folder


@pytest.mark.parametrize("output, gain, offset_mv", [(0.5, 500.0, 1.0), (-0.5, 250.0, -2.0)])
def test_the_output_is_referred_through_the_static_gain(tmp_path, output, gain, offset_mv):
    figures = stage1_static(static_files(tmp_path, output, complex(gain, -0.3)), VDD18)
    assert figures["core_offset_mv"] == pytest.approx(offset_mv, rel=1e-3)
    assert figures["static_gain"] == pytest.approx(gain, rel=1e-3)


def test_an_inverting_gain_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a positive gain"):
        stage1_static(static_files(tmp_path, 0.5, complex(-500.0, 0.0)), VDD18)


def test_a_gate_off_its_rail_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not at a rail"):
        stage1_static(static_files(tmp_path, 0.5, complex(500.0, 0.0), {**GATES, "ph": 0.9}), VDD18)


@pytest.mark.parametrize("name", ["static_op.dat", "static_gain.dat"])
def test_a_missing_or_garbled_file_fails(tmp_path, name):
    static_files(tmp_path, 0.5, complex(500.0, 0.0))
    (tmp_path / name).write_text("garbled\n")
    with pytest.raises(MeasurementError):
        stage1_static(tmp_path, VDD18)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        stage1_static(tmp_path, VDD18)
