"""Figures of the loop bench from its waveform file and controller trace."""

import math
from dataclasses import dataclass, field


class MeasureError(Exception):
    pass


@dataclass
class Trace:
    preset: tuple
    release: float
    finish: float | None
    cycles: list
    votes: list = field(default_factory=list)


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


def column(columns, name):
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} in the waveform file")


def check_finished(waves, trace, stop):
    """The transient must reach the finished flag of the trace, or its stop time."""
    end = column(waves, "time")[-1]
    if trace.finish is not None:
        if end < trace.finish:
            raise MeasureError(f"transient stopped at {end:.4g} s, before the finish at {trace.finish:.4g} s")
    elif end < stop * 0.999:
        raise MeasureError(f"transient stopped at {end:.4g} s of {stop:.4g} s")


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
    back to the last reference edge no later than the quarter edge. Rising and
    falling edges are paired the same way.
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


def quarter_start(edge, period, settle_periods):
    """Start of the quarter window: settle_periods reference cycles after a code change at edge."""
    return edge + settle_periods * period


def read_trace(path):
    """Preset, release time (s), finish time (s or None), per-cycle rows and preset votes of the controller trace."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no controller trace {path}: {error}") from error

    preset = None
    release = None
    finish = None
    cycles = []
    votes = []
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
            elif fields[0] == "vote" and len(fields) == 2:
                votes.append(int(fields[1]) * 1e-12)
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
    return Trace(preset, release, finish, cycles, votes)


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


def held_lock(cycles, start, hold_cycles):
    """Lock high from row start to the end, for at least hold_cycles rows, with out_of_range low."""
    if start is None or len(cycles) - start < hold_cycles:
        return False
    return not any(row["out_of_range"] == "1" for row in cycles[start:])


def locked_code(cycles, start):
    """The lowest code in force while lock held. Lock must not span a coarse change."""
    rows = cycles[start:]
    if not rows:
        raise MeasureError("no rows in lock")
    coarse = {row["coarse"] for row in rows}
    if len(coarse) != 1:
        raise MeasureError(f"lock held across coarse codes {sorted(coarse)}")
    return coarse.pop(), min(row["fine"] for row in rows)


def hold_votes(trace, l4_edges, p0_edges, period):
    """Each preset vote of a hold run: its clk_div edge, decision, codes and L4 less P0.

    The decision read at the clk_div edge comes from the one P0 edge in the
    controller cycle before it, and L4 is taken at its edge nearest to that.
    """
    rows = trace.cycles
    votes = []
    for when in trace.votes:
        index = next((i for i, row in enumerate(rows) if row["time"] > when), None)
        if index is None or index + 1 >= len(rows):
            raise MeasureError(f"the vote set at {when * 1e9:.3f} ns has no decision and move in the trace")
        row, following = rows[index], rows[index + 1]
        edge = row["time"]
        fired = [rise for rise in p0_edges if edge - 8 * period < rise < edge]
        if len(fired) != 1:
            raise MeasureError(f"P0 rose {len(fired)} times in the controller cycle before {edge * 1e9:.3f} ns")
        if not l4_edges:
            raise MeasureError("no L4 edge")
        nearest = min(l4_edges, key=lambda rise: abs(rise - fired[0]))
        votes.append({"edge": edge, "index": index, "early": row["early"], "before": row["fine"],
                      "after": following["fine"], "phase_error": nearest - fired[0]})
    if not votes:
        raise MeasureError("the trace has no preset vote")
    return votes


def judge_votes(votes, cycles, margin):
    """Count and sign errors of a hold run.

    From the first vote on, every controller cycle must keep lock and the
    coarse code, and move the fine code by one toward the decision on a vote
    edge and not at all on any other. A decision is judged for its sign where
    L4 and P0 are more than margin apart: early exactly when L4 leads.
    """
    vote_rows = {vote["index"] for vote in votes}
    count_errors = 0
    for i in range(min(vote_rows), len(cycles)):
        row = cycles[i]
        if row["lock"] != "1":
            count_errors += 1
            continue
        if i + 1 == len(cycles):
            continue
        following = cycles[i + 1]
        expected = 0
        if i in vote_rows:
            if row["early"] not in ("0", "1"):
                count_errors += 1
                continue
            expected = 1 if row["early"] == "1" else -1
        if following["fine"] - row["fine"] != expected or following["coarse"] != row["coarse"]:
            count_errors += 1

    judged = sign_errors = 0
    for vote in votes:
        if abs(vote["phase_error"]) <= margin:
            continue
        judged += 1
        if vote["early"] != ("1" if vote["phase_error"] < 0 else "0"):
            sign_errors += 1
    return {"count_errors": count_errors, "sign_errors": sign_errors, "judged": judged}


def divide_errors(div_edges, period, ratio):
    """clk_div periods that are not ratio reference periods, to the nearest whole period."""
    if len(div_edges) < 2:
        raise MeasureError("fewer than two clk_div edges")
    return sum(1 for earlier, later in zip(div_edges, div_edges[1:])
               if round((later - earlier) / period) != ratio)


def loop_locked(settled, figures):
    """Lock of the whole bench: the settle held lock, and the hold run kept it with right corrections."""
    return (settled and figures["count_errors"] == 0 and figures["sign_errors"] == 0
            and figures["judged"] >= 1 and figures["divide_errors"] == 0)
