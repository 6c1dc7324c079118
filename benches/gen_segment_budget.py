"""Writes the segment budget decks: python3 benches/gen_segment_budget.py

benches/segment_budget.sp          the cells as they are
benches/segment_budget_nobank.sp   the banks on L0 and L1 without their 127 units
benches/segment_budget_nowire.sp   the banks without the 20 fF of tap-node wire
"""

from pathlib import Path

from line_deck import bus, wrap

ROOT = Path(__file__).resolve().parent.parent
FINE_BITS = 127
COARSE_BITS = 15

# clock cycles of the transient; the first one is not timed
CYCLES = 4
PERIOD = 1.6e-9
EDGE = 50e-12
START = 0.1e-9
# the run stops as the next cycle's reference edge starts
STOP = START + CYCLES * PERIOD
WAVES = "segment_waves.txt"

# columns of the waveform file, in the order of the edge through the segment
NODES = ["v(l0)", "v(xseg.x0.turn)", "v(xseg.ret0)", "v(xseg.inner)", "v(l1)"]

VARIANTS = {
    "": "the cells as they are",
    "nobank": "both banks without their units, wire estimates kept",
    "nowire": "both banks without the tap-node wire",
}


def bank_variant(variant, text):
    """fine_bank of spice/fine_bank.spice with its units or its tap-node wire left out."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines[0].startswith(".subckt fine_bank ") or lines[-1].strip() != ".ends":
        raise ValueError("spice/fine_bank.spice does not hold one fine_bank subcircuit")
    if variant == "nobank":
        dropped = [line for line in lines if line.split()[-1] == "fine_unit"]
        if len(dropped) != FINE_BITS:
            raise ValueError(f"spice/fine_bank.spice has {len(dropped)} fine_unit lines, not {FINE_BITS}")
    else:
        dropped = [line for line in lines if line.split()[:3] == ["Cwire", "node", "vss"]]
        if len(dropped) != 1:
            raise ValueError("spice/fine_bank.spice has no single Cwire on the tap node")
    kept = [line for line in lines if line not in dropped]
    heading = {"nobank": "* fine_bank without its units, written by benches/gen_segment_budget.py",
               "nowire": "* fine_bank without its tap-node wire, written by benches/gen_segment_budget.py"}
    return heading[variant] + "\n" + "\n".join(kept)


def deck(variant=""):
    fine = bus("f", FINE_BITS) + bus("fb", FINE_BITS)
    coarse = bus("c", COARSE_BITS)
    title = "* segment budget bench, written by benches/gen_segment_budget.py"
    if variant:
        title += f": {VARIANTS[variant]}"
    parts = [title, ""]
    if variant:
        parts += [bank_variant(variant, (ROOT / "spice" / "fine_bank.spice").read_text()), ""]
    else:
        parts += [".include $ROOT/spice/fine_bank.spice"]
    parts += [
        ".include $ROOT/spice/segment.spice",
        "",
        ".option method=trap trtol=1 reltol=1e-4 klu",
        "",
        "Vdd vpwr 0 {vdd}",
        "",
        "* reference, 50 ohm source with 50 ps edges",
        f"Vref ref_src 0 pulse(0 {{vdd}} {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "Rsource ref_src ref 50",
        "Cref ref 0 10f",
        "",
        "* gate in run mode",
        "Vrun run 0 {vdd}",
        "Vtrial trial 0 0",
        "Vstep step 0 0",
        "Xgate ref step run trial l0 l0_inner vpwr 0 line_gate",
        "",
        "* first segment, its own bank on L1",
        wrap(["l0", "l1"] + coarse + fine + ["vpwr", "0", "segment"], "Xseg"),
        "",
        "* L0: own bank, reference tap buffer with its capture flops lumped, dummy detector",
        wrap(["l0", "l0_inner"] + fine + ["vpwr", "0", "fine_bank"], "Xbank_l0"),
        "Xbuf_ref l0 clk_ref vpwr 0 tap_buffer",
        "Cload_ref clk_ref 0 55f",
        "Xpd_l0 l0 l0 pd_l0 vpwr 0 pd",
        "",
        "* L1: next segment's cell 0, quarter tap buffer, dummy detector",
        "Xcell_next l1 c0 vpwr next_fwd next_ret vpwr 0 entry_cell",
        "Xbuf_quarter l1 clk_q vpwr 0 tap_buffer",
        "Cload_quarter clk_q 0 55f",
        "Xpd_l1 l1 l1 pd_l1 vpwr 0 pd",
        "",
        "* code drivers at coarse 0 and fine 0",
        "* A logic low turns every fine unit off and every coarse control low.",
        "Vcode_low code_low 0 0",
    ]
    parts += [f"Xdf{bit} code_low f{bit} fb{bit} vpwr 0 code_driver" for bit in range(FINE_BITS)]
    parts += [f"Xdc{bit} code_low c{bit} c{bit}_b vpwr 0 code_driver" for bit in range(COARSE_BITS)]
    parts += ["", "* code wires, estimated"]
    parts += [f"Cf{bit} f{bit} 0 10f" for bit in range(FINE_BITS)]
    parts += [f"Cfb{bit} fb{bit} 0 10f" for bit in range(FINE_BITS)]
    parts += [f"Cc{bit} c{bit} 0 10f" for bit in range(COARSE_BITS)]
    parts += [
        "",
        ".control",
        "save " + " ".join(NODES),
        f"tran 1p {STOP:.4g} 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {WAVES} " + " ".join(NODES),
        "shell python3 $ROOT/benches/run_cost.py --probe",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(parts)


def deck_path(variant):
    return ROOT / "benches" / (f"segment_budget_{variant}.sp" if variant else "segment_budget.sp")


if __name__ == "__main__":
    for name in VARIANTS:
        deck_path(name).write_text(deck(name))
