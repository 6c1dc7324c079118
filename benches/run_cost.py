#!/usr/bin/env python3
"""CPU time and peak memory of each bench run in a sign-off's output folder."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

# One line a process, printed by the probe below from inside an ngspice deck
# (shell python3 $ROOT/benches/run_cost.py --probe) or by a bench of its own.
# A line that ends "with children" covers the processes that bench waited for.
# ngspice's progress messages end without a newline, so the line may start mid-line.
COST_LINE = re.compile(r"run cost: (\S+) CPU s, (\S+) MB peak\b(.*)$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$")
NO_COST = re.compile(r"run cost: none \((.+)\)\s*$")
TIME_USER = re.compile(r"^\s*User time \(seconds\): (\S+)\s*$")
TIME_SYSTEM = re.compile(r"^\s*System time \(seconds\): (\S+)\s*$")
TIME_PEAK = re.compile(r"^\s*Maximum resident set size \(kbytes\): (\S+)\s*$")
LOGS = ("run.log", "command.log", "post.log")


class CostError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CostError(f"{where}: '{text}' is not a number") from None
    if not value >= 0 or value == float("inf"):
        raise CostError(f"{where}: '{text}' is not a usable figure")
    return value


def gnu_time(lines, where):
    """(CPU s, peak MB) of each /usr/bin/time -v block. A block missing a line fails."""
    blocks = []
    user = system = None
    for number_, line in enumerate(lines, start=1):
        here = f"{where}:{number_}"
        if match := TIME_USER.match(line):
            user = number(match[1], here)
        elif match := TIME_SYSTEM.match(line):
            system = number(match[1], here)
        elif match := TIME_PEAK.match(line):
            if user is None or system is None:
                raise CostError(f"{here}: a time -v block without its user or system time")
            blocks.append((user + system, number(match[1], here) / 1024))
            user = system = None
    if user is not None or system is not None:
        raise CostError(f"{where}: a time -v block without its peak memory")
    return blocks


def cost_lines(lines, where):
    """(CPU s, peak MB) of each run cost line, of each line that covers children too, and the
    reasons of the probes that found none.

    A line that starts so but does not parse fails."""
    found, whole, failed = [], [], []
    for number_, line in enumerate(lines, start=1):
        if "run cost:" not in line:
            continue
        here = f"{where}:{number_}"
        if match := NO_COST.search(line):
            failed.append(f"{here}: {match[1]}")
        elif match := COST_LINE.search(line):
            figure = (number(match[1], here), number(match[2], here))
            (whole if "with children" in match[3] else found).append(figure)
        else:
            raise CostError(f"{here}: unreadable cost line {line.strip()!r}")
    return found, whole, failed


def elapsed(lines, where):
    """Seconds of ngspice's own 'rusage totaltime' lines, which are wall time and not CPU."""
    return [number(match[1], f"{where}:{index}")
            for index, line in enumerate(lines, start=1) if (match := ELAPSED.match(line))]


def run_cost(folder):
    """(CPU s, peak MB, source) of one run folder, or (None, None, reason).

    A time -v block or a line with children covers the command and every process it
    waited for, so where there is one, the other cost lines of the run are inside it."""
    timed, probed, failed, walls = [], [], [], []
    for log in sorted(folder.rglob("*.log")):
        try:
            lines = log.read_text(errors="replace").splitlines()
        except OSError as error:
            raise CostError(f"{log}: {error}") from None
        where = str(log.relative_to(folder))
        timed += gnu_time(lines, where)
        found, whole, reasons = cost_lines(lines, where)
        timed += whole
        probed += found
        failed += reasons
        walls += elapsed(lines, where)
    if timed:
        return sum(cpu for cpu, _ in timed), max(peak for _, peak in timed), "whole command"
    if failed:
        return None, None, f"the probe found no figure ({failed[0]})"
    if probed:
        return sum(cpu for cpu, _ in probed), max(peak for _, peak in probed), "run cost lines"
    if walls:
        return None, None, f"no CPU figure in its logs, ngspice elapsed {sum(walls):.0f} s"
    return None, None, "no CPU figure in its logs"


