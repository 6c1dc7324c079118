"""Writes spice/line.spice: python3 spice/gen_line.py"""

from pathlib import Path

from gen_fine_bank import GROUP, UNITS, wrap

COARSE_BITS = 15
# bank order of segments 1 to 4; L0 and P0 take rotation 0 like segment 1
ROTATIONS = [0, 1, 2, 3]


def bank_wires(rotation):
    """Code wires in the order of a bank's units, rotated inside every whole group."""
    wires = []
    for unit in range(UNITS):
        base = unit - unit % GROUP
        if base + GROUP <= UNITS:
            unit = base + (unit % GROUP + rotation) % GROUP
        wires.append(unit)
    return [f"f{wire}" for wire in wires] + [f"fb{wire}" for wire in wires]


def netlist():
    coarse = [f"c{bit}" for bit in range(COARSE_BITS)]
    lines = [
        "* line: line gate, four segments and the tap-node loads",
        "* written by spice/gen_line.py",
        wrap([".subckt", "line", "ref", "step", "run", "trial", "l0", "l1", "l2", "l3", "l4"] + coarse
             + bank_wires(0) + ["vpwr", "vgnd"]),
        "* The supplies are called vpwr and vgnd inside, because ngspice rewrites a node",
        "* named like a parameter (vdd) when it sits past about 390 characters of a long",
        "* instance line. Connect them from a node that is not named vdd for the same reason.",
        "",
        "Xgate ref step run trial l0 l0_inner vpwr vgnd line_gate",
        wrap(["Xbank0", "l0", "l0_inner"] + bank_wires(0) + ["vpwr", "vgnd", "fine_bank"]),
        "",
        "* segments",
        "* Segment k takes its bank's wires rotated by k - 1 inside every group of five codes, so",
        "* one code step adds at most one inner unit over the four segments (spice/gen_fine_bank.py).",
    ]
    for index, rotation in enumerate(ROTATIONS):
        lines.append(wrap([f"Xseg{index + 1}", f"l{index}", f"l{index + 1}"] + coarse + bank_wires(rotation)
                          + ["vpwr", "vgnd", "segment"]))
    lines += [
        "",
        "* dummy segment input on l4",
        "Xcell_dummy l4 c0 vpwr cell_dummy_fwd cell_dummy_ret vpwr vgnd entry_cell",
        "",
        "* dummy detector inputs, clk and d on the same node",
    ]
    lines += [f"Xpd_dummy{tap} l{tap} l{tap} pd_dummy{tap} vpwr vgnd pd" for tap in range(4)]
    lines += ["", "* dummy tap buffers where no clock is taken"]
    lines += [f"Xbuf_dummy{tap} l{tap} buf_dummy{tap} vpwr vgnd tap_buffer" for tap in range(2, 5)]
    lines += [".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("line.spice").write_text(netlist())
