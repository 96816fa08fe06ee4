import numpy as np
import pytest

from hodrel_meas import MeasurementError
from hodrel_meas.benches import check_gates
from hodrel_meas.wrdata import read_table, read_values, read_wrdata
from synth import CASES, write_wrdata

TRAN = (CASES / "ngspice_tran.dat").read_text()


def edited(tmp_path, text, name="case.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def replace_row(text, index, row):
    lines = text.splitlines(keepends=True)
    lines[index] = row
    return "".join(lines)


# real ngspice output

def test_tran_file_reads_whole():
    table = read_table(CASES / "ngspice_tran.dat", "time", ["vin", "vout"])
    assert table.data.shape == (74, 3)
    assert table.scale[-1] == pytest.approx(4e-6)
    assert table["vin"][-1] == pytest.approx(1.0)
    assert table["vout"][-1] == pytest.approx(5.05348288e-02)


def test_split_ac_file_reads_as_real_columns():
    table = read_table(CASES / "ngspice_ac_split.dat", "frequency", ["lr", "li"])
    assert table.scale[0] == pytest.approx(1e3)
    assert table["li"][0] == pytest.approx(-6.27039071e-03)


def test_complex_ac_file_is_refused_with_a_hint():
    with pytest.raises(MeasurementError, match="complex vector"):
        read_table(CASES / "ngspice_ac_complex.dat", "frequency", ["lr", "li"])


def test_op_values_leave_out_the_scale_column():
    assert read_values(CASES / "ngspice_op_gates.dat") == [("g1", 1.8), ("g2", 1.79820180)]


def test_op_scale_at_mid_rail_is_not_taken_for_a_gate():
    path = CASES / "ngspice_op_mid_scale.dat"
    assert [name for name, _ in read_values(path)] == ["p1", "p1b"]
    check_gates(path, 1.8)


def test_column_of_the_wrong_name_fails():
    with pytest.raises(MeasurementError, match="does not match"):
        read_table(CASES / "ngspice_tran.dat", "time", ["vout", "vin"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="does not match"):
        read_table(CASES / "ngspice_tran.dat", "time", ["vin", "vout", "vo1"])


def test_wrong_scale_fails():
    with pytest.raises(MeasurementError, match="does not match"):
        read_table(CASES / "ngspice_ac_split.dat", "time", ["lr", "li"])


# broken files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file_fails(tmp_path, text):
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(edited(tmp_path, text))


def test_header_without_rows_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(edited(tmp_path, TRAN.splitlines(keepends=True)[0]))


def test_file_without_header_fails(tmp_path):
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(edited(tmp_path, "".join(TRAN.splitlines(keepends=True)[1:])))


def test_unreadable_bytes_fail(tmp_path):
    path = tmp_path / "case.dat"
    path.write_bytes(TRAN.encode()[:200] + b"\xff\xfe\n")
    with pytest.raises(MeasurementError, match="cannot be read"):
        read_wrdata(path)


@pytest.mark.parametrize("row, message", [
    (" 1.00000000e-06  1.00000000e+00 \n", "2 fields"),
    (" 1.00000000e-06  1.00000000e+00  5.0e-02  1.0e+00 \n", "4 fields"),
    (" 1.00000000e-06  1.0000x000e+00  5.05348288e-02 \n", "not a number"),
    (" 1.00000000e-06  1.00000000  5.05348288e-02 \n", "not a number"),
    (" 1.00000000e-06  1_0.000000e+00  5.05348288e-02 \n", "not a number"),
    (" 1.00000000e-06  nan  5.05348288e-02 \n", "NaN"),
    (" 1.00000000e-06  -nan  5.05348288e-02 \n", "NaN"),
    (" 1.00000000e-06  inf  5.05348288e-02 \n", "NaN or infinity"),
])
def test_garbled_row_fails(tmp_path, row, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(edited(tmp_path, replace_row(TRAN, 20, row)))


def test_last_line_cut_inside_a_number_fails(tmp_path):
    with pytest.raises(MeasurementError, match="truncated"):
        read_wrdata(edited(tmp_path, TRAN.rstrip("\n")[:-6]))


def test_last_line_cut_at_a_field_boundary_fails(tmp_path):
    text = TRAN.rstrip("\n")
    with pytest.raises(MeasurementError, match="2 fields"):
        read_wrdata(edited(tmp_path, text[:text.rindex("  ")] + "\n"))


def test_time_running_backwards_fails(tmp_path):
    lines = TRAN.splitlines(keepends=True)
    lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(MeasurementError, match="time does not increase"):
        read_table(edited(tmp_path, "".join(lines)), "time", ["vin", "vout"])


def test_time_that_stands_still_fails(tmp_path):
    write_wrdata(tmp_path / "case.dat", ["time", "vin", "vout"], [np.full(5, 1e-6), np.zeros(5), np.ones(5)])
    with pytest.raises(MeasurementError, match="time does not increase"):
        read_table(tmp_path / "case.dat", "time", ["vin", "vout"])


@pytest.mark.parametrize("frequency", [[1e3, 1e4, 1e4, 1e5], [1e5, 1e4, 1e3, 1e2], [0.0, 1e3, 1e4, 1e5]])
def test_bad_frequency_axis_fails(tmp_path, frequency):
    write_wrdata(tmp_path / "case.dat", ["frequency", "lr", "li"], [np.array(frequency), np.ones(4), np.ones(4)])
    with pytest.raises(MeasurementError, match="not positive and increasing"):
        read_table(tmp_path / "case.dat", "frequency", ["lr", "li"])


def test_too_few_rows_fail(tmp_path):
    lines = TRAN.splitlines(keepends=True)
    with pytest.raises(MeasurementError, match="1 rows"):
        read_table(edited(tmp_path, "".join(lines[:2])), "time", ["vin", "vout"])


def test_op_file_with_two_rows_fails(tmp_path):
    with pytest.raises(MeasurementError, match="2 rows"):
        read_values(edited(tmp_path, "".join(TRAN.splitlines(keepends=True)[:3])))


def test_op_file_with_only_the_scale_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no vector"):
        read_values(edited(tmp_path, " n1\n 9.00000000e-01 \n"))
