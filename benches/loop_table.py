#!/usr/bin/env python3
"""Table of a loop sign-off run, with the loop rows that are still open."""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOOP_ROWS = ("lock_typical", "lock_corners", "quarter_error", "quarter_fall", "power")
FREQUENCIES = (667, 800)


def ran_points(values):
    """Reference frequencies at which the loop gave its locked figure."""
    points = set()
    for row in values:
        if row["row"] in ("lock_typical", "lock_corners") and row["value"] != "":
            for word in row["where"].split():
                if word.startswith("fref_mhz="):
                    points.add(round(float(word.split("=", 1)[1])))
    return points


def pending_rows(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        name = key.rsplit(":", 1)[-1]
        if key.startswith("bhitti_line:spec:") and name in LOOP_ROWS:
            rows[name] = reason.strip()
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: loop_table.py RUN_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    table, values_path = spec / "table.md", spec / "values.csv"
    if not table.exists() or not values_path.exists():
        print(f"loop_table: no table in {spec}, so the loop did not run", file=sys.stderr)
        return 1
    print(table.read_text().rstrip())

    with open(values_path, newline="") as handle:
        values = list(csv.DictReader(handle))
    open_rows = pending_rows(ROOT / "signoff" / "pending")
    print()
    for name in LOOP_ROWS:
        if name in open_rows:
            print(f"open: {name}: {open_rows[name]}")

    missing = [fref for fref in FREQUENCIES if fref not in ran_points(values)]
    if missing:
        print(f"loop_table: no locked figure at {', '.join(map(str, missing))} MHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
