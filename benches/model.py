#!/usr/bin/env python3
"""Loop model fitted to block simulations at the corner: lock, relock and area estimate."""

import functools
import importlib.util
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import isf  # noqa: E402
import quarter_reduce  # noqa: E402

_spec = importlib.util.spec_from_file_location("run_logic", ROOT / "model" / "run_logic.py")
run_logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_logic)

EDGE = 50e-12

# Line codes (coarse, fine): t0, the fine knee of the model, a fine code above it, last coarse.
# The fine codes stop at 64, because at fine 127 and 800 MHz the tap node no longer swings fully
# at tt (doc/notes/model-fine-end-swing.md), and the model carries the upper unit up to 127.
FIT_SLOTS = ((0, 0), (0, 32), (0, 64), (15, 0))
# Coarse 1 to 3 at fine 0 give the steps of elements 0 to 2 one by one, the elements of the lock
# codes at every corner and the carries of the drift cases. The model takes the mean of the rest
# for elements 3 to 14. Coarse 1 at fine 32 gives the fine gain above coarse 0.
MEASURED_ELEMENTS = 3
ELEMENT_SLOTS = tuple((coarse, 0) for coarse in range(1, MEASURED_ELEMENTS + 1))
GAIN_SLOT = (1, 32)
# The coarse slots come ahead of the fine ones, so the fine code only rises inside a deck, as it
# does in a transistor run that starts from its operating point.
SLOTS = FIT_SLOTS[:1] + ELEMENT_SLOTS + (FIT_SLOTS[1], GAIN_SLOT, FIT_SLOTS[2], FIT_SLOTS[3])
# The slots run in two decks. The first stops at coarse 3 and draws the chain only up to cell 4,
# because the cells past the turning one stay static. The second holds the coarse 15 slot.
LINE_DECKS = (SLOTS[:-1], SLOTS[-1:])
CODE_SETTLE = 1.2e-9
# Each slot clocks the segment continuously for a few periods, so both edges are timed in steady
# running, and then lets the last pulse leave L1 before the codes change. The wait grows with
# the coarse code by more than the coarse step at any corner (about 125 ps at ss). The element
# slots time one pulse after the first, which keeps the deck about a third longer than before.
BURST_CYCLES = 3
ELEMENT_BURST_CYCLES = 2
FLUSH = 1e-9
FLUSH_PER_COARSE = 150e-12
LINE_STEP = 10e-12

FLOP_CYCLES = 24
RESET_RELEASE_CYCLES = 12.25
FLOP_STEP = 5e-12

# Detector clock every second reference cycle. Four wide skews first, alternating, so that
# every decision flips the latch and times clk to early. Near its threshold the detector keeps
# its last answer over a few ps, so the skew is swept upwards from a late answer and then
# downwards from an early one, first in 10 ps steps wide enough for a badly offset detector,
# then in 0.5 ps steps across each of the two coarse thresholds.
PD_CYCLES_PER_FIRE = 2
PD_WIDE_SKEWS = (300e-12, -300e-12, 300e-12, -300e-12)
PD_COARSE_STEP = 10e-12
PD_COARSE_SWEEP = np.arange(-250e-12, 250.01e-12, PD_COARSE_STEP)
PD_STEP = 5e-12
PD_FINE_STEP = 0.5e-12
PD_FINE_SWEEP = np.arange(-7.5e-12, 7.51e-12, PD_FINE_STEP)
PD_FINE_RUN_STEP = 2e-12

# Layout factor: the kit's sky130_fd_sc_hd__inv_1 is 3.75 um2 for 0.25 um2 of gate.
LAYOUT_FACTOR = 15
AREA_TOP = "dll_core"
AREA_LEVELS = ("dll_core.spice", "line.spice", "segment.spice", "fine_bank.spice")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    pass


# Waveforms

def falling_edges(time, signal, level):
    return isf.rising_edges(time, -np.asarray(signal, dtype=float), -level)


def last_before(edges, moment):
    """Latest edge at or before `moment`."""
    earlier = edges[edges <= moment]
    if earlier.size == 0:
        raise BenchError(f"no edge before {moment * 1e9:.3f} ns")
    return float(earlier[-1])


def first_after(edges, moment, before=np.inf, what="edge"):
    later = edges[(edges > moment) & (edges < before)]
    if later.size == 0:
        raise BenchError(f"no {what} between {moment * 1e9:.3f} and {before * 1e9:.3f} ns")
    return float(later[0])


def read_waves(path, count):
    try:
        return isf.read_columns(path, count)
    except isf.IsfError as error:
        raise BenchError(str(error)) from error


def pwl(points):
    pairs = [f"{time:.9e} {value:.5f}" for time, value in points]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def levels_pwl(changes, vdd):
    """PWL of logic levels, `changes` a list of (time, level 0 or 1), first at time 0."""
    points = [(0.0, changes[0][1] * vdd)]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points += [(time, level * vdd), (time + EDGE, new * vdd)]
            level = new
    return pwl(points)


def pulses_pwl(rises, width, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + width, vdd),
                   (rise + 2 * EDGE + width, 0.0)]
    return pwl(points)


