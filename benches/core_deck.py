"""Cells and code widths shared by the benches that run the whole dll_core."""

import re

LEAF_CELLS = [
    "rx", "line_gate", "tap_stage", "step_flop", "coarse_cell", "entry_cell", "fine_unit", "pd", "div8",
    "tap_buffer", "code_driver",
]
KIT_CELLS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__and2_1"]
LEVELS = ["fine_bank", "segment", "line", "dll_core"]

COARSE_BITS = 15
FINE_BITS = 127
CAPTURE_FLOPS = 8


def defined_subckts(path):
    names = set()
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match:
                names.add(match.group(1).lower())
    return names
