"""Figures of the loop bench from its waveform file and controller trace."""

import math


class MeasureError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from error
    if not lines:
        raise MeasureError(f"empty waveform file {path}")

    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    if len(columns[names[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return columns


def crossings(time, wave, level, rising=True):
    """Times at which wave passes level in one direction, linearly interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = wave[i - 1], wave[i]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def quarter_errors(ref_edges, quarter_edges, period, start):
    """Each quarter-tap edge after start, less the reference edge before it and T/4.

    The quarter tap trails the reference tap by about T/4, so the pairing looks
    back to the last reference edge no later than the quarter edge.
    """
    errors = []
    for edge in quarter_edges:
        if edge < start:
            continue
        earlier = [ref for ref in ref_edges if ref <= edge]
        if not earlier:
            continue
        errors.append(edge - earlier[-1] - period / 4)
    return errors


def quarter_fall_errors(time, ref_wave, quarter_wave, level, period, start):
    """Each falling quarter-tap edge after start, less the falling reference edge before it and T/4."""
    if not len(time) == len(ref_wave) == len(quarter_wave):
        raise MeasureError("time, reference and quarter waves differ in length")
    ref_falls = crossings(time, ref_wave, level, rising=False)
    quarter_falls = crossings(time, quarter_wave, level, rising=False)
    errors = quarter_errors(ref_falls, quarter_falls, period, start)
    if not errors:
        raise MeasureError(f"no falling quarter edge after {start:.4g} s with a falling reference edge before it")
    return errors


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def average_power(time, current, supply, start, stop):
    """Mean supply power between start and stop from the source current.

    An ngspice voltage source reports current flowing into its positive node,
    so a supply that delivers power shows a negative current.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start}..{stop} outside {time[0]}..{time[-1]}")
    charge = 0.0
    for i in range(1, len(time)):
        left, right = max(time[i - 1], start), min(time[i], stop)
        if right <= left:
            continue
        span = time[i] - time[i - 1]
        at_left = current[i - 1] + (current[i] - current[i - 1]) * (left - time[i - 1]) / span
        at_right = current[i - 1] + (current[i] - current[i - 1]) * (right - time[i - 1]) / span
        charge += (at_left + at_right) / 2 * (right - left)
    return -supply * charge / (stop - start)


def read_trace(path):
    """Preset, release time (s), finish time (s or None) and per-cycle rows of the controller trace."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no controller trace {path}: {error}") from error

    preset = None
    release = None
    finish = None
    cycles = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "preset" and len(fields) == 3:
                preset = (int(fields[1]), int(fields[2]))
            elif fields[0] == "release" and len(fields) == 2:
                release = int(fields[1]) * 1e-12
            elif fields[0] == "finished" and len(fields) == 2:
                finish = int(fields[1]) * 1e-12
            elif fields[0] == "cycle" and len(fields) == 8:
                cycles.append({
                    "time": int(fields[1]) * 1e-12,
                    "coarse": int(fields[2]),
                    "fine": int(fields[3]),
                    "early": fields[4],
                    "lock": fields[5],
                    "out_of_range": fields[6],
                    "state": None if fields[7] in ("x", "z") else int(fields[7]),
                })
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}: {line!r}") from error

    if preset is None or release is None:
        raise MeasureError(f"{path}: preset or release missing")
    return preset, release, finish, cycles


def lock_start(cycles):
    """Index of the first trace row from which lock stays high to the end, or None."""
    start = None
    for i, row in enumerate(cycles):
        if row["lock"] == "1":
            if start is None:
                start = i
        else:
            start = None
    return start