# Line

def burst_cycles(slot, slots=SLOTS):
    return ELEMENT_BURST_CYCLES if slots[slot] in ELEMENT_SLOTS else BURST_CYCLES


def line_schedule(period, slots=SLOTS):
    """Code change, first reference rise and end of every slot."""
    schedule, time = [], 1e-9
    for slot, (coarse, _) in enumerate(slots):
        rise = time + CODE_SETTLE
        end = rise + burst_cycles(slot, slots) * period + FLUSH + coarse * FLUSH_PER_COARSE
        schedule.append((time, rise, end))
        time = end
    return schedule, time


def reference_pwl(schedule, period, vdd, slots=SLOTS):
    points = [(0.0, 0.0)]
    for slot, (_, rise, _) in enumerate(schedule):
        for cycle in range(burst_cycles(slot, slots)):
            edge = rise + cycle * period
            points += [(edge, 0.0), (edge + EDGE, vdd), (edge + period / 2, vdd),
                       (edge + period / 2 + EDGE, 0.0)]
    return pwl(points)


def code_bit(slot, wire, index, slots=SLOTS):
    coarse, fine = slots[slot]
    return int(index < (coarse if wire == "c" else fine))


def fine_levels(index, slots):
    return tuple(code_bit(slot, "f", index, slots) for slot in range(len(slots)))


@functools.lru_cache(maxsize=None)
def fine_groups(slots=SLOTS):
    """Joined fine wires: label to (side, levels, wires). Wires with the same levels in every
    slot and a unit on the same side of the bank share one wire, one driver and one unit a bank.
    f0 stays on its own, because its flop and wire time the code path."""
    sides = quarter_reduce.bank_layout()[0]
    groups = {}
    for index in range(1, 127):
        key = (sides[index], fine_levels(index, slots))
        groups.setdefault(key, []).append(index)
    return {f"joined{number}_{side}": (side, levels, wires)
            for number, ((side, levels), wires) in enumerate(sorted(groups.items()))}


def fine_label(index, slots):
    for label, (_, _, wires) in fine_groups(slots).items():
        if index in wires:
            return label
    return None


def joined_bank(bank_nodes, prefix, slots):
    """Kit devices of one unrotated fine bank, with the units of each joined wire at m = count."""
    sides, ports, other = quarter_reduce.bank_layout()
    if len(bank_nodes) != len(ports):
        raise BenchError(f"{prefix}: bank has {len(bank_nodes)} nodes, fine_bank {len(ports)}")
    mapping = dict(zip(ports, bank_nodes))
    unit_ports, unit_body = quarter_reduce.unit_devices()
    groups = fine_groups(slots)

    lines, counts = [], {}
    for position, side in sorted(sides.items()):
        wire = mapping[f"f{position}"]
        if wire != f"f{position}" or mapping[f"fb{position}"] != f"fb{position}":
            raise BenchError(f"{prefix}: unit {position} is not on its own code wire")
        label = fine_label(position, slots)
        if label is None:
            lines.append(f"X{prefix}unit{position} {mapping[side]} f{position} fb{position} "
                         f"{mapping['vdd']} {mapping['vss']} fine_unit")
            continue
        if groups[label][0] != side:
            raise BenchError(f"{prefix}: unit {position} is not on the side of {label}")
        counts[label] = counts.get(label, 0) + 1

    for label, count in sorted(counts.items()):
        nodes = [mapping[groups[label][0]], f"f_{label}", f"fb_{label}", mapping["vdd"],
                 mapping["vss"]]
        lines += quarter_reduce.multiplied(unit_body, unit_ports, nodes, f"{prefix}{label}_", count)
    for line in other:
        words = line.split()
        lines.append(" ".join([words[0][0] + prefix + words[0][1:]]
                              + [quarter_reduce.mapped(node, mapping, prefix)
                                 for node in words[1:3]] + words[3:]))
    return lines


def deck_bank_nodes(node, inner):
    return ([node, inner] + [f"f{index}" for index in range(127)]
            + [f"fb{index}" for index in range(127)] + ["vpwr", "0"])


def last_cell(slots):
    return min(max(coarse for coarse, _ in slots) + 1, 15)


