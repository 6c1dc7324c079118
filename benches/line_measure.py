"""Figures of the line bench from the waveforms of its whole-line and segment decks, and of the sweep decks."""

import bisect
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import line_deck  # noqa: E402
import line_segment  # noqa: E402
import wrdata  # noqa: E402

WAVES = "line_waves.txt"
# An edge is timed for a code when it enters L0 this long after the code change, once the
# driven wires have settled.
INPUT_GUARD = 0.25e-9
SETTLED = 0.05e-9
HISTORY = line_deck.HISTORY
# a coarse control crosses within this long of its source's change, and the taps hold
# their level this long after it
CHANGE_WINDOW = 0.5e-9
QUIET = 0.1e-9
COARSE_BITS = line_deck.COARSE_CODES - 1
TOP_CODE = line_deck.FINE_CODES - 1
SAMPLE_CYCLES = 8
SEGMENTS = 4


class MeasureError(Exception):
    pass


def cubic_root(times, values, level, low, high):
    """Time in [low, high] at which the cubic through four samples reaches level."""
    def cubic(at):
        total = 0.0
        for i, (time_i, value_i) in enumerate(zip(times, values)):
            term = value_i
            for j, time_j in enumerate(times):
                if j != i:
                    term *= (at - time_j) / (time_i - time_j)
            total += term
        return total - level

    below = cubic(low) < 0
    for _ in range(50):
        middle = (low + high) / 2
        if (cubic(middle) < 0) == below:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossings(time, wave, level, rising=True):
    """Times at which wave passes level in one direction, on the cubic through the two samples either side."""
    found = []
    for i in range(1, len(time)):
        before, after = wave[i - 1], wave[i]
        if not (rising and before < level <= after or not rising and before > level >= after):
            continue
        if 2 <= i < len(time) - 1:
            window = slice(i - 2, i + 2)
            origin = time[i - 1]
            times = [(value - origin) * 1e12 for value in time[window]]
            root = cubic_root(times, wave[window], level, times[1], times[2])
            found.append(origin + root * 1e-12)
        else:
            fraction = (level - before) / (after - before)
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def edges(time, wave, level):
    """Every crossing of level as (time, rising), in time order."""
    found = [(edge, True) for edge in crossings(time, wave, level)]
    found += [(edge, False) for edge in crossings(time, wave, level, rising=False)]
    return sorted(found)


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no column {name} in the waveform file")
    return waves[name]


def value_at(time, wave, when):
    index = bisect.bisect_left(time, when)
    if index >= len(time):
        raise MeasureError(f"no sample at {when:.4e} s")
    return wave[index]


def coarse_code(waves, when, level):
    """Coarse code from the c wires, which must form a thermometer code."""
    time = waves["time"]
    bits = [value_at(time, column(waves, f"v(c{bit})"), when) > level for bit in range(COARSE_BITS)]
    code = sum(bits)
    if bits != [True] * code + [False] * (COARSE_BITS - code):
        raise MeasureError(f"coarse wires at {when:.4e} s are not a thermometer code")
    return code


def check_fine_code(waves, code, when, level):
    """Unit code-1 on and unit code off, so the wires hold exactly this code."""
    time = waves["time"]
    for unit, on in ((code - 1, True), (code, False)):
        if 0 <= unit < TOP_CODE:
            if (value_at(time, column(waves, f"v(f{unit})"), when) > level) != on:
                raise MeasureError(f"fine unit {unit} is {'off' if on else 'on'} at fine code {code}")


def alternating(found, name, first_rising=True):
    for index, (_, rising) in enumerate(found):
        if rising != (first_rising == (index % 2 == 0)):
            raise MeasureError(f"{name}: edges do not alternate from a {'rising' if first_rising else 'falling'} one")


def codes_over(spans, start, stop):
    return [code for code, begin, end in spans if begin < stop and end > start]


def within_one_step(spans, start, stop):
    codes = codes_over(spans, start, stop)
    return max(codes) - min(codes) <= 1


