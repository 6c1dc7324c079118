"""Figures of one quarter-bench transient, and the search for the detector's flip code."""

import math

from loop_measure import MeasureError, crossings, read_waves  # noqa: F401

FINE_MAX = 127
COARSE_MAX = 15
COARSE_SEARCH_FINE = 27


# columns of a probe's waveform file
COLUMNS = ("v(clk_ref)", "v(clk_q)", "v(l4)", "v(p0)", "v(early)")


class ShortRun(MeasureError):
    """The transient ended before the detector's decision could be read."""


def _column(columns, name):
    if name not in columns:
        raise MeasureError(f"waveform file has no column {name}")
    return columns[name]


def _edge(edges, index, what):
    if len(edges) <= index:
        raise MeasureError(f"{what}: {len(edges)} edges, edge {index} needed")
    return edges[index]


def _after(edges, start, what):
    later = [edge for edge in edges if edge > start]
    if not later:
        raise MeasureError(f"{what}: no edge after {start:.4g} s")
    return later[0]


def probe_figures(columns, period, vdd, settle, edge):
    """Detector decision, L4-to-P0 margin and quarter errors of one transient.

    Every figure is taken on reference edge number edge (from 0) through the line.
    The decision is the level of the detector output at the end of the run, which
    must come at least settle after the P0 edge that samples that L4 edge and
    before the next one. The margin is positive when L4 trails P0 (a long line),
    and None when L4 has no such edge.
    """
    time = _column(columns, "time")
    level = vdd / 2

    l4 = crossings(time, _column(columns, "v(l4)"), level)
    p0 = crossings(time, _column(columns, "v(p0)"), level)
    if len(p0) < edge + 2:
        raise ShortRun(f"P0 rising: {len(p0)} edges, edge {edge + 1} needed")
    p0_edge = p0[edge + 1]
    if len(p0) > edge + 2:
        raise MeasureError("the run goes past the P0 edge after the sampling one")
    if time[-1] - p0_edge < settle:
        raise ShortRun(f"the run ends {(time[-1] - p0_edge) * 1e12:.0f} ps after the sampling P0 edge")

    early = _column(columns, "v(early)")[-1]
    if abs(early - level) < 0.3 * vdd:
        raise ShortRun(f"detector output unresolved at {early:.3f} V")

    # Where the fine bank has eaten the high pulse, L4 never crosses mid-rail and
    # the detector reads late, as it would in the loop. The margin is then unknown.
    figures = {
        "early": int(early > level),
        "margin_ps": (l4[edge] - p0_edge) * 1e12 if len(l4) > edge else None,
    }
    if figures["margin_ps"] is None and figures["early"]:
        raise MeasureError("the detector reads early with no L4 edge to sample")
    ref_wave = _column(columns, "v(clk_ref)")
    quarter_wave = _column(columns, "v(clk_q)")
    for name, rising in (("rise", True), ("fall", False)):
        ref_edge = _edge(crossings(time, ref_wave, level, rising), edge, f"reference tap {name}")
        quarter_edge = _after(crossings(time, quarter_wave, level, rising), ref_edge, f"quarter tap {name}")
        figures[f"error_{name}_ps"] = (quarter_edge - ref_edge - period / 4) * 1e12
    return figures


def flip(probes):
    """Last early code of the lowest early-to-late pair of adjacent probed codes, else None."""
    for fine in sorted(probes):
        if probes[fine]["early"] and fine + 1 in probes and not probes[fine + 1]["early"]:
            return fine
    return None


def check_monotonic(probes):
    """Every early code must lie below every late code."""
    early = [fine for fine, probe in probes.items() if probe["early"]]
    late = [fine for fine, probe in probes.items() if not probe["early"]]
    if early and late and max(early) > min(late):
        raise MeasureError(f"code {max(early)} reads early above code {min(late)}, which reads late")


def next_fine(probes, slope_ps, turn_ps=0.0):
    """The next fine code to probe at this coarse code.

    Returns a code in 0 to FINE_MAX, or "up" or "down" when the flip lies beyond
    the fine range. Until both sides are seen, the guess moves by the distance of
    the margin from turn_ps, the margin where the detector is expected to turn,
    over the line's step per code (slope_ps, refined from the probes once two codes
    are known). It moves one code where the margin already lies past turn_ps, and
    four below a code whose L4 pulse was lost.
    Once early and late codes are both known, it halves the gap.
    """
    if not probes:
        raise MeasureError("no probe to search from")
    if slope_ps <= 0:
        raise MeasureError(f"line step per code must be positive, got {slope_ps}")
    check_monotonic(probes)
    if flip(probes) is not None:
        raise MeasureError("the flip is already bracketed")

    codes = sorted(probes)
    timed = [fine for fine in codes if probes[fine]["margin_ps"] is not None]
    if len(timed) >= 2:
        low, high = timed[0], timed[-1]
        measured = (probes[high]["margin_ps"] - probes[low]["margin_ps"]) / (high - low)
        if measured > 0:
            slope_ps = measured

    early = [fine for fine in codes if probes[fine]["early"]]
    late = [fine for fine in codes if not probes[fine]["early"]]
    if early and late:
        return (max(early) + min(late)) // 2
    if early:
        low = max(early)
        if low == FINE_MAX:
            return "up"
        margin = probes[low]["margin_ps"]
        step = max(1, round((turn_ps - margin) / slope_ps)) if margin < turn_ps else 1
        return min(low + step, FINE_MAX)
    high = min(late)
    if high == 0:
        return "down"
    margin = probes[high]["margin_ps"]
    if margin is None:
        step = 4
    else:
        step = max(1, round((margin - turn_ps) / slope_ps)) if margin > turn_ps else 1
    return max(high - step, 0)


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values, key=abs)
