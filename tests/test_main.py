import os
import subprocess
import sys
from pathlib import Path

import pytest

from hodrel_meas import __main__ as entry
from synth import clocked, step_file

ROOT = Path(__file__).parent.parent


def step_folder(folder):
    step_file(folder / "step_rs75k.dat", 1980.0)
    step_file(folder / "step_rs0.dat", 2000.0)
    step_file(folder / "step_o1.dat", 495.0)
    return clocked(folder)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_good_folder_prints_every_figure(tmp_path, capsys):
    assert entry.main(["step"], {"SIGNOFF_DIR": str(step_folder(tmp_path)), "SIGNOFF_VDD": "1.8"}) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == pytest.approx({"gain": 1980.0, "gain0": 2000.0, "gain_loss_pct": 1.0,
                                "stage1_gain": 495.0, "filter_gain": 4.0,
                                "clock_errors": 0.0}, rel=1e-3)


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_DIR": ""}, {"SIGNOFF_DIR": "/nonexistent/hodrel"}])
def test_missing_folder_fails_silently_on_stdout(environ, capsys):
    assert entry.main(["step"], environ) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_one_bad_file_prints_no_figure(tmp_path, capsys):
    step_folder(tmp_path)
    path = tmp_path / "step_rs0.dat"
    path.write_text(path.read_text()[:-40])
    assert entry.main(["step"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "step_rs0.dat" in captured.err


def test_figure_that_is_not_finite_prints_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(entry.BENCHES, "step", lambda folder, environ: {"gain": 2000.0, "gain0": float("nan")})
    assert entry.main(["step"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("argv", [[], ["nokit"], ["step", "idle"]])
def test_bad_arguments_fail(argv, capsys):
    assert entry.main(argv, {"SIGNOFF_DIR": "."}) == 1
    assert capsys.readouterr().out == ""


def run_module(folder):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    if folder is not None:
        environ["SIGNOFF_DIR"] = str(folder)
        environ["SIGNOFF_VDD"] = "1.8"
    return subprocess.run([sys.executable, "-m", "hodrel_meas", "step"], cwd=ROOT, env=environ,
                          capture_output=True, text=True, timeout=60)


def test_module_run_end_to_end(tmp_path):
    result = run_module(step_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain"] == pytest.approx(1980.0, rel=1e-3)


def test_module_run_without_a_folder_exits_1():
    result = run_module(None)
    assert (result.returncode, result.stdout) == (1, "")


def test_an_unmeasured_figure_is_left_out_and_named(tmp_path, capsys):
    from test_loops import FREQUENCY, loops_folder
    from synth import loop_file, two_pole
    loops_folder(tmp_path)
    loop_file(tmp_path / "loops_cmfb.dat", FREQUENCY, -two_pole(FREQUENCY, 300.0, 1e3, 1e6))
    assert entry.main(["loops"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 0
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert set(printed) == {"buf_pm_deg", "main_pm_deg", "main_dc_db", "cmpar_gain", "fcm_pm_deg",
                            "fb_end_pm_deg", "fb_boost_pm_deg"}
    assert "cmfb_pm_deg not measured" in captured.err


def test_a_bench_with_no_figure_measured_fails(tmp_path, capsys):
    from test_loops import loops_folder
    loops_folder(tmp_path)
    for path in tmp_path.glob("loops_*.dat"):
        path.write_text(" frequency lr li\n")
    assert entry.main(["loops"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert capsys.readouterr().out == ""
