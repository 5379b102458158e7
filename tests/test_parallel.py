# ==============================================================================
# test_parallel.py   merging of identical parallel transistors
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from parallel import NetlistError, merged  # noqa: E402

FINGER = "sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_four_fingers_become_one_instance_of_four():
    text = ".subckt a d g s b\n" + "".join(f"X{i} d g s b {FINGER}\n" for i in range(4)) + ".ends a\n"
    result, removed = merged(text)
    assert removed == 3
    assert devices(result) == [f"X0 d g s b {FINGER} m=4"]


def test_swapped_finger_with_swapped_areas_is_merged():
    swapped = "sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15"
    text = f".subckt a d g s b\nX0 d g s b {FINGER}\nX1 s g d b {swapped}\n.ends a\n"
    result, removed = merged(text)
    assert removed == 1
    assert devices(result) == [f"X0 d g s b {FINGER} m=2"]


def test_swapped_finger_with_unswapped_areas_is_kept():
    text = f".subckt a d g s b\nX0 d g s b {FINGER}\nX1 s g d b {FINGER}\n.ends a\n"
    result, removed = merged(text)
    assert removed == 0
    assert len(devices(result)) == 2


@pytest.mark.parametrize("other", [
    f"X1 d g2 s b {FINGER}",
    f"X1 d g s b {FINGER.replace('w=2', 'w=1')}",
    f"X1 d g s b {FINGER.replace('nfet', 'pfet')}",
    f"X1 d g s vdd {FINGER}",
])
def test_fingers_that_differ_are_kept(other):
    text = f".subckt a d g s b\nX0 d g s b {FINGER}\n{other}\n.ends a\n"
    result, removed = merged(text)
    assert removed == 0
    assert len(devices(result)) == 2


def test_fingers_of_two_subcircuits_are_kept():
    text = f".subckt a d g s b\nX0 d g s b {FINGER}\n.ends a\n.subckt c d g s b\nX0 d g s b {FINGER}\n.ends c\n"
    result, removed = merged(text)
    assert removed == 0
    assert len(devices(result)) == 2


def test_instances_with_a_multiplier_and_resistors_are_kept():
    resistor = "X0 a b vss sky130_fd_pr__res_high_po_0p35 l=38.5"
    text = (f".subckt a d g s b\nX0 d g s b {FINGER} m=2\nX1 d g s b {FINGER} m=2\n"
            f"{resistor}\n{resistor.replace('X0', 'X9')}\n.ends a\n")
    result, removed = merged(text)
    assert removed == 0
    assert len(devices(result)) == 4


def test_schematic_lines_with_expressions_are_kept():
    line = "XM1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1"
    text = f".subckt a d g s b\n{line}\n{line.replace('XM1', 'XM2')}\n.ends a\n"
    result, removed = merged(text)
    assert removed == 0
    assert len([row for row in result.splitlines() if row.startswith("XM")]) == 2


def test_order_of_the_other_lines_is_kept():
    text = f".subckt a d g s b\nC0 d 0 1f\nX0 d g s b {FINGER}\nC1 s 0 2f\nX1 d g s b {FINGER}\n.ends a\n"
    result, _ = merged(text)
    assert result.splitlines() == [".subckt a d g s b", "C0 d 0 1f", f"X0 d g s b {FINGER} m=2", "C1 s 0 2f",
                                   ".ends a"]


@pytest.mark.parametrize("text", [
    f".subckt a d g s b\nX0 d g s b {FINGER}\n",
    f".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l\n.ends a\n",
    f".subckt a d g s b\nX0 d g s b {FINGER}\n+ nf=1\n.ends a\n",
    f".ends a\n",
    f".subckt a d g s b\n.subckt c d\n.ends c\n.ends a\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        merged(text)


def lane_module():
    import lane
    return lane


@pytest.mark.parametrize("switch, merged_copy", [("0", True), ("1", False)])
def test_lane_merges_only_without_mismatch(tmp_path, switch, merged_copy):
    lane = lane_module()
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a d g s b\n" + "".join(f"X{i} d g s b {FINGER}\n" for i in range(3)) + ".ends a\n")
    path = lane.merged_netlist({"header": header, "netlist": netlist}, tmp_path)
    assert (path != netlist) == merged_copy
    assert len(devices(path.read_text())) == (1 if merged_copy else 3)


def test_lane_keeps_the_netlist_when_the_header_says_nothing(tmp_path):
    lane = lane_module()
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt a d g s b\nX0 d g s b {FINGER}\n.ends a\n")
    assert lane.merged_netlist({"header": header, "netlist": netlist}, tmp_path) == netlist
