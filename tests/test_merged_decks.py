import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_fine_bank  # noqa: E402
import line_deck  # noqa: E402
import line_segment  # noqa: E402
import quarter_reduce as reduce  # noqa: E402


def sources(deck):
    """Node and corner points of every PWL source of a deck."""
    found = {}
    for match in re.finditer(r"^V\w+ (\w+) 0 pwl\(\n((?:\+.*\n)+)", deck, re.M):
        words = [word for word in match.group(2).split() if word not in ("+", ")")]
        found[match.group(1)] = list(zip(words[0::2], words[1::2]))
    return found


def units(deck):
    """(wire, count) of every unit of every bank: a drawn unit counts 1, a merged group its m."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[-1] == "fine_unit":
            found.append((words[2], 1))
        elif words and words[0].endswith("_SN") and "mult=" in line:
            found.append((words[2], int(words[-1][5:])))
    return found


def test_labels_join_one_waveform_and_class():
    classes = {wire: wire % 2 for wire in range(127)}
    labels = reduce.waveform_labels(lambda wire: wire < 10, classes, drawn={4})
    assert labels[4] is None
    assert labels[0] == labels[2] == labels[6] == "g0"
    assert labels[1] == labels[3] == "g1"
    assert labels[10] == labels[126] == "g10" and labels[11] == "g11"
    # a wire alone in its group is drawn
    lonely = reduce.waveform_labels(lambda wire: wire == 5, classes)
    assert lonely[5] is None and lonely[7] == "g1"


def test_grouped_drivers_scale_with_the_group():
    labels = {wire: None for wire in range(127)}
    labels.update({wire: "g4" for wire in (4, 9, 14)})
    lines = reduce.grouped_drivers(labels)
    assert "Cwire_f_g4 f_g4 0 30f" in lines and "Cwire_fb_g4 fb_g4 0 30f" in lines
    drivers = [line for line in lines if line.startswith("Xdrive_g4_")]
    assert len(drivers) == 4 and all(line.endswith("m=3 mult=3") for line in drivers)
    assert not any(line.startswith("V") for line in lines)


def test_wrong_bank_count_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.bank_classes([["node", "inner"] + [f"f{i}" for i in range(126)]])


@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_merged_line_keeps_every_unit_and_waveform(corner):
    deck = line_deck.deck(corner=corner, merged=True)
    plan = line_deck.Plan(line_deck.SIGNOFF_FINE_CODES, True, corner)
    labels = line_deck.merged_labels(plan)

    # six banks (L0, four segments, P0), 127 units each
    found = units(deck)
    assert sum(count for _, count in found) == 6 * 127
    for wire in range(127):
        node = f"f{wire}" if labels[wire] is None else f"f_{labels[wire]}"
        assert sum(count for name, count in found if name == node) >= 6

    # the wires the measurement reads are drawn, and the three middle groups of the
    # schedule are merged
    assert all(labels[unit] is None for unit in line_deck.saved_fine_wires(plan.fine_codes))
    assert labels[4] == labels[9] == "g4" and labels[67] == labels[122] == "g67"
    assert labels[4] != labels[5]

    # a merged wire's source follows its lowest member, which switches with every other one
    points = sources(deck)
    full = sources(line_deck.deck(corner=corner))
    for label, members in reduce.label_members(labels).items():
        assert points[f"fine_{label}"] == full[f"fn{members[0]}"]
        assert all(full[f"fn{unit}"] == full[f"fn{members[0]}"] for unit in members)

    # every code wire is driven by a driver, never by a source
    assert not any(re.fullmatch(r"fb?(\d+|_g\d+)", node) for node in points)
    assert all(re.fullmatch(r"fn\d+|fine_g\d+|cn\d+|ref_src", node) for node in points)
    cells = [line for line in deck.splitlines() if line.startswith("Xseg1_") and "coarse_cell" in line.split()]
    assert len(cells) == max(line_deck.FINE_SWEEP_COARSE[corner] + 1, 2)


def test_merged_line_needs_a_corner():
    with pytest.raises(ValueError):
        line_deck.deck(merged=True)


def test_line_segment_bank_is_static():
    deck = line_segment.deck("tt", merged=True)
    assert sum(count for _, count in units(deck)) == 2 * 127
    assert "Xseg_bank_unit0 l1 f0 fb0 vpwr 0 fine_unit" in deck
    # coarse 0 to 15 keeps every cell
    assert sum(1 for line in deck.splitlines() if line.startswith("Xseg_") and "coarse_cell" in line.split()) == 15


def test_segment_lock_deck_is_written_merged():
    plan = gen_fine_bank.Plan("segment_lock")
    deck = gen_fine_bank.deck(plan)
    assert deck == (ROOT / "benches" / "segment_lock.sp").read_text()
    assert sum(count for _, count in units(deck)) == 2 * 127
    labels = gen_fine_bank.merged_labels(plan.changes(), set(gen_fine_bank.saved_fine_wires(plan.codes)))
    assert all(labels[unit] is None for unit in gen_fine_bank.saved_fine_wires(plan.codes))
    assert labels[4] == labels[18] == "g4" and labels[7] == "g7" and labels[66] == labels[104] == "g66"
    cells = [line for line in deck.splitlines() if line.startswith("Xseg_") and "coarse_cell" in line.split()]
    assert len(cells) == 4


@pytest.fixture
def crossed_bank(tmp_path, monkeypatch):
    """A copy of spice/ with unit 65 of the bank on crossed wires, as the fault of the fine unit puts it."""
    for path in (ROOT / "spice").glob("*.spice"):
        (tmp_path / path.name).write_text(path.read_text())
    bank = tmp_path / "fine_bank.spice"
    text = bank.read_text()
    assert "X65 node f65 fb65 vdd vss fine_unit" in text
    bank.write_text(text.replace("X65 node f65 fb65 vdd vss fine_unit", "X65 node fb65 f65 vdd vss fine_unit"))
    monkeypatch.setattr(reduce, "SPICE", tmp_path)


def test_fine_bank_deck_follows_a_crossed_unit(crossed_bank):
    deck = gen_fine_bank.deck(gen_fine_bank.Plan("fine_bank"))
    assert "Xseg_bank_unit65 l1 fb65 f65 vpwr 0 fine_unit" in deck
    assert "Xbank_l0_unit65 l0 fb65 f65 vpwr 0 fine_unit" in deck
    assert sum(count for _, count in units(deck)) == 2 * 127


def test_crossed_unit_is_never_merged(crossed_bank):
    labels = {wire: None for wire in range(127)}
    labels.update({60: "g60", 65: "g60"})
    with pytest.raises(reduce.ReduceError):
        reduce.grouped_bank(["node", "inner"] + [f"f{i}" for i in range(127)] + [f"fb{i}" for i in range(127)]
                            + ["vpwr", "0"], "bank_", labels)
    with pytest.raises(reduce.ReduceError):
        reduce.reduced_bank(["node", "inner"] + [f"f{i}" for i in range(127)] + [f"fb{i}" for i in range(127)]
                            + ["vpwr", "0"], "bank_", 0, 127)


def test_fine_bank_bench_without_its_environment_fails(monkeypatch, capsys):
    import fine_bank
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert fine_bank.main([]) != 0
    assert " = " not in capsys.readouterr().out