def sampled_pulses(p0, l0_rising, period):
    """(L0 launch, high time) of each pulse that the copy passed. The copy passes one
    reference pulse in eight, so every pulse must start within a quarter period of a rising
    L0 edge, the pulses must come exactly eight cycles apart, and none may be missing at
    either end of the clock."""
    alternating(p0, "p0")
    if len(p0) % 2:
        raise MeasureError("p0 is high when the clock stops")
    pulses, ranks = [], []
    for (rise, _), (fall, _) in zip(p0[::2], p0[1::2]):
        rank = min(range(len(l0_rising)), key=lambda index: abs(l0_rising[index] - rise))
        if abs(l0_rising[rank] - rise) > period / 4:
            raise MeasureError(f"P0 pulse at {rise:.4e} s lies outside the cycle of every L0 edge")
        if not 0 < fall - rise < period:
            raise MeasureError(f"P0 pulse at {rise:.4e} s is {fall - rise:.4e} s high, not one pulse")
        pulses.append((l0_rising[rank], fall - rise))
        ranks.append(rank)
    if not ranks:
        raise MeasureError("the copy passed no pulse under the clock")
    if any(later - earlier != SAMPLE_CYCLES for earlier, later in zip(ranks, ranks[1:])):
        raise MeasureError(f"P0 pulses at reference cycles {ranks}, not one in {SAMPLE_CYCLES}")
    if ranks[0] > SAMPLE_CYCLES + 1 or len(l0_rising) - 1 - ranks[-1] >= SAMPLE_CYCLES:
        raise MeasureError(f"P0 pulses at reference cycles {ranks} leave out a sample at an end of the clock")
    return pulses


def phase_widths(found, launched, spans):
    """High and low times of one node's edges, each kept only when every code in force over
    the flight of its two edges lies within one step, so a jump between code groups is not
    read as a phase."""
    high, low = [], []
    for index in range(len(found) - 1):
        (start, rising), (stop, _) = found[index], found[index + 1]
        if not within_one_step(spans, launched[index], stop):
            continue
        (high if rising else low).append(stop - start)
    if not high or not low:
        raise MeasureError("no high or no low phase lies within one code step")
    return min(high), min(low)


def fine_part(waves, plan, level):
    time = waves["time"]
    stop = plan.fine_stop
    nodes = {}
    for node in ("l0", "l4"):
        found = [edge for edge in edges(time, column(waves, f"v({node})"), level) if edge[0] < stop]
        if len(found) != plan.fine_edges:
            raise MeasureError(f"{node} has {len(found)} edges under the clock, expected {plan.fine_edges}")
        alternating(found, node)
        nodes[node] = found
    p0 = [edge for edge in edges(time, column(waves, "v(p0)"), level) if edge[0] < stop]
    delays = []
    launched = []
    for (entered, rising), (left, _) in zip(nodes["l0"], nodes["l4"]):
        if not 0 < left - entered < 2 * plan.period:
            raise MeasureError(f"L4 edge at {left:.4e} s lies outside the cycle of its L0 edge at {entered:.4e} s")
        before = launched[-HISTORY] if len(launched) >= HISTORY else None
        delays.append((before, entered, left, rising, left - entered))
        launched.append(entered)
    pulses = sampled_pulses(p0, [entered for entered, rising in nodes["l0"] if rising], plan.period)

    spans = plan.spans()
    sweep = None
    rise, fall = {}, {}
    for code, start, stop in spans:
        check_fine_code(waves, code, stop - SETTLED, level)
        coarse = coarse_code(waves, stop - SETTLED, level)
        if sweep is not None and coarse != sweep:
            raise MeasureError(f"coarse code moves from {sweep} to {coarse} under the clock")
        sweep = coarse
        for rising, found in ((True, rise), (False, fall)):
            clean = [delay for before, entered, left, edge_rising, delay in delays
                     if edge_rising == rising and before is not None and before >= start + INPUT_GUARD
                     and left <= stop]
            if not clean:
                raise MeasureError(f"fine code {code} has no {'rising' if rising else 'falling'} edge inside its window")
            found[code] = clean[-1]

    launched = [entered for entered, _ in nodes["l0"]]
    l4_high, l4_low = phase_widths(nodes["l4"], launched, spans)
    p0_high = [high for entered, high in pulses if within_one_step(spans, entered, entered + high)]
    if not p0_high:
        raise MeasureError("no P0 pulse lies within one code step")
    return rise, fall, sweep, {"l4": (l4_high, l4_low), "p0": min(p0_high)}


def check_coarse_change(waves, code, start, taps, level):
    """The change to `code` must find the forward input of element code-1 low in every
    segment: every tap before L4 at that element's safe level, its last edge far enough
    back to have passed the forward chain, and no edge close after."""
    time = waves["time"]
    bit = code - 1
    crossing = [when for when, rising in edges(time, column(waves, f"v(c{bit})"), level)
                if rising and start <= when < start + CHANGE_WINDOW]
    if len(crossing) != 1:
        raise MeasureError(f"coarse control {bit} does not rise once at the change to coarse {code}")
    when = crossing[0]
    for index, found in enumerate(taps[:-1]):
        if (value_at(time, column(waves, f"v(l{index})"), when) > level) != (bit % 2 == 1):
            raise MeasureError(f"coarse control {bit} changes with its element's input high in segment {index + 1}")
        last = [edge for edge, _ in found if edge <= when]
        if last and when - last[-1] < line_deck.FORWARD_DELAY * bit + QUIET:
            raise MeasureError(f"coarse control {bit} changes before L{index}'s edge has passed element {bit}")
        if any(when < edge < when + QUIET for edge, _ in found):
            raise MeasureError(f"coarse control {bit} changes next to an edge at L{index}")


