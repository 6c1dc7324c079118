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


def read_trace(path, with_moves=False):
    """Preset, release time (s), finish time (s or None) and per-cycle rows of the controller trace,
    and with_moves the rows of the code that each clk_div edge left in a start in lock."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no controller trace {path}: {error}") from error

    preset = None
    release = None
    finish = None
    cycles = []
    moves = []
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
            elif with_moves and fields[0] == "after" and len(fields) == 6:
                moves.append({
                    "time": int(fields[1]) * 1e-12,
                    "coarse": int(fields[2]),
                    "fine": int(fields[3]),
                    "lock": fields[4],
                    "out_of_range": fields[5],
                })
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}: {line!r}") from error

    if preset is None or release is None:
        raise MeasureError(f"{path}: preset or release missing")
    if with_moves:
        return preset, release, finish, cycles, moves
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


def check_drawn(trace, holds, drawn):
    """Fail if any code of the trace falls outside the codes that a reduced core draws."""
    _, _, _, cycles, *rest = trace
    rows = cycles + (rest[0] if rest else [])
    if not rows:
        raise MeasureError("no code in the controller trace to check against the drawn codes")
    for row in rows:
        if not holds(row["coarse"], row["fine"]):
            raise MeasureError(f"the controller left the drawn codes ({drawn}) with "
                               f"({row['coarse']}, {row['fine']}) at {row['time'] * 1e9:.3f} ns")


# Start in lock

def divide_errors(div_edges, period, ratio=8):
    """clk_div periods that are not ratio reference periods, to the nearest whole period."""
    if len(div_edges) < 2:
        raise MeasureError(f"{len(div_edges)} clk_div rising edges, a count needs two")
    return sum(1 for earlier, later in zip(div_edges, div_edges[1:])
               if round((later - earlier) / period) != ratio)


def start_vote(cycles, moves, release):
    """The first clk_div edge after the release, which holds the one preset vote: its
    decision, the code before it and the code it left."""
    index = next((i for i, row in enumerate(cycles) if row["time"] > release), None)
    if index is None:
        raise MeasureError("no clk_div edge after the release, so no vote")
    row = cycles[index]
    after = next((move for move in moves if row["time"] <= move["time"] < row["time"] + 1e-9), None)
    if after is None:
        raise MeasureError(f"no code recorded after the vote at {row['time'] * 1e9:.3f} ns")
    if row["early"] not in ("0", "1"):
        raise MeasureError(f"the decision at {row['time'] * 1e9:.3f} ns is {row['early']!r}")
    return {"time": row["time"], "early": row["early"], "before": (row["coarse"], row["fine"]),
            "after": (after["coarse"], after["fine"]), "lock_before": row["lock"],
            "lock_after": after["lock"], "out_of_range": after["out_of_range"]}


def decision_phase(vote_time, l4_edges, p0_edges, period):
    """L4 less P0 of the decision read at vote_time. The detector fires once a controller cycle,
    on the one P0 edge in the cycle before the vote, and L4 is taken at its edge nearest to it."""
    fired = [edge for edge in p0_edges if vote_time - 8 * period < edge < vote_time]
    if len(fired) != 1:
        raise MeasureError(f"P0 rose {len(fired)} times in the controller cycle before "
                           f"{vote_time * 1e9:.3f} ns")
    if not l4_edges:
        raise MeasureError("no L4 edge")
    nearest = min(l4_edges, key=lambda edge: abs(edge - fired[0]))
    return nearest - fired[0]


def judge_start(vote, phase_error, margin):
    """Count and sign errors of the vote of a run started in lock.

    The vote must move the fine code by exactly one toward its decision with the coarse code,
    lock and out_of_range held. Its sign is judged against the transistors' own L4 less P0 in
    the cycle that it read: where the two are more than margin apart, the decision must read
    early exactly when L4 leads. Inside the margin the detector's allowed offset leaves either
    decision right.
    """
    step = 1 if vote["early"] == "1" else -1
    count_errors = 0
    if vote["after"][0] != vote["before"][0] or vote["after"][1] - vote["before"][1] != step:
        count_errors += 1
    if vote["lock_before"] != "1" or vote["lock_after"] != "1" or vote["out_of_range"] != "0":
        count_errors += 1

    judged = abs(phase_error) > margin
    sign_errors = int(judged and vote["early"] != ("1" if phase_error < 0 else "0"))
    return {"count_errors": count_errors, "sign_errors": sign_errors, "judged": int(judged)}


def start_locked(model_locked, judged, divide_errors):
    """Lock of the two-run form: the model settle held lock, and the transistor run kept it with
    the divider's count and a correction of the right sign."""
    return bool(model_locked and judged["count_errors"] == 0 and judged["sign_errors"] == 0
                and divide_errors == 0)


def filled_cycle(l4_edges, period, ratio=8):
    """The whole controller cycle over which the power is taken: ratio reference periods that open
    one period after the first L4 rising edge. Before that edge the first reference edge is still
    travelling down the line, its later segments have not switched and the supply current reads low;
    a period later its falling edge has crossed L4 too."""
    if not l4_edges:
        raise MeasureError("no L4 rising edge, so the line never filled")
    start = l4_edges[0] + period
    return start, start + ratio * period


def filled_power(time, current, supply, window, l4_edges):
    """Mean supply power over window, which must open after the first L4 rising edge."""
    start, stop = window
    if not l4_edges:
        raise MeasureError("no L4 rising edge, so the line never filled")
    if start <= l4_edges[0]:
        raise MeasureError(f"power window opens at {start * 1e9:.3f} ns, before the first L4 edge "
                           f"at {l4_edges[0] * 1e9:.3f} ns has filled the line")
    return average_power(time, current, supply, start, stop)
