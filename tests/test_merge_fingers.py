import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
from merge_fingers import main, merge  # noqa: E402

FINGER = "sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=1"


def netlist(*devices):
    return [".subckt cell A B G VDD", *devices, "C1 A B 1f", ".ends cell"]


def test_parallel_fingers_become_one_device():
    merged = merge(netlist(f"X0 A G B VDD {FINGER}", f"X1 A G B VDD {FINGER}", f"X2 A G B VDD {FINGER}"))
    devices = [line for line in merged if line.startswith("XM")]
    assert devices == ["XM0 A G B VDD sky130_fd_pr__pfet_01v8_lvt w=30 ad=3 as=6 pd=12 ps=18 l=1 nf=3"]
    assert "C1 A B 1f" in merged


def test_a_finger_drawn_the_other_way_round_swaps_its_junctions():
    merged = merge(netlist(f"X0 A G B VDD {FINGER}", f"X1 B G A VDD {FINGER}"))
    devices = [line for line in merged if line.startswith("XM")]
    assert devices == ["XM0 A G B VDD sky130_fd_pr__pfet_01v8_lvt w=20 ad=3 as=3 pd=10 ps=10 l=1 nf=2"]


@pytest.mark.parametrize("other", [f"X1 A G B VDD {FINGER.replace('l=1', 'l=2')}", f"X1 A B B VDD {FINGER}"])
def test_fingers_that_differ_stay_apart(other):
    merged = merge(netlist(f"X0 A G B VDD {FINGER}", other))
    assert sum(line.startswith("XM") for line in merged) == 2


@pytest.mark.parametrize("bad", [f"X0 A G B VDD {FINGER} mult=2", "X0 A G B VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1"])
def test_a_device_that_is_not_one_sized_finger_fails(bad):
    with pytest.raises(ValueError):
        merge(netlist(bad))


def test_a_netlist_cut_short_or_without_transistors_fails(tmp_path):
    with pytest.raises(ValueError):
        merge(netlist(f"X0 A G B VDD {FINGER}")[:-1])
    source = tmp_path / "cell.spice"
    source.write_text("\n".join(netlist()) + "\n")
    assert main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")]) == 1
    assert main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) != 0


def test_a_merged_device_takes_its_schematic_name():
    schematic = [".subckt cell A B G VDD", f"XMP1 B G A VDD {FINGER}", f"XMP2 A G VDD VDD {FINGER}",
                 f"XMP3 A G VDD VDD {FINGER}", ".ends cell"]
    from merge_fingers import schematic_names
    names = schematic_names(schematic)
    merged = merge(netlist(f"X0 a g b vdd {FINGER}", f"X1 a g b vdd {FINGER}", f"X2 A G VDD VDD {FINGER}"), names)
    devices = sorted(line.split()[0] for line in merged if " nf=" in line)
    # XMP2 and XMP3 share their connection, so neither name can be given
    assert devices == ["XM1", "XMP1"]
