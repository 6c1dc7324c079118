"""Figures of the line bench from the waveforms that benches/line.sp writes."""

import bisect
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import line_deck  # noqa: E402
from loop_measure import MeasureError, read_waves  # noqa: E402

WAVES = "line_waves.txt"
INPUT_GUARD = 0.1e-9
PERIOD_GUARD = 0.05e-9
COARSE_BITS = line_deck.COARSE_CODES - 1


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


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no column {name} in the waveform file")
    return waves[name]


def edges(time, wave, level):
    """Every crossing of level as (time, rising), in time order."""
    found = [(edge, True) for edge in crossings(time, wave, level)]
    found += [(edge, False) for edge in crossings(time, wave, level, rising=False)]
    return sorted(found)


def between(found, start, stop):
    return [edge for edge in found if start <= edge[0] < stop]


def value_at(time, wave, when):
    index = bisect.bisect_left(time, when)
    if index >= len(time):
        raise MeasureError(f"no sample at {when:.4e} s")
    return wave[index]


def coarse_code(waves, when, vdd):
    """Coarse code from the c wires, which must form a thermometer code."""
    time = waves["time"]
    bits = [value_at(time, column(waves, f"v(c{bit})"), when) > vdd / 2 for bit in range(COARSE_BITS)]
    code = sum(bits)
    if bits != [True] * code + [False] * (COARSE_BITS - code):
        raise MeasureError(f"coarse wires at {when:.4e} s are not a thermometer code")
    return code


def slot_delays(in_edges, out_edges, start, stop):
    """Delays of the edges that enter and leave inside one slot, paired in order."""
    entered = between(in_edges, start, stop)
    left = between(out_edges, start, stop)
    if not entered or len(entered) != len(left):
        raise MeasureError(f"slot at {start:.4e} s: {len(entered)} edges in, {len(left)} out")
    delays = []
    for (time_in, rising_in), (time_out, rising_out) in zip(entered, left):
        if rising_in != rising_out or time_out <= time_in:
            raise MeasureError(f"slot at {start:.4e} s: edge at {time_in:.4e} s has no match")
        delays.append((rising_in, time_out - time_in))
    return delays


def first_of(delays, rising):
    for edge_rising, delay in delays:
        if edge_rising == rising:
            return delay
    raise MeasureError("slot without an edge of that direction")


def paired(first, second, name):
    """Edges of one clock cycle on two nodes, matched by their order."""
    if len(first) != len(second):
        raise MeasureError(f"{name}: {len(first)} edges against {len(second)}")
    return list(zip(first, second))


def clock_cycles(waves, level, start, stop):
    """Rising and falling edges of L0, L4 and P0 for every clock cycle in start..stop."""
    time = waves["time"]
    cycles = {}
    for node in ("l0", "l4", "p0"):
        wave = column(waves, f"v({node})")
        rise = [edge for edge in crossings(time, wave, level) if start <= edge < stop]
        fall = [edge for edge in crossings(time, wave, level, rising=False) if start <= edge < stop]
        cycles[node] = paired(rise, fall, f"{node} rising and falling")
    paired(cycles["l0"], cycles["l4"], "l0 and l4 cycles")
    paired(cycles["l0"], cycles["p0"], "l0 and p0 cycles")
    return cycles


def fine_delays(cycles, windows):
    """Rising and falling L0 to L4 delay at each fine code.

    Each is taken from the last edge of its direction that enters L0 after the
    code change and leaves L4 before the next one.
    """
    rise, fall = [], []
    for code, start, stop in windows:
        for side, found in ((0, rise), (1, fall)):
            clean = [l4[side] - l0[side] for l0, l4 in zip(cycles["l0"], cycles["l4"])
                     if l0[side] >= start + INPUT_GUARD and l4[side] <= stop]
            if not clean:
                raise MeasureError(f"fine code {code} has no {('rising', 'falling')[side]} edge inside its window")
            found.append(clean[-1])
    return rise, fall


def high_time_min(cycle_edges):
    return min(fall - rise for rise, fall in cycle_edges)


def lock_fine(rise, period):
    """First fine code whose rising delay reaches one period, as the loop locks there."""
    for code, delay in enumerate(rise):
        if delay >= period:
            return code
    return None


def steps_per_code(delays):
    """Step per code between each pair of measured codes, in code order."""
    codes = sorted(delays)
    return [(delays[later] - delays[earlier]) / (later - earlier) for earlier, later in zip(codes, codes[1:])]


def schedule_of(deck_path):
    """The plan of a deck from its schedule comment, which signoff drops from the deck it runs."""
    try:
        text = Path(deck_path).read_text()
    except OSError as error:
        raise MeasureError(f"no deck {deck_path}: {error}") from error
    found = re.search(r"^\* schedule fine_codes=([\d,]+) low_codes=(\d+) high_codes=(\d+) hold=(\d+) "
                      r"period_ps=(\d+)$", text, re.M)
    if not found:
        raise MeasureError(f"{deck_path} has no schedule line")
    codes = [int(code) for code in found.group(1).split(",") if code]
    low, high, hold = (int(value) for value in found.groups()[1:4])
    return line_deck.Plan(codes, low, high, hold, int(found.group(5)) * 1e-12)


