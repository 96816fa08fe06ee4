import pytest

from hodrel_meas import MeasurementError
from hodrel_meas.benches import stage1_static
from synth import VDD18, op_file

GATES = {"p1": 1.8, "p1b": 0.0, "p2": 0.0, "p2b": 1.8, "ph": 0.0}


def static_files(folder, vin, vo1, gates=GATES):
    op_file(folder / "gates.dat", gates)
    op_file(folder / "static_op.dat", {"vin": vin, "vo1": vo1}, scale=("vdd", 1.8))
    return folder


@pytest.mark.parametrize("vin, offset_mv", [(-1e-3, 1.0), (2e-3, -2.0)])
def test_the_offset_is_minus_the_nulling_input(tmp_path, vin, offset_mv):
    figures = stage1_static(static_files(tmp_path, vin, 4e-6), VDD18)
    assert figures["core_offset_mv"] == pytest.approx(offset_mv, rel=1e-6)


@pytest.mark.parametrize("vo1", [0.2, -0.2])
def test_an_output_the_servo_did_not_null_fails(tmp_path, vo1):
    with pytest.raises(MeasurementError, match="linear range"):
        stage1_static(static_files(tmp_path, -1e-3, vo1), VDD18)


def test_a_gate_off_its_rail_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not at a rail"):
        stage1_static(static_files(tmp_path, -1e-3, 0.0, {**GATES, "ph": 0.9}), VDD18)


def test_a_missing_vector_fails(tmp_path):
    static_files(tmp_path, -1e-3, 0.0)
    op_file(tmp_path / "static_op.dat", {"vin": -1e-3}, scale=("vdd", 1.8))
    with pytest.raises(MeasurementError, match="vo1"):
        stage1_static(tmp_path, VDD18)


def test_a_missing_or_garbled_file_fails(tmp_path):
    static_files(tmp_path, -1e-3, 0.0)
    path = tmp_path / "static_op.dat"
    path.write_text("garbled\n")
    with pytest.raises(MeasurementError):
        stage1_static(tmp_path, VDD18)
    path.unlink()
    with pytest.raises(MeasurementError):
        stage1_static(tmp_path, VDD18)