def line_cells(slots=SLOTS):
    """Segment 1 between L0 and L1, flattened, and the bank on L0, both with joined units. The
    coarse chain stops one cell past the highest turning cell, whose return input is tied high
    as the chain's end cell holds it."""
    ports, body = quarter_reduce.read_subckt(ROOT / "spice" / "segment.spice", "segment")
    nodes = (["l0", "l1"] + [f"c{index}" for index in range(15)]
             + deck_bank_nodes("", "")[2:])
    if len(nodes) != len(ports):
        raise BenchError(f"segment has {len(ports)} ports, the deck gives {len(nodes)}")
    mapping = dict(zip(ports, nodes))
    prefix = "seg_"
    end = last_cell(slots)
    lines, kept, capacitors = [], set(), []
    for line in body:
        words = line.split()
        if words[0][0] in "Xx":
            name, pins, cell, params = quarter_reduce.instance(line)
            if cell in ("coarse_cell", "entry_cell"):
                index = int(name[1:])
                if index > end:
                    continue
                if index == end:
                    pins = pins[:2] + ["vpwr"] + pins[3:]
            kept.update(pins)
            pins = [quarter_reduce.mapped(pin, mapping, prefix) for pin in pins]
            if cell == "fine_bank":
                lines += joined_bank(pins, f"{prefix}bank_", slots)
            else:
                lines.append(" ".join([f"X{prefix}{name[1:]}"] + pins + [cell] + params))
        elif words[0][0] in "Cc":
            capacitors.append(words)
        else:
            raise BenchError(f"segment: unexpected line {line}")
    for words in capacitors:
        if words[1] in kept:
            lines.append(" ".join([words[0][0] + prefix + words[0][1:]]
                                  + [quarter_reduce.mapped(node, mapping, prefix)
                                     for node in words[1:3]] + words[3:]))
    lines += joined_bank(deck_bank_nodes("l0", "l0_inner"), "bank_l0_", slots)
    return "\n".join(lines)


def line_codes(schedule, vdd, slots=SLOTS):
    """Code sources, flops, drivers and wire estimates of the line deck. Coarse wires past the
    last drawn cell drive nothing and are left out."""
    clock_edges = [0.2e-9] + [start for start, _, _ in schedule]

    def changes_of(bits):
        return [(0.0, bits[0])] + [(start, bits[slot]) for slot, (start, _, _) in enumerate(schedule)]

    lines = []
    for wire, port, count in (("c", "coarse", min(last_cell(slots) + 1, 15)), ("f", "fine", 1)):
        for index in range(count):
            name = f"{wire}{index}"
            output = f"{port}{index}"
            bits = [code_bit(slot, wire, index, slots) for slot in range(len(slots))]
            if index == 0:
                # D takes the next slot's level 1.5 ns after each clk_div edge
                changes = [(0.0, bits[0])]
                changes += [(start + 1.5e-9, bits[slot + 1])
                            for slot, (start, _, _) in enumerate(schedule[:-1])]
                lines.append(f"Vd_{name} d_{name} 0 {levels_pwl(changes, vdd)}")
                lines.append(f"Xflop_{name} clk_div d_{name} 0 0 vpwr vpwr {output} "
                             "sky130_fd_sc_hd__dfxtp_1")
            else:
                lines.append(f"V{name} {output} 0 {levels_pwl(changes_of(bits), vdd)}")
            complement = f"fb{index}" if wire == "f" else f"{name}_b"
            lines.append(f"Xdrive_{name} {output} {name} {complement} vpwr 0 code_driver")
            lines.append(f"Cwire_{name} {name} 0 10f")

    driver_ports, driver_body = quarter_reduce.driver_devices()
    for label, (_, levels, wires) in fine_groups(slots).items():
        count = len(wires)
        lines.append(f"Vfine_{label} fine_{label} 0 {levels_pwl(changes_of(levels), vdd)}")
        lines += quarter_reduce.multiplied(driver_body, driver_ports,
                                           [f"fine_{label}", f"f_{label}", f"fb_{label}", "vpwr",
                                            "0"], f"drive_{label}_", count)
        lines.append(f"Cwire_f_{label} f_{label} 0 {10 * count}f")
    return "\n".join(lines), clock_edges


def slot_edges(edges, start, end, slot, what, slots=SLOTS):
    found = edges[(edges >= start) & (edges < end)]
    if found.size != burst_cycles(slot, slots):
        raise BenchError(f"slot {slot}: {found.size} {what} for {burst_cycles(slot, slots)} reference "
                         "pulses (a pulse lost, or the segment longer than the slot)")
    return found


def line_figures(time, signals, schedule, vdd, slots=SLOTS):
    """Rise and fall delays of the segment and of the gate in every slot, the narrowest pulse at
    L1, and the code delays where the deck holds slots 1 and 4, all in seconds. The first pulse
    of each burst is not timed."""
    ref, l0, l1, clk_div, f0, c0 = signals
    half = vdd / 2
    edges = {}
    for name, signal in (("ref", ref), ("l0", l0), ("l1", l1)):
        edges[name] = (isf.rising_edges(time, signal, half), falling_edges(time, signal, half))

    figures = {name: [] for name in ("segment_rise", "segment_fall", "gate_rise", "gate_fall")}
    high, low = [], []
    for slot, (start, _, end) in enumerate(schedule):
        found = {}
        for name, (rises, falls) in edges.items():
            found[name] = (slot_edges(rises, start, end, slot, f"{name} rising edges", slots),
                           slot_edges(falls, start, end, slot, f"{name} falling edges", slots))
        for index, edge in enumerate(("rise", "fall")):
            l0_edges, l1_edges = found["l0"][index], found["l1"][index]
            figures[f"segment_{edge}"].append(np.mean((l1_edges - l0_edges)[1:]))
            figures[f"gate_{edge}"].append(np.mean((l0_edges - found["ref"][index])[1:]))
        l1_rises, l1_falls = found["l1"]
        if np.any(l1_falls <= l1_rises):
            raise BenchError(f"slot {slot}: L1 falls before it rises")
        high.append(np.min(l1_falls - l1_rises))
        low.append(np.min(l1_rises[1:] - l1_falls[:-1]))
    figures = {name: np.array(values) for name, values in figures.items()}
    figures["l1_high_min"] = float(np.min(high))
    figures["l1_low_min"] = float(np.min(low))
    if tuple(slots[:5]) != SLOTS[:5]:
        return figures

    # c0 rises in slot 1 (coarse 1), and falls in slot 4 (0, 32), where f0 rises
    clock_rises = isf.rising_edges(time, clk_div, half)
    code = []
    for slot, signal, rising in ((1, c0, True), (4, c0, False), (4, f0, True)):
        start, rise, _ = schedule[slot]
        clock = first_after(clock_rises, start - 0.5e-9, rise, f"clk_div edge at slot {slot}")
        wire = (isf.rising_edges if rising else falling_edges)(time, signal, half)
        code.append(first_after(wire, clock, rise, f"code wire edge at slot {slot}") - clock)
    figures["code"] = np.array(code)
    return figures


