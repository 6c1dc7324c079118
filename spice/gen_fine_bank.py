"""Writes spice/fine_bank.spice: python3 spice/gen_fine_bank.py"""

from pathlib import Path

UNITS = 127
INNER_EVERY = 3


def on_inner(unit):
    return unit % INNER_EVERY == 1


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
        "* Unit k sits on the inner node when k is 1 modulo 3, and on the tap node otherwise.",
        "* The line feeds the segments' banks in other orders inside every group of three codes,",
        "* so that the inner units of one code are spread over the line (spice/line.spice).",
    ]
    for unit in range(UNITS):
        lines.append(f"X{unit} {'inner' if on_inner(unit) else 'node'} f{unit} fb{unit} vdd vss fine_unit")
    lines += [
        "",
        "* tap-node wire, estimated",
        "* Two rows of 64 units at a 1.4 um pitch make a 90 um spine in metal 2, about 13.5 fF",
        "* at 0.15 fF/um with its crossings of the code wires. The routes to the next segment,",
        "* the tap buffer and the detector pair add about 60 um, or 9 fF.",
        "Cwire node vss 22f",
        "",
        "* inner-node wire, the 42 inner units in one group beside the stage",
        "Cwire_inner inner vss 3f",
        ".ends",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("fine_bank.spice").write_text(netlist())
