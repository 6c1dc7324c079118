import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import quarter_reduce as reduce  # noqa: E402

WIRES = [f"f{i}" for i in range(127)]
BARS = [f"fb{i}" for i in range(127)]
LINE_NODES = (["ref", "step", "run", "trial", "l0", "l1", "l2", "l3", "l4"] + [f"c{i}" for i in range(15)]
              + WIRES + BARS + ["vpwr", "0"])


def merged_counts(lines):
    counts = {}
    for line in lines:
        words = line.split()
        if words[-1].startswith("mult=") and words[0].endswith("_SN"):
            counts[words[1], words[2]] = counts.get((words[1], words[2]), 0) + int(words[-1][5:])
    return counts


def test_wire_classes_follow_the_rotation():
    classes = reduce.wire_classes()
    # wires five codes apart reach the same side of every bank, and 125 and 126 sit on the tap
    # node everywhere, as the wires of class 1 do
    assert all(classes[wire] == classes[wire % 5] for wire in range(125))
    assert len(set(classes[wire] for wire in range(5))) == 5
    assert classes[125] == classes[126] == classes[1]


def test_bank_keeps_every_unit_on_its_side():
    lines, counts = reduce.reduced_bank(["tap", "inner"] + WIRES + BARS + ["vpwr", "0"], "bank_", 30, 45)
    drawn = [line for line in lines if line.endswith("fine_unit")]
    assert len(drawn) == 15
    assert sum(1 for line in drawn if line.split()[1] == "inner") == 3
    assert "Xbank_unit32 inner f32 fb32 vpwr 0 fine_unit" in lines
    assert "Cbank_wire tap 0 20f" in lines

    # one unit in five sits on the inner node, below and above the window
    on_inner = sum(n for (label, side), n in counts.items() if label.startswith("on") and side == "inner")
    off_inner = sum(n for (label, side), n in counts.items() if label.startswith("off") and side == "inner")
    assert (on_inner, off_inner) == (6, 16)
    assert sum(counts.values()) == 112
    merged = merged_counts(lines)
    assert sum(n for (node, _), n in merged.items() if node == "inner") == 22
    assert merged["inner", "f_on2"] == 6 and merged["tap", "f_on0"] == 6


def test_merged_devices_scale_mismatch_and_size_alike():
    lines, _ = reduce.reduced_bank(["tap", "inner"] + WIRES + BARS + ["vpwr", "0"], "bank_", 30, 45)
    merged = [line for line in lines if "mult=" in line]
    assert len(merged) == 3 * 10
    for line in merged:
        m = [word for word in line.split() if word.startswith("m=")][0][2:]
        assert line.split()[-1] == f"mult={m}"
        assert "w=0.42" in line


def test_rotated_segments_merge_the_same_units():
    lines, counts = reduce.reduced_line(LINE_NODES, 30, 50, 3)
    # every bank of the line has 127 units, whatever the rotation of its wires
    for name, bank in counts.items():
        drawn = sum(1 for line in lines if line.startswith(f"X{name[1:]}_") and line.endswith("fine_unit"))
        assert drawn + sum(bank.values()) == 127, name
    # segment 2 takes f3 on its inner position 2
    assert "Xseg2_bank_unit32 seg2_inner f33 fb33 vpwr 0 fine_unit" in lines
    assert "Xseg4_bank_unit32 seg4_inner f30 fb30 vpwr 0 fine_unit" in lines


def test_coarse_chain_ends_at_the_last_cell():
    lines, _ = reduce.reduced_line(LINE_NODES, 30, 50, 2)
    cells = [line for line in lines if line.startswith("Xseg1_") and line.split()[-1].startswith(("coarse", "entry"))
             or line.startswith("Xseg1_") and "coarse_cell" in line]
    names = sorted({line.split()[0] for line in cells})
    assert names == ["Xseg1_0", "Xseg1_1", "Xseg1_2"]
    last = [line for line in lines if line.startswith("Xseg1_2 ")][0]
    assert last.split()[3] == "vpwr"
    assert not any(line.startswith("Cseg1_r3 ") for line in lines)
    assert any(line.startswith("Cseg1_f3 ") for line in lines)


def test_merged_drivers_carry_the_wire_load():
    lines = reduce.merged_drivers(30, 50)
    # 30 wires below the window in five classes, 77 above it with 125 and 126 in class 1
    assert "Cwire_f_on0 f_on0 0 60f" in lines and "Cwire_fb_off1 fb_off1 0 170f" in lines
    assert "Vfine_on3 fine_on3 0 {vdd}" in lines and "Vfine_off4 fine_off4 0 0" in lines
    assert sum(1 for line in lines if line.startswith("Xdrive_on2_")) == 4
    assert all(line.endswith("m=6 mult=6") for line in lines if line.startswith("Xdrive_on2_"))


def test_window_around_the_start():
    assert reduce.window(36, 24) == (25, 49)
    assert reduce.window(87, 20) == (78, 98)
    assert reduce.window(3, 24) == (0, 24)
    assert reduce.window(126, 24) == (103, 127)
    with pytest.raises(reduce.ReduceError):
        reduce.window(40, 1)


def test_bad_window_and_nodes_fail():
    with pytest.raises(reduce.ReduceError):
        reduce.reduced_line(LINE_NODES, 50, 30, 3)
    with pytest.raises(reduce.ReduceError):
        reduce.reduced_line(LINE_NODES[:-1], 30, 50, 3)
    with pytest.raises(reduce.ReduceError):
        reduce.reduced_bank(["tap", "inner"] + WIRES + BARS, "bank_", 30, 45)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text("+ f0 f1\n.subckt fine_bank node\n.ends\n")
    with pytest.raises(reduce.ReduceError):
        reduce.logical_lines(path)
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(reduce.ReduceError):
        reduce.read_subckt(path, "fine_bank")