def coarse_part(waves, slots, after, taps_timed, level):
    """Rising and falling delay from L0 to the last of taps_timed at each coarse slot. An
    edge is paired with the output edge of the same rank, because it may leave after the
    next slot has started."""
    time = waves["time"]
    taps = [[edge for edge in edges(time, column(waves, f"v(l{index})"), level) if edge[0] >= after]
            for index in range(taps_timed)]
    last = taps_timed - 1
    expected = sum(len(slot_edges) for _, _, _, slot_edges, _ in slots)
    for index, found in enumerate(taps):
        if len(found) != expected:
            raise MeasureError(f"L{index} has {len(found)} edges over the coarse slots, expected {expected}")
        alternating(found, f"L{index} over the coarse slots")
    pairs = list(zip(taps[0], taps[last]))
    if any(out <= into for (into, _), (out, _) in pairs):
        raise MeasureError(f"an L{last} edge comes before its L0 edge in the coarse slots")

    rise, fall = {}, {}
    for index, (code, start, stop, slot_edges, first_rising) in enumerate(slots):
        slot = [(into, rising, out - into) for (into, rising), (out, _) in pairs if start <= into < stop]
        if len(slot) != len(slot_edges) or slot[0][1] != first_rising:
            raise MeasureError(f"coarse slot {code}: {len(slot)} edges at L0, expected {len(slot_edges)}")
        if coarse_code(waves, slot[0][0], level) != code:
            raise MeasureError(f"coarse slot {code} runs at another code")
        check_fine_code(waves, 0, slot[0][0], level)
        if index:
            check_coarse_change(waves, code, start, taps, level)
        rise[code] = next(delay for _, rising, delay in slot if rising)
        fall[code] = next(delay for _, rising, delay in slot if not rising)
    return rise, fall


def single_steps(delays):
    """(code, step) of every timed code whose next code is timed too."""
    return [(code, delays[code + 1] - delays[code]) for code in sorted(delays) if code + 1 in delays]


def spread(steps):
    """Largest difference of one step from the mean step over the mean, signed."""
    mean = sum(steps) / len(steps)
    return max(((step - mean) / mean for step in steps), key=abs)


def measure(waves, codes, coarse, corner=None):
    """Figures of a whole-line deck: fine steps and phases under the clock, and the least
    delay from the coarse 0 slot where the deck has it."""
    time = column(waves, "time")
    vdd = max(column(waves, "v(vpwr)"))
    level = vdd / 2
    plan = line_deck.Plan(codes, coarse, corner or line_deck.corner_of(vdd))
    if time[-1] < plan.stop - 1e-12:
        raise MeasureError(f"waveforms end at {time[-1]:.4e} s, before the schedule's end")
    total = {node: len(edges(time, column(waves, f"v({node})"), level)) for node in ("l0", "l4")}
    for node, count in total.items():
        if count != len(plan.edges):
            raise MeasureError(f"{node} has {count} edges, expected {len(plan.edges)}")

    rise, fall, sweep, phases = fine_part(waves, plan, level)
    steps = [(code, step, fall[code + 1] - fall[code]) for code, step in single_steps(rise)]
    period = plan.period
    figures = {"fine_sweep_coarse_code": sweep}
    if steps:
        worst = [value for _, rising, falling in steps for value in (rising, falling)]
        figures["fine_step_max_ps"] = max(worst) * 1e12
        figures["fine_step_min_ps"] = min(worst) * 1e12
    l4_high, l4_low = phases["l4"]
    p0_high = phases["p0"]
    figures.update({
        "high_time_l4_min_pct": l4_high / period * 100,
        "low_time_l4_min_pct": l4_low / period * 100,
        "high_time_p0_min_pct": p0_high / period * 100,
    })
    figures["high_time_min_pct"] = min(l4_high, p0_high) / period * 100
    figures["low_time_min_pct"] = l4_low / period * 100
    figures["phase_min_pct"] = min(figures["high_time_min_pct"], figures["low_time_min_pct"])

    ends = 0 in rise and TOP_CODE in rise
    if ends and not rise[0] < period < rise[TOP_CODE]:
        raise MeasureError(f"coarse code {sweep} does not span the {period * 1e12:.0f} ps period over "
                           f"its fine range (rising {rise[0] * 1e12:.1f} to {rise[TOP_CODE] * 1e12:.1f} ps)")
    if ends:
        figures["fine_range_ps"] = (rise[TOP_CODE] - rise[0]) * 1e12

    table = {"fine": [(code, rise[code], fall[code]) for code in sorted(rise)], "steps": steps, "coarse": []}
    if plan.coarse:
        least_rise, least_fall = coarse_part(waves, plan.slots, plan.fine_stop, 5, level)
        figures["delay_min_ps"] = least_rise[0] * 1e12
        figures["delay_min_fall_ps"] = least_fall[0] * 1e12
        table["coarse"] = [(code, least_rise[code], least_fall[code]) for code in sorted(least_rise)]
    return figures, table


