"""Rising and falling delay of one segment, L0 to L1, at each code of the fine_bank or segment_lock bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gen_fine_bank  # noqa: E402
import wrdata  # noqa: E402
from line_measure import MeasureError, alternating, edges, value_at  # noqa: E402

INPUT_GUARD = 0.25e-9
SETTLED = 0.05e-9
HISTORY = gen_fine_bank.HISTORY
# L0 must hold its level this long either side of a coarse control's crossing
QUIET = 0.1e-9
MISMATCH_FROM = 16
COARSE_SAVED = 3


LOCK_MHZ = (667, 800)


def read_waves(path, plan):
    try:
        return wrdata.read_columns(path, [name for name in gen_fine_bank.saved(plan.codes)])
    except wrdata.WaveError as error:
        raise MeasureError(str(error)) from None


def coarse_code(waves, when, level):
    bits = [value_at(waves["time"], waves[f"v(c{bit})"], when) > level for bit in range(COARSE_SAVED)]
    code = sum(bits)
    if bits != [True] * code + [False] * (COARSE_SAVED - code):
        raise MeasureError(f"coarse wires at {when:.4e} s are not a thermometer code")
    return code


def fine_on(waves, unit, when, level):
    return value_at(waves["time"], waves[f"v(f{unit})"], when) > level


def check_codes(waves, spans, level):
    for coarse, fine, _, stop in spans:
        when = stop - SETTLED
        if coarse_code(waves, when, level) != coarse:
            raise MeasureError(f"window of ({coarse}, {fine}) ends at another coarse code")
        for unit, on in ((fine - 1, True), (fine, False)):
            if 0 <= unit < gen_fine_bank.FINE_BITS and fine_on(waves, unit, when, level) != on:
                raise MeasureError(f"fine unit {unit} is {'off' if on else 'on'} at ({coarse}, {fine})")


def check_coarse_changes(waves, l0, level):
    """Each coarse control must cross while the forward input of its element is low, which
    follows L0 and is inverted for odd elements, with no L0 edge close by."""
    time = waves["time"]
    for bit in range(COARSE_SAVED - 1):
        for when, rising in edges(time, waves[f"v(c{bit})"], level):
            if not rising:
                raise MeasureError(f"coarse control {bit} falls at {when:.4e} s")
            wanted_high = bit % 2 == 1
            if (value_at(time, waves["v(l0)"], when) > level) != wanted_high:
                raise MeasureError(f"coarse control {bit} changes at {when:.4e} s with its element's input high")
            if any(abs(edge - when) < QUIET for edge, _ in l0):
                raise MeasureError(f"coarse control {bit} changes at {when:.4e} s next to an L0 edge")


def delays(waves, plan, level):
    """Delay of the last rising and falling edge of each window that entered, with the two
    edges before it, after the change and left before the next one, keyed by (coarse, fine)."""
    time = waves["time"]
    l0 = edges(time, waves["v(l0)"], level)
    l1 = edges(time, waves["v(l1)"], level)
    for name, found in (("L0", l0), ("L1", l1)):
        if len(found) != len(plan.edges):
            raise MeasureError(f"{name} has {len(found)} edges, expected {len(plan.edges)}")
        alternating(found, name)
    paired = []
    launched = []
    for (entered, rising), (left, _) in zip(l0, l1):
        if not 0 < left - entered < plan.period:
            raise MeasureError(f"L1 edge at {left:.4e} s lies outside the cycle of its L0 edge at {entered:.4e} s")
        before = launched[-HISTORY] if len(launched) >= HISTORY else None
        paired.append((before, entered, left, rising))
        launched.append(entered)

    spans = plan.spans()
    check_codes(waves, spans, level)
    check_coarse_changes(waves, l0, level)
    rise, fall = {}, {}
    for coarse, fine, start, stop in spans:
        for rising, found in ((True, rise), (False, fall)):
            clean = [left - entered for before, entered, left, edge_rising in paired
                     if edge_rising == rising and before is not None and before >= start + INPUT_GUARD
                     and left <= stop]
            if not clean:
                raise MeasureError(f"({coarse}, {fine}) has no {'rising' if rising else 'falling'} edge inside its window")
            found[(coarse, fine)] = clean[-1]
    return rise, fall


def single_steps(delays, coarse=0):
    codes = sorted(fine for code_coarse, fine in delays if code_coarse == coarse)
    return [delays[(coarse, fine + 1)] - delays[(coarse, fine)] for fine in codes if fine + 1 in codes]


def mismatch_pct(rise, fall):
    """Largest difference of the rising and falling increments from fine 0 at coarse 0, signed
    (positive when the rising edge gains more), over their mean, from MISMATCH_FROM up."""
    worst = None
    for coarse, fine in sorted(rise):
        if coarse != 0 or fine < MISMATCH_FROM:
            continue
        rise_gain = rise[(0, fine)] - rise[(0, 0)]
        fall_gain = fall[(0, fine)] - fall[(0, 0)]
        mean = (rise_gain + fall_gain) / 2
        if mean <= 0:
            raise MeasureError(f"the bank adds no delay at fine {fine}")
        relative = (rise_gain - fall_gain) / mean * 100
        if worst is None or abs(relative) > abs(worst):
            worst = relative
    if worst is None:
        raise MeasureError(f"no code at coarse 0 from fine {MISMATCH_FROM} up")
    return worst


def lock_coarse_codes(rise):
    """Coarse code at which the search stops for each reference frequency.

    The search keeps the highest coarse code whose line is still short of one period at fine
    SEARCH_FINE. One segment is a quarter of the line, so its rising delay is held against a
    quarter period. The code above the one picked must be timed, else the pick is not known.
    """
    timed = sorted(coarse for coarse, fine in rise if fine == gen_fine_bank.SEARCH_FINE)
    if not timed:
        raise MeasureError(f"no code timed at the search's fine {gen_fine_bank.SEARCH_FINE}")
    picked = {}
    for mhz in LOCK_MHZ:
        quarter = 1e-6 / mhz / 4
        short = [coarse for coarse in timed if rise[(coarse, gen_fine_bank.SEARCH_FINE)] < quarter]
        coarse = max(short, default=timed[0])
        if short and coarse + 1 not in timed:
            raise MeasureError(f"coarse {coarse + 1} is not timed at fine {gen_fine_bank.SEARCH_FINE}, "
                               f"so the search's stop at {mhz} MHz is not known")
        if not any(code_coarse == coarse and fine != gen_fine_bank.SEARCH_FINE for code_coarse, fine in rise):
            raise MeasureError(f"the lock range at {mhz} MHz is coarse {coarse}, where only the search code is timed")
        picked[mhz] = coarse
    return picked


def figures(waves, plan):
    """Figures of the fine_bank deck (steps and balance at coarse 0) or of the segment_lock
    deck (falling less rising at the coarse codes where the search stops)."""
    vdd = max(waves["v(vpwr)"])
    rise, fall = delays(waves, plan, vdd / 2)
    difference = [fall[code] - rise[code] for code in rise]
    result = {
        "fall_less_rise_max_ps": max(difference) * 1e12,
        "fall_less_rise_min_ps": min(difference) * 1e12,
        "fall_less_rise_worst_ps": max(difference, key=abs) * 1e12,
    }
    if plan.name == "fine_bank":
        rise_steps, fall_steps = single_steps(rise), single_steps(fall)
        if not rise_steps:
            raise MeasureError("no single step at coarse 0")
        result.update({
            "rise_delay_code0_ps": rise[(0, 0)] * 1e12,
            "fall_delay_code0_ps": fall[(0, 0)] * 1e12,
            "rise_step_min_ps": min(rise_steps) * 1e12,
            "rise_step_max_ps": max(rise_steps) * 1e12,
            "fall_step_min_ps": min(fall_steps) * 1e12,
            "fall_step_max_ps": max(fall_steps) * 1e12,
            "rise_fall_mismatch_pct": mismatch_pct(rise, fall),
        })
    else:
        locked = lock_coarse_codes(rise)
        in_lock = [fall[code] - rise[code] for code in rise if code[0] in locked.values()]
        result.update({
            "lock_coarse_667": locked[667],
            "lock_coarse_800": locked[800],
            "fall_less_rise_lock_max_ps": max(in_lock) * 1e12,
            "fall_less_rise_lock_min_ps": min(in_lock) * 1e12,
            "fall_less_rise_lock_worst_ps": max(in_lock, key=abs) * 1e12,
        })
    return result, rise, fall


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in gen_fine_bank.DECKS:
        print(f"usage: fine_bank_measure.py {'|'.join(gen_fine_bank.DECKS)}", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    plan = gen_fine_bank.Plan(arguments[0])
    try:
        result, rise, fall = figures(read_waves(Path(folder) / gen_fine_bank.WAVES, plan), plan)
    except MeasureError as error:
        print(f"{plan.name}: {error}", file=sys.stderr)
        return 1
    for coarse, fine in sorted(rise):
        print(f"coarse {coarse} fine {fine}: rising {rise[(coarse, fine)] * 1e12:.2f} ps, "
              f"falling {fall[(coarse, fine)] * 1e12:.2f} ps, "
              f"falling less rising {(fall[(coarse, fine)] - rise[(coarse, fine)]) * 1e12:.2f} ps")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