def measure(waves, plan):
    time = column(waves, "time")
    vdd = max(column(waves, "v(vpwr)"))
    level = vdd / 2
    period = line_deck.PERIOD
    every_code = [code for code, _, _ in plan.windows] == list(range(len(plan.windows)))
    at_lock_clock = abs(plan.period - period) < 1e-15
    if time[-1] < plan.stop - 1e-12:
        raise MeasureError(f"waveforms end at {time[-1]:.4e} s, before the last slot")

    # fine codes under the continuous clock
    sweep_coarse = coarse_code(waves, plan.windows[0][2] - PERIOD_GUARD, vdd)
    top_unit = line_deck.FINE_CODES - 2
    for code, _, stop in plan.windows:
        for unit in (0, top_unit):
            on = value_at(time, column(waves, f"v(f{unit})"), stop - PERIOD_GUARD) > level
            if on != (code > unit):
                raise MeasureError(f"fine unit {unit} is {'on' if on else 'off'} at fine code {code}")
    cycles = clock_cycles(waves, level, plan.fine_start, plan.fine_stop)
    if len(cycles["l0"]) != len(plan.rising):
        raise MeasureError(f"{len(cycles['l0'])} clock cycles at L0, expected {len(plan.rising)}")
    rise, fall = fine_delays(cycles, plan.windows)

    # coarse slots at fine 0
    l0 = edges(time, column(waves, "v(l0)"), level)
    l4 = edges(time, column(waves, "v(l4)"), level)
    coarse_rise, coarse_fall = {}, {}
    for code, start, stop, slot_edges, _ in plan.slots:
        if coarse_code(waves, slot_edges[0], vdd) != code:
            raise MeasureError(f"coarse slot {code} runs at another code")
        delays = slot_delays(l0, l4, start, stop)
        coarse_rise[code] = first_of(delays, True)
        coarse_fall[code] = first_of(delays, False)
    if 0 not in coarse_rise or line_deck.COARSE_CODES - 1 not in coarse_rise:
        raise MeasureError("the plan leaves out the lowest or the highest coarse code")

    coarse = steps_per_code(coarse_rise)
    codes = [code for code, _, _ in plan.windows]
    fine_steps = steps_per_code(dict(zip(codes, rise)))
    fall_steps = steps_per_code(dict(zip(codes, fall)))
    fine_range = (rise[-1] - rise[0]) / (codes[-1] - codes[0]) * (line_deck.FINE_CODES - 1)
    figures = {
        "delay_min_ps": coarse_rise[0] * 1e12,
        "delay_max_ps": coarse_rise[line_deck.COARSE_CODES - 1] * 1e12,
        "coarse_step_max_ps": max(coarse) * 1e12,
        "coarse_step_min_ps": min(coarse) * 1e12,
        "fine_sweep_coarse_code": sweep_coarse,
        "fine_range_ps": fine_range * 1e12,
        "fine_range_coarse_steps": fine_range / max(coarse),
        "codes_per_coarse_step": (sum(coarse) / len(coarse)) / (fine_range / (line_deck.FINE_CODES - 1)),
    }

    # Single steps only from a sweep of every code from 0, high times only under the 800 MHz clock
    if every_code:
        figures["fine_step_max_ps"] = max(fine_steps) * 1e12
        figures["fine_step_min_ps"] = min(fine_steps) * 1e12
        figures["fine_fall_step_max_ps"] = max(fall_steps) * 1e12
        figures["fine_fall_step_min_ps"] = min(fall_steps) * 1e12
    if every_code and at_lock_clock:
        figures["high_time_l4_min_pct"] = high_time_min(cycles["l4"]) / period * 100
        figures["high_time_p0_min_pct"] = high_time_min(cycles["p0"]) / period * 100
        figures["high_time_min_pct"] = min(figures["high_time_l4_min_pct"], figures["high_time_p0_min_pct"])
    locked = lock_fine(rise, period)
    figures["lock_fine_code"] = None if locked is None or rise[0] > period else codes[locked]
    table = {
        "fine": list(zip(codes, rise, fall)),
        "coarse": [(code, coarse_rise[code], coarse_fall[code]) for code in sorted(coarse_rise)],
    }
    return figures, table


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir or len(arguments) != 1:
        print("usage: SIGNOFF_DIR=RUN line_measure.py DECK", file=sys.stderr)
        return 2
    try:
        plan = schedule_of(arguments[0])
        figures, table = measure(read_waves(Path(run_dir) / WAVES), plan)
    except MeasureError as error:
        print(f"line_measure: {error}", file=sys.stderr)
        return 1

    for code, rise, fall in table["fine"]:
        print(f"fine {code}: rising {rise * 1e12:.2f} ps, falling {fall * 1e12:.2f} ps")
    for code, rise, fall in table["coarse"]:
        print(f"coarse {code}: rising {rise * 1e12:.2f} ps, falling {fall * 1e12:.2f} ps")

    # The fine sweep stands for the loop only at the coarse code where it locks.
    if figures["lock_fine_code"] is None:
        print(f"line_measure: coarse code {figures['fine_sweep_coarse_code']} does not span the "
              f"{line_deck.PERIOD * 1e12:.0f} ps lock delay over its fine codes", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
