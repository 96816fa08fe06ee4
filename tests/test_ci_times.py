import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import ci_times  # noqa: E402


def make_run(root, config, bench, run, start, stop):
    folder = Path(root) / config / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "post.log").write_text("figures\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "post.log", (stop, stop))


def test_run_times_and_totals(tmp_path):
    make_run(tmp_path, "hodrel", "step", "tt", 1000.0, 1300.0)
    make_run(tmp_path, "hodrel", "step", "ff_hot", 1000.0, 1060.0)
    make_run(tmp_path, "hodrel", "noise", "tt", 1000.0, 1030.0)
    table = ci_times.collect(tmp_path)
    assert sorted((bench, run, seconds) for _, bench, run, seconds in table) == [
        ("noise", "tt", 30.0), ("step", "ff_hot", 60.0), ("step", "tt", 300.0)]
    text = ci_times.report(table)
    rows = [line.split() for line in text.splitlines()]
    assert ["hodrel", "step", "2", "6.0"] in rows
    assert ["hodrel", "noise", "1", "0.5"] in rows
    assert ["all", "3", "6.5"] in rows


def test_an_empty_tree_fails(tmp_path):
    assert ci_times.main(["ci_times", str(tmp_path)]) == 1


def test_a_run_without_its_deck_fails(tmp_path):
    folder = tmp_path / "hodrel" / "spec" / "step" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("figures\n")
    with pytest.raises(ValueError, match="no run.sp"):
        ci_times.run_seconds(folder)