def joined_line_figures(parts):
    """Figures of the line decks in the order of SLOTS."""
    line = {name: np.concatenate([part[name] for part in parts])
            for name in ("segment_rise", "segment_fall", "gate_rise", "gate_fall")}
    line["l1_high_min"] = min(part["l1_high_min"] for part in parts)
    line["l1_low_min"] = min(part["l1_low_min"] for part in parts)
    codes = [part["code"] for part in parts if "code" in part]
    if len(codes) != 1:
        raise BenchError(f"{len(codes)} line decks timed the code wires, not one")
    line["code"] = codes[0]
    return line


def fit_edge(segment, edge):
    """t0, tc, tf and bow of one edge's segment equation, delays in seconds. tf is the unit up to
    the knee at the first fine slot, and tf (1 + bow) the unit from there to the second."""
    if len(segment) != len(SLOTS):
        raise BenchError(f"{edge}: {len(segment)} segment delays for {len(SLOTS)} slots")
    delays = dict(zip(SLOTS, segment))
    (_, t0), ((_, knee), low), ((_, fine), high), ((coarse, _), top) = (
        (code, delays[code]) for code in FIT_SLOTS)
    tc = (top - t0) / coarse
    tf = (low - t0) / knee
    if tc <= 0 or tf <= 0:
        raise BenchError(f"{edge} delay does not grow with the code (tc {tc * 1e12:.2f} ps, "
                         f"tf {tf * 1e12:.3f} ps)")
    bow = (high - low) / (fine - knee) / tf - 1
    if bow <= -1:
        raise BenchError(f"{edge} fine bow {bow:.3f}: the delay does not grow above fine {knee}")
    return t0 * 1e12, tc * 1e12, tf * 1e12, bow


def element_steps(segment, edge):
    """Steps of the measured coarse elements (ps), each the delay at fine 0 over the code below.
    The remaining elements share what is left of the 15 steps, which must be positive too."""
    delays = dict(zip(SLOTS, segment))
    steps = [(delays[(element + 1, 0)] - delays[(element, 0)]) * 1e12
             for element in range(MEASURED_ELEMENTS)]
    rest = (delays[FIT_SLOTS[3]] - delays[(MEASURED_ELEMENTS, 0)]) * 1e12
    for element, step in enumerate(steps):
        if step <= 0:
            raise BenchError(f"{edge} step of coarse element {element} is {step:.2f} ps")
    if rest <= 0:
        raise BenchError(f"{edge} delay at coarse 15 is not above coarse {MEASURED_ELEMENTS}")
    return steps


def fine_gain(segment, edge):
    """Fine delay from coarse 0 to 1 at the gain slot's fine code, as a ratio."""
    delays = dict(zip(SLOTS, segment))
    coarse, fine = GAIN_SLOT
    above = delays[GAIN_SLOT] - delays[(coarse, 0)]
    below = delays[(0, fine)] - delays[(0, 0)]
    if above <= 0 or below <= 0:
        raise BenchError(f"{edge} fine delay at fine {fine} is not positive at coarse 0 and "
                         f"{coarse} ({below * 1e12:.2f} and {above * 1e12:.2f} ps)")
    return above / below


def fit_line(rise, fall):
    """Segment equations of both edges, named as the model's parameters."""
    fitted = {}
    for suffix, segment, edge in (("", rise, "rising"), ("_fall", fall, "falling")):
        t0, tc, tf, bow = fit_edge(segment, edge)
        fitted.update({f"t0{suffix}_ps": t0, f"tc{suffix}_ps": tc, f"tf{suffix}_ps": tf,
                       f"bow{suffix}": bow, f"fine_gain{suffix}": fine_gain(segment, edge)})
        for element, step in enumerate(element_steps(segment, edge)):
            fitted[f"element{element}{suffix}_ps"] = step
    return fitted


# Divider, step flops and gate copy

