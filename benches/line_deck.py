"""Writes the line bench decks and holds the schedule that line_measure.py reads.

benches/line.sp (sign-off): python3 benches/line_deck.py
benches/line_sweep.sp (make line-sweep): python3 benches/line_deck.py --fine-codes 128 --period 1.25e-9 --out benches/line_sweep.sp
"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FINE_CODES = 128
COARSE_CODES = 16
PERIOD = 1.25e-9
EDGE = 50e-12

# The sign-off deck times the fine ends under a 3.2 ns clock for the fine range; the
# sweep of every code under the 800 MHz clock is `make line-sweep`.
SIGNOFF_FINE_CODES = [0, 127]
SIGNOFF_PERIOD = 3.2e-9

# continuous clock at the fine codes, each code held for five half periods
HOLD_HALVES = 5
CODE_LEAD = 0.1e-9
JUMP_SETTLE = 3.0e-9
FINE_DRAIN = 3.0e-9

# coarse slots at fine 0
LOW_CODES = 5
HIGH_CODES = 2
COARSE_LEAD = 0.3e-9
COARSE_WIDTH = 0.625e-9
COARSE_DELAY = 1.6e-9
COARSE_DELAY_STEP = 0.75e-9
COARSE_GUARD = 0.2e-9

MAX_STEP = 5e-12

# The corner is told apart by its supply, and line_measure.py fails when the code
# does not span the 800 MHz lock delay.
FINE_SWEEP_COARSE = "{vdd < 1.85 ? 0 : 1}"
SWEEP = "sweep"


class Plan:
    """Code changes and reference edges of the whole transient.

    The top coarse codes run first, from the operating point, then the fine
    codes under a continuous clock at the sweep coarse code, then the low coarse
    codes. Each coarse slot starts at the idle level that leaves the forward
    input of the element whose control changes low, so the change makes no runt.
    """

    def __init__(self, fine_codes=FINE_CODES, low_codes=LOW_CODES, high_codes=HIGH_CODES,
                 hold=HOLD_HALVES, period=PERIOD):
        if isinstance(fine_codes, int):
            fine_codes = list(range(fine_codes))
        self.fine_codes, self.low_codes, self.high_codes, self.hold = fine_codes, low_codes, high_codes, hold
        self.period = period
        self.slots = []
        self.coarse_changes = []
        self.fine_changes = [(0.0, 0)]
        self.edges = []
        level, time = 0, 0.0

        for code in range(COARSE_CODES - 1, COARSE_CODES - 1 - high_codes, -1):
            self.coarse_changes.append((time, code))
            level, time = self.slot(code, time, level, 2)

        self.coarse_changes.append((time, SWEEP))
        self.fine_start = time + JUMP_SETTLE
        self.windows = []
        length = hold * period / 2
        for index, code in enumerate(fine_codes):
            start = self.fine_start + index * length - CODE_LEAD
            self.windows.append((code, start, start + length))
            self.fine_changes.append((start, code))
        self.rising = [self.fine_start + cycle * period for cycle in range((len(fine_codes) * hold + 1) // 2)]
        for edge in self.rising:
            self.edges += [edge, edge + period / 2]

        self.fine_stop = self.windows[-1][2] + FINE_DRAIN
        self.fine_changes.append((self.fine_stop, 0))
        time = self.fine_stop
        for code in range(low_codes):
            self.coarse_changes.append((time, code))
            level, time = self.slot(code, time, level, 2 if code == 0 else 3)
        self.stop = time

    def slot(self, code, start, level, count):
        lead = JUMP_SETTLE if code == 0 else COARSE_LEAD
        edges = [start + lead + index * COARSE_WIDTH for index in range(count)]
        stop = edges[-1] + COARSE_DELAY + code * COARSE_DELAY_STEP + COARSE_GUARD
        self.slots.append((code, start, stop, edges, level == 0))
        self.edges += edges
        return level if count % 2 == 0 else 1 - level, stop


def pwl(name, node, points):
    words = " ".join(f"{time:.6e} {value}" for time, value in points).split()
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[index:index + 12]))
    lines.append("+ )")
    return "\n".join(lines)


def steps_of(changes, value_of):
    """Corner points of a code wire source that follows a list of code changes."""
    points = [(0.0, value_of(changes[0][1]))]
    for time, code in changes[1:]:
        if value_of(code) != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, value_of(code))]
    return points


def reference_source(plan):
    points, level = [(0.0, 0)], 0
    for edge in sorted(plan.edges):
        old, new = ("{vdd}", 0) if level else (0, "{vdd}")
        points += [(edge, old), (edge + EDGE, new)]
        level = 1 - level
    return pwl("Vref", "ref_src", points)


def code_sources(plan):
    lines = []

    # logic high turns fine unit n off, and the unit is on from code n+1
    for unit in range(FINE_CODES - 1):
        points = steps_of(plan.fine_changes, lambda code: 0 if code > unit else "{vdd}")
        lines.append(pwl(f"Vf{unit}", f"fn{unit}", points))

    # logic high turns coarse control i low, and the control is high from code i+1
    for bit in range(COARSE_CODES - 1):
        def value(code):
            if code == SWEEP:
                return f"{{vdd*({bit} >= fine_sweep_coarse)}}"
            return 0 if code > bit else "{vdd}"
        lines.append(pwl(f"Vc{bit}", f"cb{bit}", steps_of(plan.coarse_changes, value)))
    return "\n".join(lines)


def bus(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def deck(plan, max_step=MAX_STEP):
    fine = bus("f", FINE_CODES - 1) + bus("fb", FINE_CODES - 1)
    coarse = bus("c", COARSE_CODES - 1)
    saved = ["v(l0)", "v(l4)", "v(p0)", "v(vpwr)"] + [f"v({name})" for name in coarse]
    saved += ["v(f0)", f"v(f{FINE_CODES - 2})"]

    parts = [
        "* line bench, written by benches/line_deck.py",
        f"* schedule fine_codes={','.join(str(code) for code in plan.fine_codes)} low_codes={plan.low_codes} "
        f"high_codes={plan.high_codes} hold={plan.hold} period_ps={plan.period * 1e12:.0f}",
        "",
        ".include $ROOT/spice/fine_bank.spice",
        ".include $ROOT/spice/segment.spice",
        ".include $ROOT/spice/line.spice",
        "",
        "* coarse code of the fine sweep, where the loop locks at 800 MHz",
        "* (coarse 0 at ss 1.71 V and tt 1.8 V, coarse 1 at ff 1.89 V)",
        f".param fine_sweep_coarse={FINE_SWEEP_COARSE}",
        "",
        "* Delays are timed to a fraction of a picosecond, so the truncation error is",
        "* held at trtol=1 and reltol=1e-4 (doc/notes/line-bench-numerics.md).",
        ".option method=trap trtol=1 reltol=1e-4 klu",
        "",
        "Vdd vpwr 0 {vdd}",
        "",
        "* reference, 50 ohm source with 50 ps edges",
        reference_source(plan),
        "Rsource ref_src ref 50",
        "Cref ref 0 10f",
        "",
        "* gate in run mode",
        "Vrun run 0 {vdd}",
        "Vtrial trial 0 0",
        "Vstep step 0 0",
        "",
        "* line under test",
        wrap(["ref", "step", "run", "trial", "l0", "l1", "l2", "l3", "l4"] + coarse + fine
             + ["vpwr", "0", "line"], "Xline"),
        "",
        "* gate copy and its P0 loads, which set the detector load on l4",
        "Xcopy ref step run trial p0 p0_inner vpwr 0 line_gate",
        wrap(["p0", "p0_inner"] + fine + ["vpwr", "0", "fine_bank"], "Xbank_p0"),
        "Xcell_p0 p0 c0 vpwr cell_p0_fwd cell_p0_ret vpwr 0 coarse_cell width=2.5",
        "Xbuf_p0 p0 buf_p0 vpwr 0 tap_buffer",
        "Xpd p0 l4 early vpwr 0 pd",
        "Xpd_cross l4 p0 early_cross vpwr 0 pd",
        "",
        "* reference and quarter tap buffers",
        "* Their capture flops are lumped as eight CLK pins (about 1.8 fF each) on top",
        "* of the 40 fF wire, because the flops do not reach back to the tap nodes.",
        "Xbuf_ref l0 clk_ref vpwr 0 tap_buffer",
        "Xbuf_quarter l1 clk_q vpwr 0 tap_buffer",
        "Cload_ref clk_ref 0 55f",
        "Cload_quarter clk_q 0 55f",
        "",
        "* code drivers from logic levels, complemented because the driver inverts",
        code_sources(plan),
        "",
    ]
    parts += [f"Xdf{unit} fn{unit} f{unit} fb{unit} vpwr 0 code_driver" for unit in range(FINE_CODES - 1)]
    parts += [f"Xdc{bit} cb{bit} c{bit} c{bit}_b vpwr 0 code_driver" for bit in range(COARSE_CODES - 1)]
    parts += ["", "* code wires across the four segments, estimated"]
    parts += [f"Cf{unit} f{unit} 0 10f" for unit in range(FINE_CODES - 1)]
    parts += [f"Cfb{unit} fb{unit} 0 10f" for unit in range(FINE_CODES - 1)]
    parts += [f"Cc{bit} c{bit} 0 10f" for bit in range(COARSE_CODES - 1)]
    parts += [
        "",
        ".control",
        "save " + " ".join(saved),
        f"tran 5p {plan.stop:.6e} 0 {max_step:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata line_waves.txt " + " ".join(saved),
        "shell python3 $ROOT/benches/run_cost.py --probe",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "benches" / "line.sp")
    parser.add_argument("--fine-codes", default=",".join(str(code) for code in SIGNOFF_FINE_CODES),
                        help="a count from 0, or codes separated by commas")
    parser.add_argument("--period", type=float, default=SIGNOFF_PERIOD, help="clock period of the fine codes, s")
    parser.add_argument("--low-codes", type=int, default=LOW_CODES)
    parser.add_argument("--high-codes", type=int, default=HIGH_CODES)
    parser.add_argument("--hold", type=int, default=HOLD_HALVES, help="half periods a fine code")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    args = parser.parse_args()
    codes = [int(code) for code in args.fine_codes.split(",")]
    plan = Plan(codes[0] if len(codes) == 1 else codes, args.low_codes, args.high_codes, args.hold, args.period)
    args.out.write_text(deck(plan, args.max_step))


if __name__ == "__main__":
    main()
