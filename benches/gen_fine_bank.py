"""Segment decks of the fine_bank and segment_lock benches. python3 benches/gen_fine_bank.py writes
benches/segment_lock.sp and benches/fine_bank_ends.sp; benches/fine_bank.py writes its own deck
in the run folder."""

import math
from pathlib import Path

import quarter_reduce
from line_deck import bus, pwl, steps_of, wrap

ROOT = Path(__file__).resolve().parent.parent
FINE_BITS = 127
COARSE_BITS = 15
PERIOD = 1.25e-9
EDGE = 50e-12
START = 0.2e-9
WAVES = "fine_bank_waves.txt"

# Every code change comes this long after a reference edge starts. L0 trails the source by
# 0.15 ns (ff, fine 0) to 0.6 ns (ss, fine 127, where its own bank loads it), and the driven
# control by another 0.1 to 0.2 ns, so a coarse control crosses inside the L0 phase that
# follows the edge at every corner.
CHANGE_AFTER = 0.55e-9

# Window of a code in half periods, from estimates at ss: four edges from the first one
# after the change must leave L1 in time, because an edge is timed only when the two edges
# before it ran at the same code (at ss the nodes do not settle within a phase).
LAG_LOW = 0.37e-9
LAG_RANGE = 0.2e-9
DELAY_LOW = 0.26e-9
DELAY_COARSE = 0.16e-9
DELAY_RANGE = 0.25e-9
HOLD_MARGIN = 0.05e-9
HISTORY = 2
DRAIN = 1.0e-9

# The fault of tests/faults/fine_unit_wrong_phase.patch shows in the step from 65 to 66.
# Each group holds a step onto an inner unit (fine k is 2 modulo 5 in spice/gen_fine_bank.py).
STEP_CODES = list(range(0, 4)) + list(range(62, 67)) + list(range(122, 128))
# Tracking can drift to either end of the fine range before a carry, so the lock codes take
# both ends, where every unit kind is on or off, and three groups in the middle.
LOCK_CODES = (list(range(0, 4)) + list(range(20, 23)) + list(range(63, 66)) + list(range(106, 109))
              + list(range(124, 128)))
# The search runs at fine 22, so coarse 3 at fine 22 tells whether it would stop at coarse 2.
SEARCH_FINE = 22

# Codes between the lock codes where the falling less rising delay should peak: just after an
# inner unit comes on (fine k is 3 modulo 5) and just before (2 modulo 5), near both ends of the
# range. Their deck is kept out of CI.
END_CODES = [7, 8, 12, 13, 17, 18, SEARCH_FINE, 112, 113, 117, 118, 122, 123]

# Two decks, so that the fault of the fine unit reruns only the short one: the steps and the
# balance at coarse 0, and the lock codes at the coarse codes where the search may stop.
# The fine_bank deck is written at run time from the netlists under spice/, so a change to
# the bank (the fault of the fine unit is one) reaches it.
DECKS = {
    "fine_bank": [(0, fine) for fine in sorted(set(STEP_CODES + LOCK_CODES))],
    "segment_lock": ([(coarse, fine) for coarse in (0, 1, 2) for fine in LOCK_CODES]
                     + [(3, SEARCH_FINE)]),
    "fine_bank_ends": [(coarse, fine) for coarse in (0, 1, 2) for fine in END_CODES] + [(3, SEARCH_FINE)],
}


def hold_of(coarse, fine, period=PERIOD):
    lag = LAG_LOW + LAG_RANGE * fine / FINE_BITS
    delay = DELAY_LOW + DELAY_COARSE * coarse + DELAY_RANGE * fine / FINE_BITS
    wait = (2 + HISTORY) * period / 2 + EDGE / 2 + lag + delay + HOLD_MARGIN - CHANGE_AFTER
    return math.ceil(wait / (period / 2))