def flop_sources(period, vdd):
    start = 0.5e-9
    clock = (f"pulse(0 {vdd} {start:.4e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.9e} "
               f"{period:.9e})")
    release = start + RESET_RELEASE_CYCLES * period
    reset = levels_pwl([(0.0, 0), (release, 1)], vdd)
    return clock, reset, release, start + FLOP_CYCLES * period


def flop_figures(time, signals, period, release, vdd):
    ref, clk_div, launch, sample, step_a, step_b, _ = signals
    half = vdd / 2
    ref_rises = isf.rising_edges(time, ref, half)
    ref_falls = falling_edges(time, ref, half)

    divided = isf.rising_edges(time, clk_div, half)
    divided = divided[divided > 4 * period]
    if divided.size < 2 or abs(divided[-1] - divided[-2] - 8 * period) > period / 2:
        raise BenchError("div8 output does not rise once every eight reference cycles")
    figures = {"div_clk_ps": divided[-1] - last_before(ref_rises, divided[-1])}
    for name, signal in (("div_launch_ps", launch), ("div_sample_ps", sample)):
        rises = isf.rising_edges(time, signal, half)
        rises = rises[rises > 4 * period]
        if rises.size == 0:
            raise BenchError(f"{name.split('_')[1]} never rises")
        figures[name] = rises[-1] - last_before(ref_falls, rises[-1])

    end = time[-1]
    a_rise = first_after(isf.rising_edges(time, step_a, half), release, end, "step flop A edge")
    b_rise = first_after(isf.rising_edges(time, step_b, half), a_rise, end, "step flop B edge")
    figures["flop_a_ps"] = a_rise - last_before(ref_rises, a_rise)
    figures["flop_b_ps"] = b_rise - last_before(ref_rises, b_rise)
    return {name: value * 1e12 for name, value in figures.items()}


# Detector

def coarse_skews():
    """Wide skews, the coarse sweep upwards and then downwards."""
    return np.concatenate([PD_WIDE_SKEWS, PD_COARSE_SWEEP, PD_COARSE_SWEEP[::-1]])


def fine_skews(centres):
    """A wide late skew, the upward sweep around the first centre, a wide early skew, the
    downward sweep around the second."""
    up, down = centres
    return np.concatenate([[PD_WIDE_SKEWS[1]], up + PD_FINE_SWEEP, [PD_WIDE_SKEWS[0]],
                           (down + PD_FINE_SWEEP)[::-1]])


def split_sweeps(values, first, count, gap=0):
    """The upward and the downward sweep, which start at `first` and lie `gap` fires apart."""
    return values[first:first + count], values[first + count + gap:]


def pd_sources(period, skews, vdd, cycles=PD_CYCLES_PER_FIRE):
    """L4 as a free-running clock, and one P0 pulse every few cycles at each planned skew."""
    start = 0.5e-9
    fires = [start + (cycles * (number + 1)) * period + skew
             for number, skew in enumerate(skews)]
    stop = start + (cycles * (len(skews) + 1)) * period
    # Nine digits, because a period rounded to four drifts the skews by 10 ps over the run
    data = (f"pulse(0 {vdd} {start:.4e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.9e} "
              f"{period:.9e})")
    return data, pulses_pwl(fires, period / 2 - EDGE, vdd), stop


def pd_decisions(time, signals, period, vdd, cycles=PD_CYCLES_PER_FIRE):
    """Measured skew (P0 minus L4 edge), decision and clk-to-early delay of every fire."""
    p0, l4, early = signals
    half = vdd / 2
    clock = isf.rising_edges(time, p0, half)
    data = isf.rising_edges(time, l4, half)
    early_edges = np.sort(np.concatenate([isf.rising_edges(time, early, half),
                                          falling_edges(time, early, half)]))
    skews, decisions, delays = [], [], []
    for edge in clock:
        nearest = data[np.argmin(np.abs(data - edge))]
        read = edge + cycles * period / 2
        if read > time[-1]:
            raise BenchError("detector run ends before the last decision")
        skews.append(edge - nearest)
        decisions.append(int(np.interp(read, time, early) > half))
        flips = early_edges[(early_edges > edge) & (early_edges < read)]
        delays.append(flips[0] - edge if flips.size else np.nan)
    return np.array(skews), np.array(decisions), np.array(delays)


def pd_threshold(skews, decisions, step):
    """Offset and aperture from a skew sweep. early=1 is expected at large skew."""
    skews, decisions = np.asarray(skews, dtype=float), np.asarray(decisions)
    if skews.size != decisions.size or skews.size < 2:
        raise BenchError("detector sweep is empty or garbled")
    late, early = skews[decisions == 0], skews[decisions == 1]
    if late.size == 0 or early.size == 0:
        raise BenchError("detector sweep never changes its decision")
    highest_late, lowest_early = late.max(), early.min()
    if skews[decisions == 0].min() > skews[decisions == 1].max():
        raise BenchError("detector reads early at small skew and late at large skew")
    offset = (highest_late + lowest_early) / 2
    aperture = max(step, highest_late - lowest_early + step)
    return offset, aperture


