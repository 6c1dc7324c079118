"""Settling of a preset release, read from a controller trace of the model or the transistor loop."""

OVERRIDE = 4
TRACKING = 3
# Lock must hold with the code within one of its final value for a whole vote (three
# controller cycles) before the trace ends, or the run did not settle.
HOLD_ROWS = 3


class MeasureError(Exception):
    pass


def model_rows(lines):
    """Rows of the model's trace lines: reference cycle, coarse, fine, lock and state."""
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 6 or fields[0] != "trace" or fields[4] not in ("0", "1"):
            raise MeasureError(f"model trace line {number}: {line!r}")
        try:
            cycle, coarse, fine, state = (int(fields[index]) for index in (1, 2, 3, 5))
        except ValueError as error:
            raise MeasureError(f"model trace line {number}: {line!r}") from error
        rows.append({"cycle": float(cycle), "coarse": coarse, "fine": fine,
                     "lock": fields[4] == "1", "state": state})
    if not rows:
        raise MeasureError("the model trace is empty")
    return rows


def transistor_rows(cycles, period):
    """Rows of the loop bench's trace (loop_measure.read_trace), times in reference cycles."""
    if period <= 0:
        raise MeasureError(f"period {period} is not positive")
    return [{"cycle": row["time"] / period, "coarse": row["coarse"], "fine": row["fine"],
             "lock": row["lock"] == "1", "state": row["state"]} for row in cycles]


def release_index(rows):
    """Index of the first row out of override after the preset was in force."""
    seen_override = False
    for index, row in enumerate(rows):
        if row["state"] == OVERRIDE:
            seen_override = True
        elif seen_override:
            return index
    if not seen_override:
        raise MeasureError("the trace never shows the override in force")
    raise MeasureError("the override was never released")


def settle_cycles(rows, hold_rows=HOLD_ROWS):
    """Reference cycles from the release until lock holds with the code within one of its
    final value, and the final code. The release must go straight into tracking."""
    start = release_index(rows)
    after = rows[start:]
    for row in after:
        if row["state"] != TRACKING:
            raise MeasureError(f"state {row['state']} at cycle {row['cycle']:.0f} after the "
                               "release, where the hold path stays in tracking")

    final = after[-1]["coarse"], after[-1]["fine"]
    settled = len(after)
    for index in range(len(after) - 1, -1, -1):
        row = after[index]
        if not (row["lock"] and row["coarse"] == final[0] and abs(row["fine"] - final[1]) <= 1):
            break
        settled = index
    if len(after) - settled < hold_rows:
        raise MeasureError(f"not settled: lock held within one code of ({final[0]}, {final[1]}) "
                           f"for {len(after) - settled} controller cycles at the end of the "
                           f"trace, {hold_rows} needed")
    return after[settled]["cycle"] - after[0]["cycle"], final


def settle_error_pct(model, transistor):
    """Magnitude of the model's settle less the transistors', over the transistors'."""
    if transistor <= 0:
        raise MeasureError(f"transistor settle of {transistor} cycles")
    if model < 0:
        raise MeasureError(f"model settle of {model} cycles")
    return abs(model - transistor) / transistor * 100