class Plan:
    """Code windows under the continuous clock, in half periods of the reference.

    A window starts CHANGE_AFTER past the start of reference edge `half`, rising for even
    halves. A coarse change from k to k+1 must find the forward input of element k low,
    which follows L0 and is inverted for odd k, so it waits for a falling half (k even) or
    a rising one (k odd).
    """

    def __init__(self, name="fine_bank", period=PERIOD):
        if name not in DECKS:
            raise ValueError(f"no fine bank deck named {name}")
        codes = DECKS[name]
        self.name, self.codes, self.period = name, codes, period
        self.windows = []
        half = 0
        for index, (coarse, fine) in enumerate(codes):
            if index and coarse != codes[index - 1][0]:
                if coarse != codes[index - 1][0] + 1:
                    raise ValueError("coarse codes must rise one at a time")
                wanted = 0 if (coarse - 1) % 2 else 1
                if half % 2 != wanted:
                    half += 1
            hold = hold_of(coarse, fine, period)
            self.windows.append([coarse, fine, half, half + hold])
            half += hold
        self.windows[-1][3] = half
        self.halves = half
        self.edges = [START + index * period / 2 for index in range(half)]
        self.stop = self.edges[-1] + period / 2 + DRAIN

    def change_time(self, half):
        return START + half * self.period / 2 + CHANGE_AFTER

    def spans(self):
        """(coarse, fine, start, stop) in seconds; the first window starts at time 0."""
        found = []
        for index, (coarse, fine, first, last) in enumerate(self.windows):
            start = 0.0 if index == 0 else self.change_time(first)
            stop = self.stop if index == len(self.windows) - 1 else self.change_time(last)
            found.append((coarse, fine, start, stop))
        return found

    def changes(self):
        return [(start, (coarse, fine)) for coarse, fine, start, _ in self.spans()]


def saved_fine_wires(codes):
    """Wires that tell each fine code from its neighbours: unit code-1 on, unit code off."""
    wires = set()
    for _, fine in codes:
        wires.update(unit for unit in (fine - 1, fine) if 0 <= unit < FINE_BITS)
    return sorted(wires)


def saved(codes):
    return (["v(l0)", "v(l1)", "v(vpwr)", "v(c0)", "v(c1)", "v(c2)"]
            + [f"v(f{unit})" for unit in saved_fine_wires(codes)])


def reference_points(edges):
    points, level = [(0.0, 0)], 0
    for edge in edges:
        old, new = ("{vdd}", 0) if level else (0, "{vdd}")
        points += [(edge, old), (edge + EDGE, new)]
        level = 1 - level
    return points


def merged_labels(changes, drawn):
    """Merged wire of each fine code wire of a segment deck, None for the wires drawn: the
    wires in drawn and every wire whose waveform no other wire of its class shares."""
    fine = bus("f", FINE_BITS) + bus("fb", FINE_BITS)
    segment = quarter_reduce.segment_bank_nodes(["l0", "l1"] + bus("c", COARSE_BITS) + fine + ["vpwr", "0"])
    classes = quarter_reduce.bank_classes([segment, ["l0", "l0_inner"] + fine + ["vpwr", "0"]])
    return quarter_reduce.waveform_labels(lambda wire: tuple(code[1] > wire for _, code in changes), classes, drawn)