def pd_coarse_figures(skews, decisions, delays, planned):
    """Early-path delay, and the planned skews at which the upward and the downward coarse
    sweeps flip (seconds)."""
    wide = len(PD_WIDE_SKEWS)
    if skews.size != len(planned):
        raise BenchError(f"detector fired {skews.size} times, expected {len(planned)}")
    expected = (np.array(PD_WIDE_SKEWS) > 0).astype(int)
    if not np.array_equal(decisions[:wide], expected):
        raise BenchError("detector misreads the wide skews")
    flips = delays[1:wide]
    if np.any(np.isnan(flips)):
        raise BenchError("detector output did not follow a changed decision")
    shift = float(np.mean(skews - planned))
    centres = []
    for sweep_skews, sweep_decisions in zip(split_sweeps(skews, wide, PD_COARSE_SWEEP.size),
                                            split_sweeps(decisions, wide, PD_COARSE_SWEEP.size)):
        offset, _ = pd_threshold(sweep_skews, sweep_decisions, PD_COARSE_STEP)
        centres.append(offset - shift)
    return {"pd_ps": float(np.max(flips)) * 1e12}, tuple(centres)


def pd_fine_figures(skews, decisions, planned):
    """Offset and aperture from both fine sweeps. The aperture spans every skew whose answer
    depended on the sweep direction, plus one step."""
    if skews.size != len(planned):
        raise BenchError(f"detector fired {skews.size} times, expected {len(planned)}")
    turn = PD_FINE_SWEEP.size + 1
    if decisions[0] != 0 or decisions[turn] != 1:
        raise BenchError("detector misreads a wide skew of the fine sweep")
    for name, part in zip(("upward", "downward"),
                          split_sweeps(decisions, 1, PD_FINE_SWEEP.size, gap=1)):
        if part.min() == part.max():
            raise BenchError(f"the {name} fine sweep never changes its decision")
    sweep = np.ones(skews.size, dtype=bool)
    sweep[[0, turn]] = False
    offset, aperture = pd_threshold(skews[sweep], decisions[sweep], PD_FINE_STEP)
    return {"pd_offset_ps": offset * 1e12, "pd_aperture_ps": aperture * 1e12}


# Runs

class Simulator:
    def __init__(self, work, header, netlist, vdd):
        self.work, self.header, self.netlist, self.vdd = Path(work), header, netlist, vdd
        self.cpu = 0.0

    def run(self, name, template, fields, count, stop, step):
        text = (ROOT / "benches" / template).read_text()
        fields = dict(fields, HEADER=self.header, NETLIST=self.netlist, ROOT=str(ROOT),
                      VDD=f"{self.vdd:g}", OUTPUT=f"{name}.txt", STOP=f"{stop:.6e}",
                      STEP=f"{step:.4e}")
        for key, value in fields.items():
            text = text.replace(f"@{key}@", value)
        leftover = re.search(r"@[A-Z_]+@", text)
        if leftover:
            raise BenchError(f"{template}: unfilled field {leftover.group()}")
        deck, log, output = (self.work / f"{name}{suffix}" for suffix in (".sp", ".log", ".txt"))
        deck.write_text(text)
        output.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, stdout=handle,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        failed = [line for line in log.read_text(errors="replace").splitlines()
                  if line.lower().startswith("error") or "timestep too small" in line.lower()
                  or "simulation interrupted" in line.lower()]
        if result.returncode != 0 or failed or not output.exists():
            raise BenchError(f"ngspice failed on {deck.name} (see {log.name})")
        return read_waves(output, count)


def model_parameters(line, flops, detector):
    """The model's parameters (ps) from the figures of the line, flop and detector decks."""
    parameters = fit_line(line["segment_rise"], line["segment_fall"])
    middle = SLOTS.index((0, 64))
    parameters["gate_ps"] = line["gate_rise"][middle] * 1e12
    parameters["gate_fall_ps"] = line["gate_fall"][middle] * 1e12
    parameters["code_ps"] = float(np.max(line["code"])) * 1e12
    for name in ("flop_a_ps", "flop_b_ps", "div_clk_ps", "div_launch_ps", "div_sample_ps"):
        parameters[name] = flops[name]
    parameters.update(detector)
    return {name: parameters[name] for name in run_logic.CORNER_KEYS}


def line_side_figures(line):
    side = {}
    for edge in ("rise", "fall"):
        for (coarse, fine), value in zip(SLOTS, line[f"segment_{edge}"]):
            side[f"segment_{edge}_c{coarse}_f{fine}_ps"] = value * 1e12
    side["l1_high_min_ps"] = line["l1_high_min"] * 1e12
    side["l1_low_min_ps"] = line["l1_low_min"] * 1e12
    return side


