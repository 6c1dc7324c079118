"""Segment deck of the line bench: coarse 0 to 15 at fine 0 on segment 1 where it sits in the line."""

import gen_fine_bank
import line_deck

WAVES = "line_segment_waves.txt"
NODES = ["v(l0)", "v(l1)", "v(vpwr)", "v(f0)"] + [f"v(c{bit})" for bit in range(line_deck.COARSE_CODES - 1)]

# One segment's least delay, first element and each further element at fine 0, a quarter
# of the line's, with the slot rules of line_deck.coarse_slots.
SEGMENT_DELAY = {"ss": (0.25e-9, 0.165e-9, 0.13e-9), "tt": (0.19e-9, 0.12e-9, 0.097e-9),
                 "ff": (0.145e-9, 0.095e-9, 0.08e-9)}

# L0 trails the source by the receiver and the gate, 0.37 ns at ss and fine 0.
LAG = 0.4e-9
SETTLE = 0.5e-9


class SegmentPlan:
    """Stopped-clock slots of coarse 0 to 15 at fine 0 on one segment.

    A change waits until the slot's last edge has passed L0 and the forward chain of the
    changing element. After slot 0 it also waits for the edge to leave L1, because c0
    drives the next segment's first cell on L1.
    """

    def __init__(self, corner):
        if corner not in SEGMENT_DELAY:
            raise ValueError(f"no segment schedule for process {corner}")
        self.corner = corner
        least, first, step = SEGMENT_DELAY[corner]

        def delay(code):
            return least + (first if code else 0) + step * max(code - 1, 0)

        self.slots = line_deck.coarse_slots(0.0, range(line_deck.COARSE_CODES), delay, LAG, SETTLE,
                                            first_wait=delay(0) * (1 + line_deck.COARSE_MARGIN))
        self.edges = [edge for slot in self.slots for edge in slot[3]]
        self.stop = self.slots[-1][2]
        self.period = line_deck.PERIOD

    def changes(self):
        """(time, (coarse, fine)) of the code wires."""
        return [(start, (code, 0)) for code, start, _, _, _ in self.slots]


def deck(corner, root="$ROOT", includes=(), merged=False):
    plan = SegmentPlan(corner)
    title = f"* line bench segment at {corner}, written by benches/line_segment.py: coarse 0 to 15 at fine 0"
    if merged:
        title += ", its static bank merged by class"
    return gen_fine_bank.segment_deck(title, plan.edges, plan.changes(), plan.stop, NODES, WAVES, root, includes,
                                      merged)