def measure_segment(waves, corner):
    """Rising and falling L0 to L1 delay of the segment deck at coarse 0 to 15, fine 0."""
    time = column(waves, "time")
    level = max(column(waves, "v(vpwr)")) / 2
    plan = line_segment.SegmentPlan(corner)
    if time[-1] < plan.stop - 1e-12:
        raise MeasureError(f"segment waveforms end at {time[-1]:.4e} s, before the schedule's end")
    return coarse_part(waves, plan.slots, 0.0, 2, level)


def compose(figures, segment_rise, segment_fall):
    """The line's coarse figures from its own least delay and the segment's element steps.

    The four segments are one cell with one code, and at fine 0 every bank is off, so each
    element adds the same step in every segment, four times the segment's step to the line.
    """
    codes = range(line_deck.COARSE_CODES)
    missing = [code for code in codes if code not in segment_rise or code not in segment_fall]
    if missing or "delay_min_ps" not in figures:
        raise MeasureError(f"cannot compose the coarse figures: segment codes {missing} or the least delay missing")
    rising = [SEGMENTS * (segment_rise[code + 1] - segment_rise[code]) for code in range(COARSE_BITS)]
    falling = [SEGMENTS * (segment_fall[code + 1] - segment_fall[code]) for code in range(COARSE_BITS)]
    result = dict(figures)
    result.update({
        "segment_delay_code0_ps": segment_rise[0] * 1e12,
        "segment_delay_code15_ps": segment_rise[COARSE_BITS] * 1e12,
        "delay_max_ps": figures["delay_min_ps"] + sum(rising) * 1e12,
        "delay_max_fall_ps": figures["delay_min_fall_ps"] + sum(falling) * 1e12,
        "coarse_step_max_ps": max(rising) * 1e12,
        "coarse_step_min_ps": min(rising) * 1e12,
        "coarse_fall_step_max_ps": max(falling) * 1e12,
        "coarse_fall_step_min_ps": min(falling) * 1e12,
        "element_step_spread_pct": max(spread(rising), spread(falling), key=abs) * 100,
    })
    if "fine_range_ps" in figures:
        fine_range = figures["fine_range_ps"] * 1e-12
        result["fine_range_coarse_steps"] = fine_range / max(rising)
        result["codes_per_coarse_step"] = (sum(rising) / len(rising)) / (fine_range / TOP_CODE)
    return result, list(zip(range(COARSE_BITS), rising, falling))


def schedule_of(deck_path):
    """Fine codes and coarse part of a deck, from its schedule line."""
    try:
        text = Path(deck_path).read_text()
    except OSError as error:
        raise MeasureError(f"no deck {deck_path}: {error}") from error
    found = re.search(r"^\* schedule fine_codes=([\d,]+) coarse=(yes|no)$", text, re.M)
    if not found:
        raise MeasureError(f"{deck_path} has no schedule line")
    return [int(code) for code in found.group(1).split(",") if code], found.group(2) == "yes"


def read_waves(path, codes, coarse):
    names = line_deck.TAPS + ["v(p0)", "v(vpwr)"] + [f"v(c{bit})" for bit in range(COARSE_BITS)]
    names += [f"v(f{unit})" for unit in line_deck.saved_fine_wires(codes)]
    try:
        return wrdata.read_columns(path, names)
    except wrdata.WaveError as error:
        raise MeasureError(str(error)) from None


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir or len(arguments) != 1:
        print("usage: SIGNOFF_DIR=RUN line_measure.py DECK", file=sys.stderr)
        return 2
    try:
        codes, coarse = schedule_of(arguments[0])
        figures, table = measure(read_waves(Path(run_dir) / WAVES, codes, coarse), codes, coarse)
    except MeasureError as error:
        print(f"line_measure: {error}", file=sys.stderr)
        return 1

    for code, rise, fall in table["fine"]:
        print(f"fine {code}: rising {rise * 1e12:.2f} ps, falling {fall * 1e12:.2f} ps")
    for code, rise, fall in table["steps"]:
        print(f"fine step {code} to {code + 1}: rising {rise * 1e12:.3f} ps, falling {fall * 1e12:.3f} ps")
    for code, rise, fall in table["coarse"]:
        print(f"coarse {code}: rising {rise * 1e12:.2f} ps, falling {fall * 1e12:.2f} ps")
    for code, rise, fall in table.get("elements", []):
        print(f"coarse element {code}: rising {rise * 1e12:.2f} ps, falling {fall * 1e12:.2f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