def measure(simulator, fref_mhz):
    """Every model parameter at the simulator's corner, with the side figures."""
    vdd = simulator.vdd
    period = 1e-6 / fref_mhz

    parts, length = [], 0.0
    for name, slots in zip(("model_segment", "model_segment_top"), LINE_DECKS):
        schedule, stop = line_schedule(period, slots)
        codes, clock_edges = line_codes(schedule, vdd, slots)
        fields = {"REF_PWL": reference_pwl(schedule, period, vdd, slots),
                  "CLK_PWL": pulses_pwl(clock_edges, 1e-9, vdd), "CODES": codes,
                  "CELLS": line_cells(slots)}
        time, signals = simulator.run(name, "model_line.sp", fields, 6, stop, LINE_STEP)
        parts.append(line_figures(time, signals, schedule, vdd, slots))
        length += stop
    line = joined_line_figures(parts)
    side = line_side_figures(line)
    side["segment_deck_ns"] = length * 1e9
    for element in range(MEASURED_ELEMENTS):
        step = line["segment_rise"][SLOTS.index((element + 1, 0))] - line["segment_rise"][
            SLOTS.index((element, 0))]
        side[f"element{element}_codes"] = step / (line["segment_rise"][SLOTS.index((0, 32))]
                                                  - line["segment_rise"][0]) * 32

    clock, reset, release, stop = flop_sources(period, vdd)
    time, signals = simulator.run("model_flop", "model_flop.sp",
                                  {"CLK_PWL": clock, "RESET_PWL": reset}, 7, stop, FLOP_STEP)
    flops = flop_figures(time, signals, period, release, vdd)

    planned = coarse_skews()
    data, clock, stop = pd_sources(period, planned, vdd)
    time, signals = simulator.run("model_pd_coarse", "model_pd.sp",
                                  {"DATA_PWL": data, "CLOCK_PWL": clock}, 3, stop, PD_STEP)
    skews, decisions, delays = pd_decisions(time, signals, period, vdd)
    detector, centres = pd_coarse_figures(skews, decisions, delays, planned)

    planned = fine_skews(centres)
    data, clock, stop = pd_sources(period, planned, vdd)
    time, signals = simulator.run("model_pd_fine", "model_pd.sp",
                                  {"DATA_PWL": data, "CLOCK_PWL": clock}, 3, stop,
                                  PD_FINE_RUN_STEP)
    skews, decisions, _ = pd_decisions(time, signals, period, vdd)
    detector.update(pd_fine_figures(skews, decisions, planned))

    return model_parameters(line, flops, detector), side


