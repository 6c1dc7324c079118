"""Detector decisions of the trial bench, one per controller cycle, and the code where they flip."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_measure import MeasureError, crossings, read_waves  # noqa: E402,F401


def column(columns, name):
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} in the waveform file")


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (when - time[low]) / span if span > 0 else 0.0
    return wave[low] + fraction * (wave[high] - wave[low])


def logic_level(value, vdd):
    """1 or 0 for a settled logic node. A value between 30% and 70% of vdd fails."""
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    raise MeasureError(f"early is undecided at {value:.3f} V")


def match_boundaries(planned, measured, before, after):
    """The measured clk_div rise for each planned controller cycle boundary.

    Each planned boundary is the time at which the bench changes the codes, so
    the clk_div rise must come between `before` and `after` seconds ahead of it.
    """
    matched = []
    for boundary in planned:
        near = [edge for edge in measured if boundary - before <= edge <= boundary - after]
        if len(near) != 1:
            closest = min(measured, key=lambda edge: abs(edge - boundary), default=None)
            seen = f"{closest * 1e9:.3f} ns" if closest is not None else "none"
            raise MeasureError(
                f"expected one clk_div rise from {before * 1e9:.2f} to {after * 1e9:.2f} ns before "
                f"{boundary * 1e9:.3f} ns, found {len(near)} (closest rise {seen})")
        matched.append(near[0])
    return matched


def count_between(edges, start, stop):
    return sum(1 for edge in edges if start <= edge < stop)


def flip_code(codes, decisions):
    """First code that reads late, in a sweep that must read early and then late, with one flip."""
    if len(codes) != len(decisions) or len(codes) < 2:
        raise MeasureError("a sweep needs at least two codes with one decision each")
    if any(later - earlier != 1 for earlier, later in zip(codes, codes[1:])):
        raise MeasureError("the codes of a sweep must rise one at a time")
    if any(decision not in (0, 1) for decision in decisions):
        raise MeasureError("a decision must be 0 or 1")
    flips = [i for i in range(1, len(decisions)) if decisions[i] != decisions[i - 1]]
    if len(flips) != 1:
        raise MeasureError(f"early flips {len(flips)} times inside the window: {decisions}")
    if decisions[0] != 1:
        raise MeasureError(f"early rises with the code, the wrong way: {decisions}")
    return codes[flips[0]]


def sweep_figures(sweeps, delays):
    """Thresholds of the trial and run sweeps, trial less run, and the line delay at the trial threshold."""
    trial_code = flip_code(*sweeps["trial"])
    run_code = flip_code(*sweeps["run"])
    figures = {"trial_threshold_code": trial_code, "run_threshold_code": run_code,
               "trial_offset_codes": trial_code - run_code}
    if delays.get(trial_code) is not None:
        figures["threshold_line_delay_ps"] = delays[trial_code] * 1e12
    return figures
