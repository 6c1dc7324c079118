"""Reader of ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math


class WaveError(Exception):
    pass


def read_columns(path, names, exact=False):
    """Columns by lower-case name. The file must hold time first and every one of names, or
    exactly time and names when exact is set."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"no waveform file {path}: {error}") from error
    header = lines[0].lower().split() if lines else []
    if exact and header != ["time"] + list(names):
        raise WaveError(f"{path}: expected columns {' '.join(['time'] + list(names))}, "
                        f"got {' '.join(header)}")
    if not header or header[0] != "time":
        raise WaveError(f"{path}: no wrdata header with time first")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: a sample that is not finite")

        # ngspice can write a time point twice. Only an exact copy of the row before
        # is dropped, so a repeated time with other values still fails.
        if rows and row == rows[-1]:
            continue
        if rows and row[0] <= rows[-1][0]:
            raise WaveError(f"{path}:{number}: time does not increase")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}