def own_cost():
    """The cost line of this process with the children it has waited for, for a command
    bench to print as its last line."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    peak = max(own.ru_maxrss, children.ru_maxrss) / 1024
    return f"run cost: {cpu:.2f} CPU s, {peak:.1f} MB peak, process {os.getpid()} with children"


def record_command_cost():
    """Print the cost line of a command bench from a finally clause around its main.

    signoff quotes the last line of a failed command as its reason, so after a failure the
    line goes into run_cost.log in $SIGNOFF_DIR, where run_cost() still finds it."""
    error = sys.exc_info()[1]
    failed = error is not None and not (isinstance(error, SystemExit) and error.code in (None, 0))
    line = own_cost()
    folder = os.environ.get("SIGNOFF_DIR")
    if failed and folder and Path(folder).is_dir():
        with open(Path(folder) / "run_cost.log", "a") as log:
            log.write(line + "\n")
    else:
        print(line, flush=True)


def runs(output):
    """{(bench, point): run folder} under output/spec."""
    spec = Path(output) / "spec"
    if not spec.is_dir():
        raise CostError(f"no spec folder in {output}: not a sign-off's output")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            if any((point / name).exists() for name in LOGS):
                found[(bench.name, point.name)] = point
    if not found:
        raise CostError(f"no run logs under {spec}")
    return found


def report(output):
    rows, totals = [], {}
    for (bench, point), folder in runs(output).items():
        cpu, peak, source = run_cost(folder)
        rows.append((bench, point, cpu, peak, source))
        total = totals.setdefault(bench, [0.0, 0.0, 0, 0])
        total[2] += 1
        if cpu is not None:
            total[0] += cpu
            total[1] = max(total[1], peak)
            total[3] += 1
    return rows, totals


def show(rows, totals):
    print("| bench | run | CPU s | peak MB | from |")
    print("|---|---|---|---|---|")
    for bench, point, cpu, peak, source in rows:
        if cpu is None:
            print(f"| {bench} | {point} | none | none | {source} |")
        else:
            print(f"| {bench} | {point} | {cpu:.1f} | {peak:.0f} | {source} |")
    print()
    print("| bench | runs with a figure | CPU s | CPU min | largest peak MB |")
    print("|---|---|---|---|---|")
    for bench, (cpu, peak, count, measured) in totals.items():
        if measured:
            print(f"| {bench} | {measured} of {count} | {cpu:.0f} | {cpu / 60:.1f} | {peak:.0f} |")
        else:
            print(f"| {bench} | 0 of {count} | none | none | none |")
    measured = sum(total[0] for total in totals.values())
    missing = sorted(bench for bench, total in totals.items() if total[3] < total[2])
    print()
    print(f"CPU of the runs with a figure: {measured / 60:.1f} min")
    if missing:
        print(f"benches with runs that left no CPU figure: {', '.join(missing)}")


# Probe

def process_cost(pid):
    """(CPU s, peak MB) of a live process from /proc."""
    stat = Path(f"/proc/{pid}/stat").read_text()
    fields = stat[stat.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    cpu = (int(fields[11]) + int(fields[12])) / ticks
    status = Path(f"/proc/{pid}/status").read_text()
    match = re.search(r"^VmHWM:\s+(\d+) kB", status, re.M)
    if not match:
        raise CostError(f"no VmHWM for process {pid}")
    return cpu, int(match[1]) / 1024


def parent(pid):
    stat = Path(f"/proc/{pid}/stat").read_text()
    return int(stat[stat.rindex(")") + 2:].split()[1])


def probe(name="ngspice"):
    """The cost line of the nearest ancestor called name (ngspice's shell runs us through sh)."""
    pid = os.getppid()
    while pid > 1:
        if Path(f"/proc/{pid}/comm").read_text().strip() == name:
            cpu, peak = process_cost(pid)
            return f"run cost: {cpu:.2f} CPU s, {peak:.1f} MB peak ({name} process {pid})"
        pid = parent(pid)
    raise CostError(f"no {name} process above this one")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", help="a sign-off's output folder, e.g. build/signoff/bhitti_line")
    parser.add_argument("--probe", action="store_true", help="print the cost line of the calling ngspice")
    arguments = parser.parse_args()
    if arguments.probe:
        print("\n" + probe(), flush=True)
        return
    if not arguments.output:
        parser.error("give a sign-off's output folder")
    show(*report(arguments.output))


if __name__ == "__main__":
    try:
        main()
    except (CostError, OSError, ValueError) as error:
        print(f"\nrun cost: none ({error})" if "--probe" in sys.argv else f"run_cost: {error}",
              file=sys.stdout if "--probe" in sys.argv else sys.stderr)
        sys.exit(1)
