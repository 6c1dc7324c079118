"""Whole-line decks of the line bench and the sweep, and the schedules that line_measure.py reads.

The sign-off decks are written per corner by benches/line.py. The sweep decks
benches/line_sweep_0.sp to _3.sp (make line-sweep) are written by python3 benches/line_deck.py.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import quarter_reduce  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

FINE_CODES = 128
COARSE_CODES = 16
PERIOD = 1.25e-9
EDGE = 50e-12
MAX_STEP = 5e-12

CORNERS = ("ss", "tt", "ff")
TAPS = ["v(l0)", "v(l1)", "v(l2)", "v(l3)", "v(l4)"]

# Coarse code of the fine part at each corner, where the fine range spans the 800 MHz
# period; line_measure.py fails when it does not.
FINE_SWEEP_COARSE = {"ss": 0, "tt": 1, "ff": 2}

# Fine codes of the sign-off deck: every unit kind of the four banks' orders at both ends
# and in the middle. The sweep decks overlap by one code, so every step is in one of them.
SIGNOFF_FINE_CODES = list(range(0, 4)) + list(range(62, 67)) + list(range(124, 128))
SWEEP_DECKS = [list(range(0, 33)), list(range(32, 65)), list(range(64, 97)), list(range(96, 128))]

# fine part under the continuous clock, in half periods of the reference
START = 0.2e-9
CHANGE_AFTER = 0.35e-9
FINE_DRAIN = 2.4e-9
JUMP_SETTLE = 1.0e-9

# Window length from the slowest fine delay, ss at coarse 0, so one fine schedule serves
# every corner. L0 trails the source by up to 0.3 ns, and four edges launched after the
# change must leave L4 in time, because an edge is timed only when the two edges before it
# ran at the same code: at ss the node does not settle within a phase, so an edge depends
# on the phase before it, and that phase on the one before.
HISTORY = 2
FINE_DELAY_LOW = 1.0e-9
FINE_DELAY_RANGE = 0.95e-9
FINE_LAG = 0.3e-9
FINE_MARGIN = 0.15e-9

# line's least delay at coarse 0 and fine 0, for the length of its slot
LEAST_DELAY = {"ss": 1.0e-9, "tt": 0.77e-9, "ff": 0.6e-9}

# stopped-clock slots, on the line and on the segment
COARSE_LEAD = 0.3e-9
COARSE_WIDTH = 0.5e-9
COARSE_GUARD = 0.15e-9
COARSE_MARGIN = 0.04
# one element's forward NAND, so that a change waits for the edge to pass the elements before it
FORWARD_DELAY = 50e-12


def corner_of(vdd):
    """Corner of a supply, the way the sweep decks tell them apart."""
    return "ss" if vdd < 1.755 else "tt" if vdd < 1.845 else "ff"


def by_corner(values):
    """Deck expression that picks one of three values by the supply."""
    ss, tt, ff = values
    return f"{{vdd<1.755?{ss}:vdd<1.845?{tt}:{ff}}}"


def fine_hold(code):
    delay = FINE_DELAY_LOW + FINE_DELAY_RANGE * code / (FINE_CODES - 1)
    wait = FINE_LAG + delay + FINE_MARGIN - CHANGE_AFTER
    return 2 + HISTORY + math.ceil(wait / (PERIOD / 2))


def coarse_slots(start, codes, delay_of, lag, settle, first_wait=0.0):
    """(code, start, stop, edges, first edge rising) of stopped-clock slots at fine 0.

    A change from k to k+1 must find the forward input of element k low, which follows
    the segment's input and is inverted for odd k, so the first slot holds two edges and
    every later slot three, and each slot ends with the idle level that the next change
    needs. A slot ends once its last edge has passed the input, lag after the source, and
    the forward chain of the changing element. The last slot waits for the whole delay,
    and the first one first_wait longer.
    """
    slots = []
    time, level = start, 0
    for index, code in enumerate(codes):
        count = 2 if index == 0 else 3
        first = time + (settle if index == 0 else COARSE_LEAD)
        edges = [first + step * COARSE_WIDTH for step in range(count)]
        delay = delay_of(code) * (1 + COARSE_MARGIN)
        if index < len(codes) - 1:
            stop = edges[-1] + lag + FORWARD_DELAY * code + COARSE_GUARD
            stop += first_wait if index == 0 else 0.0
        else:
            stop = edges[-1] + lag + delay + COARSE_GUARD
        slots.append((code, time, stop, edges, level == 0))
        level = level if count % 2 == 0 else 1 - level
        time = stop
    return slots


class Plan:
    """Code changes and reference edges of one whole-line transient at one corner.

    The fine codes run first, from the operating point, under a continuous 800 MHz clock
    at the fine sweep coarse code. A window starts CHANGE_AFTER past the start of
    reference edge `half`. The clock then stops low, the line drains, and one slot at
    coarse 0 and fine 0 (coarse_slots) gives the least delay. The sweep decks have no slot.
    """

    def __init__(self, fine_codes=SIGNOFF_FINE_CODES, coarse=True, corner="ss"):
        self.fine_codes, self.coarse, self.corner = list(fine_codes), coarse, corner
        self.period = PERIOD
        self.windows = []
        half = 0
        for code in self.fine_codes:
            hold = fine_hold(code)
            self.windows.append([code, half, half + hold])
            half += hold
        if half % 2:
            half += 1
        self.windows[-1][2] = half
        self.edges = [START + index * PERIOD / 2 for index in range(half)]
        self.fine_edges = len(self.edges)
        self.fine_stop = self.edges[-1] + PERIOD / 2 + FINE_DRAIN

        self.slots = coarse_slots(self.fine_stop, [0] if coarse else [], lambda code: LEAST_DELAY[corner],
                                  FINE_LAG, JUMP_SETTLE)
        for slot in self.slots:
            self.edges += slot[3]
        self.stop = self.slots[-1][2] if self.slots else self.fine_stop

    def change_time(self, half):
        return START + half * PERIOD / 2 + CHANGE_AFTER

    def spans(self):
        """(fine code, start, stop) of each window in seconds; the first starts at time 0."""
        found = []
        for index, (code, first, last) in enumerate(self.windows):
            start = 0.0 if index == 0 else self.change_time(first)
            stop = self.fine_stop if index == len(self.windows) - 1 else self.change_time(last)
            found.append((code, start, stop))
        return found

    def fine_changes(self):
        changes = [(start, code) for code, start, _ in self.spans()]
        if self.coarse:
            changes.append((self.fine_stop, 0))
        return changes

    def coarse_changes(self):
        """(time, code) of the coarse wires, with None for the fine sweep coarse code."""
        return [(0.0, None)] + [(start, code) for code, start, _, _, _ in self.slots]


def number(value):
    return f"{value:.6e}" if isinstance(value, float) else str(value)


def pwl(name, node, points):
    words = " ".join(f"{number(time)} {value}" for time, value in points).split()
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[index:index + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def steps_of(changes, value_of):
    """Corner points of a code wire source that follows a list of code changes."""
    points = [(0.0, value_of(changes[0][1]))]
    for time, code in changes[1:]:
        if value_of(code) != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, value_of(code))]
    return points


def merged_points(point_lists):
    """One list of points whose times pick each corner's time by the supply."""
    if len({len(points) for points in point_lists}) != 1:
        raise ValueError("the corners' schedules differ in shape")
    result = []
    for corner_points in zip(*point_lists):
        times = [time for time, _ in corner_points]
        values = {value for _, value in corner_points}
        if len(values) != 1:
            raise ValueError("the corners' schedules differ in value")
        if max(times) - min(times) < 1e-15:
            result.append((times[0], values.pop()))
        else:
            result.append((by_corner([f"{time:.6e}" for time in times]), values.pop()))
    return result


