import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_reduce  # noqa: E402
import quarter_reduce  # noqa: E402


def subckt_ports(text):
    lines = []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            lines.append(line)
        elif lines and line.startswith("+") and len(lines) == 1 and not any(l.startswith("X") for l in lines[1:]):
            lines[-1] += " " + line[1:]
        elif lines:
            break
    return lines[0].split()[2:]


def test_reduced_core_keeps_the_ports_of_the_full_core():
    text, _ = core_reduce.reduced_core(core_reduce.Drawn(25, 49, 2))
    full, _ = quarter_reduce.read_subckt(core_reduce.CORE, "dll_core")
    assert subckt_ports(text) == full
    assert text.rstrip().endswith(".ends dll_core")


def test_reduced_core_draws_only_the_window():
    text, counts = core_reduce.reduced_core(core_reduce.Drawn(25, 49, 2))
    drivers = re.findall(r"^Xdrive_f(\d+) ", text, re.MULTILINE)
    assert sorted(int(wire) for wire in drivers) == list(range(25, 49))
    assert len(re.findall(r"^Xdrive_c\d+ ", text, re.MULTILINE)) == 15
    assert "Cwire_f24 " not in text and "Cwire_f25 " in text and "Cwire_fb48 " in text and "Cwire_fb49 " not in text

    # five segments' and banks' units outside the window: 103 a bank
    assert sum(sum(part.values()) for part in counts["line"].values()) == 5 * 103
    assert sum(counts["Xbank_p0"].values()) == 103

    # coarse cells 0 to 2 of each segment, none past them
    assert re.search(r"^Xseg1_2 .* coarse_cell", text, re.MULTILINE)
    assert not re.search(r"^Xseg1_3 ", text, re.MULTILINE)


def test_merged_wires_are_held_at_their_level():
    text, _ = core_reduce.reduced_core(core_reduce.Drawn(25, 49, 2))
    levels = dict(re.findall(r"^Vfine_(\w+) fine_\w+ 0 (\S+)$", text, re.MULTILINE))
    assert levels and all(value == ("{vdd}" if label.startswith("on") else "0") for label, value in levels.items())
    assert {label[:2] for label in levels} == {"on", "of"}


def test_reduced_core_is_much_smaller():
    full_text = "\n".join(quarter_reduce.logical_lines(core_reduce.CORE))
    text, _ = core_reduce.reduced_core(core_reduce.Drawn(25, 49, 2))
    assert len(re.findall(r"^Xdrive_f", text, re.MULTILINE)) * 5 < len(re.findall(r"^Xdrive_f", full_text, re.MULTILINE))


def test_window_around_a_start():
    drawn = core_reduce.around([(1, 36)], 24, margin=0)
    assert (drawn.low, drawn.high, drawn.last_cell, drawn.top) == (25, 49, 2, 1)
    assert drawn.holds(1, 25) and drawn.holds(0, 49) and drawn.holds(1, 36)
    assert not drawn.holds(2, 36) and not drawn.holds(1, 24) and not drawn.holds(1, 50)


def test_window_at_the_fine_ends_stays_in_range():
    low_end = core_reduce.around([(0, 1)], 24, margin=0)
    high_end = core_reduce.around([(0, 126)], 24, margin=0)
    assert (low_end.low, low_end.high) == (0, 24)
    assert (high_end.low, high_end.high) == (103, 127)


@pytest.mark.parametrize("arguments", [(30, 30, 2), (-1, 20, 2), (10, 128, 2), (10, 20, 0), (10, 20, 16)])
def test_bad_windows_fail(arguments):
    with pytest.raises(core_reduce.ReduceError):
        core_reduce.Drawn(*arguments)


def test_codes_too_far_apart_for_the_window_fail():
    with pytest.raises(core_reduce.ReduceError):
        core_reduce.around([(1, 10), (1, 40)], 24)
    with pytest.raises(core_reduce.ReduceError):
        core_reduce.around([], 24)