def write_parameters(path, parameters, title):
    lines = [f"# {title}"] + [f"{name} {parameters[name]:.6g}" for name in run_logic.CORNER_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


# Area

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise BenchError(f"unknown suffix in {text}")
    return float(match.group(1)) * scale[suffix]


def read_subcircuits(text):
    """Name to its default parameters, device (w, l) texts and child (name, parameters)."""
    joined = re.sub(r"\n\+", " ", text)
    circuits, current = {}, None
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if keyword == ".subckt":
            current = words[1]
            circuits[current] = {"params": values, "devices": [], "children": []}
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                if "w" not in values or "l" not in values:
                    raise BenchError(f"{current}: device without w or l: {line.strip()}")
                circuits[current]["devices"].append((values["w"], values["l"]))
            elif not model.startswith("sky130_fd_pr__"):
                circuits[current]["children"].append((model, values))
    return circuits


def size(text, params):
    """A device size in um, from a number or a {expression} of subcircuit parameters."""
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        for name in sorted(params, key=len, reverse=True):
            expression = re.sub(rf"\b{name}\b", f"({params[name]})", expression)
        if not re.fullmatch(r"[0-9.eE+\-*/() ]+", expression):
            raise BenchError(f"cannot evaluate {text}")
        return float(eval(expression))  # arithmetic only, checked above
    return spice_number(text)


def gate_area(circuits, name, params=None, seen=()):
    if name not in circuits:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    if name in seen:
        raise BenchError(f"subcircuit {name} contains itself")
    circuit = circuits[name]
    values = {key: size(value, {}) for key, value in circuit["params"].items()}
    values.update(params or {})
    total = sum(size(w, values) * size(l, values) for w, l in circuit["devices"])
    for child, overrides in circuit["children"]:
        given = {key: size(value, values) for key, value in overrides.items()}
        total += gate_area(circuits, child, given, seen + (name,))
    return total


def area_estimate(netlist):
    circuits = {}
    kit = Path(environment("PDK_ROOT")) / KIT_CELLS
    kit_text = kit.read_text()
    for name in ("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__dfxtp_1"):
        match = re.search(rf"^\.subckt {name} .*?^\.ends", kit_text, re.M | re.S)
        if not match:
            raise BenchError(f"{name} is not in the kit's cell netlist")
        circuits.update(read_subcircuits(match.group(0)))
    circuits.update(read_subcircuits(Path(netlist).read_text()))
    for level in AREA_LEVELS:
        circuits.update(read_subcircuits((ROOT / "spice" / level).read_text()))
    return gate_area(circuits, AREA_TOP) * LAYOUT_FACTOR


# Loop model

def loop_figures(results):
    """Worst lock and relock, and the failed checks, over (case, outcome) pairs. A lock or
    relock case without its figure stops the bench; a listed miss gives no figure and is counted
    in listed_misses."""
    lock, relock = [], []
    for case, outcome in results:
        if case.case not in ("lock", "relock") or run_logic.listed(case):
            continue
        if "lock_cycles" not in outcome.figures:
            raise BenchError(f"{case.label}: no lock within the model's 800 cycles "
                             f"({'; '.join(outcome.errors[:2])})")
        lock.append(outcome.figures["lock_cycles"])
        if case.case == "relock":
            if "relock_cycles" not in outcome.figures:
                raise BenchError(f"{case.label}: did not settle after the step "
                                 f"({'; '.join(outcome.errors[:2])})")
            relock.append(outcome.figures["relock_cycles"])
    if not lock or not relock:
        raise BenchError("no lock or no relock case ran")
    summary = run_logic.summarize(results)
    figures = {"lock_cycles": int(max(lock)), "relock_cycles": int(max(relock)),
               "scenario_failures": summary["failures"], "listed_misses": summary["listed_misses"],
               "cases_run": len(results)}
    # A drift case that ends before its carries gives no jump, so the row has no figure
    if "carry_jump_ps" in summary:
        figures["carry_jump_ps"] = summary["carry_jump_ps"]
    return figures


def run_model(work, corner, fref_mhz, parameters):
    """Every case of the corner at this reference, on the given parameters. The case lines go to
    model_cases.log, because the harness's ERROR lines would read as a failure of the bench."""
    log_dir = Path(work) / "model_logs"
    log_dir.mkdir(parents=True, exist_ok=True)
    binary = run_logic.build(ROOT / "rtl", Path(work) / "verilator")
    results = []
    with open(Path(work) / "model_cases.log", "w") as log:
        for case in run_logic.corner_cases(corner, fref_mhz):
            outcome = run_logic.run_case(binary, case, 1, log_dir, parameters)
            verdict = "PASS" if outcome.passed else "FAIL"
            if run_logic.listed(case):
                verdict = "STALE" if outcome.passed else "MISS"
            log.write(f"{verdict} {case.scenario} {case.label} "
                      + " ".join(f"{name}={outcome.figures[name]:g}"
                                 for name in ("lock_cycles", "relock_cycles", "quarter_error_ps")
                                 if name in outcome.figures) + "\n")
            for error in outcome.errors[:3]:
                log.write(f"    {error}\n")
            results.append((case, outcome))
    return loop_figures(results)


# Preset release

def lock_code(binary, corner, fref_mhz, parameters, log_dir):
    """Code at which the model locks from reset."""
    case = run_logic.Case(1, "lock", corner, fref_mhz)
    outcome = run_logic.run_case(binary, case, 1, log_dir, parameters)
    if not outcome.passed or not {"lock_coarse", "lock_fine"} <= outcome.figures.keys():
        raise BenchError(f"{case.label}: no lock code ({'; '.join(outcome.errors[:2])})")
    return int(outcome.figures["lock_coarse"]), int(outcome.figures["lock_fine"])


def preset_trace(binary, corner, fref_mhz, parameters, preset, run_cycles, log_dir):
    """Trace lines of the model released from a preset code into tracking with hold set."""
    case = run_logic.Case(6, "preset", corner, fref_mhz,
                          {"preset_coarse": preset[0], "preset_fine": preset[1],
                           "run_cycles": run_cycles})
    command = [str(binary)] + run_logic.plusargs(case, parameters, 1)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{case.label}: timed out") from error
    text = done.stdout + done.stderr
    (Path(log_dir) / "preset.log").write_text(text)
    outcome = run_logic.parse_output(text, done.returncode)
    if not outcome.passed:
        raise BenchError(f"{case.label}: {'; '.join(outcome.errors[:2]) or 'failed'}")
    return [line for line in text.splitlines() if line.startswith("trace ")]


# Command

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run under signoff sim")
    return value


def measure_here(fref_mhz):
    """Measure at the corner that signoff set up, and keep the parameter file in its folder."""
    work = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    simulator = Simulator(work, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                          float(environment("SIGNOFF_VDD")))
    parameters, side = measure(simulator, fref_mhz)
    path = work / "parameters.txt"
    write_parameters(path, parameters, f"{corner}: measured by benches/model.py at "
                                       f"{fref_mhz:g} MHz")
    return corner, path, parameters, side, simulator.cpu


def main():
    print(f"area_estimate_um2 = {area_estimate(environment('SIGNOFF_NETLIST')):.0f}")

    # The area row runs without a reference frequency and needs no simulation
    given = os.environ.get("SIGNOFF_FREF_MHZ")
    if not given:
        print("no reference frequency: area only", file=sys.stderr)
        return 0

    fref_mhz = float(given)
    corner, path, parameters, side, cpu = measure_here(fref_mhz)
    for name, value in side.items():
        print(f"{name} = {value:.4g}")
    print(f"measurement_cpu_s = {cpu:.1f}")
    for name, value in parameters.items():
        print(f"{name} = {value:.4g}")

    figures = run_model(Path(environment("SIGNOFF_DIR")), corner, fref_mhz,
                        run_logic.read_corner(path))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    import run_cost

    try:
        sys.exit(main())
    except (BenchError, quarter_reduce.ReduceError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        run_cost.record_command_cost()