def reference_points(plan):
    points, level = [(0.0, 0)], 0
    for edge in plan.edges:
        old, new = ("{vdd}", 0) if level else (0, "{vdd}")
        points += [(edge, old), (edge + EDGE, new)]
        level = 1 - level
    return points


def fine_value(unit):
    return lambda code: "{vdd}" if code > unit else 0


def coarse_value(bit):
    def value(code):
        if code is None:
            return f"{{vdd*({bit}<fine_sweep_coarse)}}"
        return "{vdd}" if code > bit else 0
    return value


def saved_fine_wires(codes):
    """Wires that tell each fine code from its neighbours: unit code-1 on, unit code off."""
    wires = {0, FINE_CODES - 2}
    for code in codes:
        wires.update(unit for unit in (code - 1, code) if 0 <= unit < FINE_CODES - 1)
    return sorted(wires)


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


def schedule_line(fine_codes, coarse):
    return (f"* schedule fine_codes={','.join(str(code) for code in fine_codes)} "
            f"coarse={'yes' if coarse else 'no'}")


def include_lines(root, includes=()):
    """Include lines of a deck: signoff's header and netlist first where a command bench
    writes the deck, then the levels above the cells."""
    lines = [f".include {path}" for path in includes]
    return lines + [f".include {root}/spice/{level}.spice" for level in ("fine_bank", "segment", "line")]