def segment_deck(title, edges, changes, stop, nodes, waves, root="$ROOT", includes=(), merged=False):
    """Segment 1 where it sits in the line, driven by the gate and loading the next
    segment's first cell, with its codes following changes of (coarse, fine).

    merged joins the code wires of one waveform and class, with their units and drivers,
    and leaves out the coarse cells past the highest turning one. The fine wires among
    nodes stay drawn.
    """
    fine = bus("f", FINE_BITS) + bus("fb", FINE_BITS)
    coarse = bus("c", COARSE_BITS)
    segment_nodes = ["l0", "l1"] + coarse + fine + ["vpwr", "0"]
    bank_l0 = ["l0", "l0_inner"] + fine + ["vpwr", "0"]
    if merged:
        drawn = {int(name[3:-1]) for name in nodes if name.startswith("v(f")}
        labels = merged_labels(changes, drawn)
        last_cell = min(max(code[0] for _, code in changes) + 1, COARSE_BITS)
        segment_part = "\n".join(quarter_reduce.grouped_segment(segment_nodes, "seg_", labels, last_cell)[0])
        bank_part = "\n".join(quarter_reduce.grouped_bank(bank_l0, "bank_l0_", labels)[0])
    else:
        labels = {unit: None for unit in range(FINE_BITS)}
        segment_part = wrap(segment_nodes + ["segment"], "Xseg")
        bank_part = wrap(bank_l0 + ["fine_bank"], "Xbank_l0")
    drawn = [unit for unit in range(FINE_BITS) if labels[unit] is None]
    members = quarter_reduce.label_members(labels)
    parts = [
        title,
        "",
        *[f".include {path}" for path in includes],
        f".include {root}/spice/fine_bank.spice",
        f".include {root}/spice/segment.spice",
        "",
        ".option method=trap trtol=1 reltol=1e-4 klu",
        "",
        "Vdd vpwr 0 {vdd}",
        "",
        "* reference, 50 ohm source with 50 ps edges into the receiver",
        pwl("Vref", "ref_src", reference_points(edges)),
        "Rsource ref_src ref_in 50",
        "Xrx ref_in ref vpwr 0 rx",
        "Cref ref 0 10f",
        "",
        "* gate in run mode, its selects through the drivers of the core",
        "Vgate_run gate_run 0 {vdd}",
        "Vgate_trial gate_trial 0 0",
        "Vstep_level step_level 0 0",
        "Xdrive_run gate_run run run_b vpwr 0 code_driver",
        "Xdrive_trial gate_trial trial trial_b vpwr 0 code_driver",
        "Xdrive_step step_level step step_b vpwr 0 code_driver",
        "Cwire_run run 0 5f",
        "Cwire_trial trial 0 5f",
        "Cwire_step step 0 5f",
        "Xgate ref step run trial l0 l0_inner vpwr 0 line_gate",
        "",
        "* first segment, its own bank on L1",
        segment_part,
        "",
        "* L0: own bank, reference tap buffer with its capture flops lumped, dummy detector",
        bank_part,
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
        "* code drivers from the controller's logic levels, 1 turns a unit on or a control high",
    ]
    for unit in drawn:
        points = steps_of(changes, lambda code: "{vdd}" if code[1] > unit else 0)
        parts.append(pwl(f"Vf{unit}", f"fn{unit}", points))
    for label, units in members.items():
        points = steps_of(changes, lambda code: "{vdd}" if code[1] > units[0] else 0)
        parts.append(pwl(f"Vfine_{label}", f"fine_{label}", points))
    for bit in range(COARSE_BITS):
        points = steps_of(changes, lambda code: "{vdd}" if code[0] > bit else 0)
        parts.append(pwl(f"Vc{bit}", f"cn{bit}", points))
    parts += [f"Xdf{unit} fn{unit} f{unit} fb{unit} vpwr 0 code_driver" for unit in drawn]
    parts += [f"Xdc{bit} cn{bit} c{bit} c{bit}_b vpwr 0 code_driver" for bit in range(COARSE_BITS)]
    parts += ["", "* code wires, estimated"]
    parts += [f"Cf{unit} f{unit} 0 10f" for unit in drawn]
    parts += [f"Cfb{unit} fb{unit} 0 10f" for unit in drawn]
    parts += [f"Cc{bit} c{bit} 0 10f" for bit in range(COARSE_BITS)]
    if members:
        parts += ["", "* merged code wires, one driver copy at the count of wires each stands for",
                  *[f"* {label}: units {' '.join(str(unit) for unit in units)}" for label, units in members.items()]]
        parts += quarter_reduce.grouped_drivers(labels)
    parts += [
        "",
        ".control",
        wrap(nodes, "save"),
        f"tran 5p {stop:.6e} 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        wrap(nodes, f"wrdata {waves}"),
        f"shell python3 {root}/benches/run_cost.py --probe",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(parts)


def deck(plan, merged=True, root="$ROOT", includes=()):
    title = f"* {plan.name} bench, written by benches/gen_fine_bank.py: one segment under the 800 MHz clock"
    if merged:
        title += ", code wires of one waveform merged"
    return segment_deck(title, plan.edges, plan.changes(), plan.stop, saved(plan.codes), WAVES, root, includes,
                        merged)


if __name__ == "__main__":
    for name in ("segment_lock", "fine_bank_ends"):
        (ROOT / "benches" / f"{name}.sp").write_text(deck(Plan(name)))
