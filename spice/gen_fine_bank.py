"""Writes spice/fine_bank.spice: python3 spice/gen_fine_bank.py"""

from pathlib import Path

UNITS = 127
GROUP = 5
INNER_PLACE = 2


def on_inner(unit):
    return unit % GROUP == INNER_PLACE


def wrap(tokens, width=98):
    lines, line = [], ""
    for token in tokens:
        if line and len(line) + len(token) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + token if line else token
    lines.append(line)
    return "\n".join(lines)


def netlist():
    true = [f"f{unit}" for unit in range(UNITS)]
    complement = [f"fb{unit}" for unit in range(UNITS)]
    lines = [
        "* fine_bank: 127 fine units on a tap node and its stage's inner node, thermometer coded",
        "* written by spice/gen_fine_bank.py",
        wrap([".subckt", "fine_bank", "node", "inner"] + true + complement + ["vdd", "vss"]),
        "",
        "* Unit k sits on the inner node when k is 2 modulo 5, and on the tap node otherwise.",
        "* That share balances the segment's rising and falling increments where it sits in the",
        "* line, the next turn NAND's response to the slower tap edge included. The line feeds the",
        "* segments' banks in rotated orders inside every group of five codes (spice/line.spice).",
    ]
    for unit in range(UNITS):
        lines.append(f"X{unit} {'inner' if on_inner(unit) else 'node'} f{unit} fb{unit} vdd vss fine_unit")
    lines += [
        "",
        "* tap-node wire, estimated",
        "* The 102 units on the node in two rows of 51 at a 1.4 um pitch make a 72 um spine in",
        "* metal 2, about 11 fF at 0.15 fF/um with its crossings of the code wires. The routes to",
        "* the next segment, the tap buffer and the detector pair add about 60 um, or 9 fF.",
        "Cwire node vss 20f",
        "",
        "* inner-node wire, the 25 inner units in one row of 35 um beside the stage",
        "Cwire_inner inner vss 5f",
        ".ends",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("fine_bank.spice").write_text(netlist())