def merged_labels(plan):
    """Merged wire of each fine code wire in a corner's deck, None for the wires drawn.

    The wires that the measurement reads stay drawn, and so does every wire whose waveform
    no other wire of its class shares.
    """
    changes = plan.fine_changes()
    return quarter_reduce.waveform_labels(lambda wire: tuple(code > wire for _, code in changes),
                                          quarter_reduce.wire_classes(), saved_fine_wires(plan.fine_codes))


def deck(fine_codes=SIGNOFF_FINE_CODES, coarse=True, max_step=MAX_STEP, corner=None, root="$ROOT",
         includes=(), merged=False):
    """Whole-line deck. With a corner (ss, tt or ff) the schedule is that corner's own;
    without one, every time picks its corner by the supply, as the sweep decks need.

    merged (with a corner only) joins the code wires that carry one waveform in every bank,
    with their units and drivers, and leaves out the coarse cells past the turning one.
    """
    if merged and corner is None:
        raise ValueError("a merged deck needs its corner")
    corners = CORNERS if corner is None else (corner,)
    plans = [Plan(fine_codes, coarse, name) for name in corners]
    labels = merged_labels(plans[0]) if merged else {unit: None for unit in range(FINE_CODES - 1)}
    line_nodes = (["ref", "step", "run", "trial", "l0", "l1", "l2", "l3", "l4"] + bus("c", COARSE_CODES - 1)
                  + bus("f", FINE_CODES - 1) + bus("fb", FINE_CODES - 1) + ["vpwr", "0"])
    fine = bus("f", FINE_CODES - 1) + bus("fb", FINE_CODES - 1)
    coarse_bus = bus("c", COARSE_CODES - 1)
    saved = TAPS + ["v(p0)", "v(vpwr)"] + [f"v({name})" for name in coarse_bus]
    saved += [f"v(f{unit})" for unit in saved_fine_wires(plans[0].fine_codes)]
    if corner is None:
        sweep_coarse = by_corner([FINE_SWEEP_COARSE[name] for name in CORNERS])
        stop = by_corner([f"{plan.stop:.6e}" for plan in plans])
    else:
        sweep_coarse = FINE_SWEEP_COARSE[corner]
        stop = f"{plans[0].stop:.6e}"
    title = "line bench" if corner is None else f"line bench at {corner}"
    if merged:
        # Cells 0 to 2 at least: with cells 0 and 1 alone the operating point at ss meets a
        # singular matrix and needs gmin stepping, which the bench counts as a failure.
        last_cell = max(FINE_SWEEP_COARSE[corner] + 1, 2)
        title += f", code wires of one waveform merged, coarse cells 0 to {last_cell}"
        line_lines, _ = quarter_reduce.grouped_line(line_nodes, labels, last_cell)
        bank_p0, _ = quarter_reduce.grouped_bank(["p0", "p0_inner"] + fine + ["vpwr", "0"], "bank_p0_", labels)
        line_part = "\n".join(line_lines)
        bank_part = "\n".join(bank_p0)
    else:
        line_part = wrap(line_nodes[:-2] + ["vpwr", "0", "line"], "Xline")
        bank_part = wrap(["p0", "p0_inner"] + fine + ["vpwr", "0", "fine_bank"], "Xbank_p0")

    parts = [
        f"* {title}, written by benches/line_deck.py",
        schedule_line(plans[0].fine_codes, coarse),
        "",
        *include_lines(root, includes),
        "",
        "* coarse code of the fine part, where the fine range spans the 800 MHz period",
        f".param fine_sweep_coarse={sweep_coarse}",
        f".csparam stop_time={stop}",
        "",
        "* Delays are timed to a fraction of a picosecond, so the truncation error is",
        "* held at trtol=1 and reltol=1e-4 (doc/notes/line-bench-numerics.md).",
        ".option method=trap trtol=1 reltol=1e-4 klu",
        "",
        "Vdd vpwr 0 {vdd}",
        "",
        "* reference, 50 ohm source with 50 ps edges",
        pwl("Vref", "ref_src", merged_points([reference_points(plan) for plan in plans])),
        "Rsource ref_src ref 50",
        "Cref ref 0 10f",
        "",
        "* gate selects in run mode, through the drivers of the core",
        "Vgate_run gate_run 0 {vdd}",
        "Vgate_trial gate_trial 0 0",
        "Vstep_level step_level 0 0",
        "Xdrive_run gate_run run run_b vpwr 0 code_driver",
        "Xdrive_trial gate_trial trial trial_b vpwr 0 code_driver",
        "Xdrive_step step_level step step_b vpwr 0 code_driver",
        "Cwire_run run 0 5f",
        "Cwire_trial trial 0 5f",
        "Cwire_step step 0 5f",
        "",
        "* line under test",
        line_part,
        "",
        "* divider and sample strobe, so the copy passes one reference pulse in eight",
        "Xdiv ref clk_div launch sample vpwr 0 div8",
        "Cload_div clk_div 0 5f",
        "Cload_launch launch 0 5f",
        "Xrun_sample sample run 0 0 vpwr vpwr run_sample sky130_fd_sc_hd__and2_1",
        "",
        "* The divider starts at count 0, because a TSPC counter has no defined",
        "* operating point of its own.",
        ".ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0",
        ".ic v(xdiv.q1_b)={vdd} v(xdiv.q2_b)={vdd} v(xdiv.q3_b)={vdd}",
        ".ic v(xdiv.launch_q)=0 v(xdiv.sample_q)=0",
        "",
        "* gate copy and its P0 loads, which set the detector load on l4",
        "Xcopy ref step run_sample trial p0 p0_inner vpwr 0 line_gate",
        bank_part,
        "Xcell_p0 p0 c0 vpwr cell_p0_fwd cell_p0_ret vpwr 0 entry_cell",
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
        "* code drivers from the controller's logic levels, 1 turns a unit on or a control high",
    ]
    drawn = [unit for unit in range(FINE_CODES - 1) if labels[unit] is None]
    members = quarter_reduce.label_members(labels)
    for unit in drawn:
        points = merged_points([steps_of(plan.fine_changes(), fine_value(unit)) for plan in plans])
        parts.append(pwl(f"Vf{unit}", f"fn{unit}", points))
    for label, units in members.items():
        points = merged_points([steps_of(plan.fine_changes(), fine_value(units[0])) for plan in plans])
        parts.append(pwl(f"Vfine_{label}", f"fine_{label}", points))
    for bit in range(COARSE_CODES - 1):
        points = merged_points([steps_of(plan.coarse_changes(), coarse_value(bit)) for plan in plans])
        parts.append(pwl(f"Vc{bit}", f"cn{bit}", points))
    parts += [f"Xdf{unit} fn{unit} f{unit} fb{unit} vpwr 0 code_driver" for unit in drawn]
    parts += [f"Xdc{bit} cn{bit} c{bit} c{bit}_b vpwr 0 code_driver" for bit in range(COARSE_CODES - 1)]
    parts += ["", "* code wires across the four segments, estimated"]
    parts += [f"Cf{unit} f{unit} 0 10f" for unit in drawn]
    parts += [f"Cfb{unit} fb{unit} 0 10f" for unit in drawn]
    parts += [f"Cc{bit} c{bit} 0 10f" for bit in range(COARSE_CODES - 1)]
    if members:
        parts += ["", "* merged code wires, one driver copy at the count of wires each stands for",
                  *[f"* {label}: units {' '.join(str(unit) for unit in units)}" for label, units in members.items()]]
        parts += quarter_reduce.grouped_drivers(labels)
    parts += [
        "",
        ".control",
        wrap(saved, "save"),
        f"tran 5p $&stop_time 0 {max_step:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        wrap(saved, "wrdata line_waves.txt"),
        f"shell python3 {root}/benches/run_cost.py --probe",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    args = parser.parse_args()
    for index, codes in enumerate(SWEEP_DECKS):
        (ROOT / "benches" / f"line_sweep_{index}.sp").write_text(deck(codes, False, args.max_step))


if __name__ == "__main__":
    main()
