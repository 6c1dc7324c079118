"""Line bench: fine steps and phases on the whole line, coarse steps on one segment where it sits.

The whole-line deck runs the fine codes under the continuous 800 MHz clock and then times
the least delay at coarse 0 and fine 0. The segment deck times coarse 0 to 15 at fine 0 on
segment 1 between its real neighbours. The line's coarse figures are composed from the two
(doc/line.md). Both decks are written for the corner's process and run one after the other.
Code wires of one waveform and class are merged with their units and drivers unless --full
asks for every unit and cell.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import line_deck  # noqa: E402
import line_measure  # noqa: E402
import line_segment  # noqa: E402
import run_cost  # noqa: E402
import wrdata  # noqa: E402
from line_measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAILURES = (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"doAnalyses:",
            r"singular matrix", r"can't find", r"unknown subckt")
# the start-up lines of signoff's own deck runs, so both forms parse alike
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in line_deck.CORNERS:
        raise BenchError(f"no line schedule for process {process}")
    return Path(os.environ["SIGNOFF_DIR"]), process


def simulate(run_dir, name, text):
    """Run one deck in batch mode and return its CPU seconds from the probe line."""
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {log.name}")
    for pattern in FAILURES:
        if re.search(pattern, output, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"ngspice reported a failure ({pattern}) on {deck.name}, see {log.name}")
    found = [match for line in output.splitlines() if (match := run_cost.COST_LINE.search(line))]
    if not found:
        raise BenchError(f"{log.name} has no run cost line")
    return float(found[-1][1]), float(found[-1][2])


def read(path, names):
    try:
        return wrdata.read_columns(path, names)
    except wrdata.WaveError as error:
        raise MeasureError(str(error)) from None


def run(merged=True):
    run_dir, process = environment()
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    includes = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    codes = line_deck.SIGNOFF_FINE_CODES

    # The whole line goes first, so that a second run's whole-line deck can wait for this
    # one's segment deck and the two large decks never overlap.
    whole_deck = line_deck.deck(codes, True, corner=process, root=ROOT, includes=includes, merged=merged)
    costs = {"line_whole": simulate(run_dir, "line_whole", whole_deck)}
    whole = line_measure.read_waves(run_dir / line_measure.WAVES, codes, True)
    figures, table = line_measure.measure(whole, codes, True, process)

    segment_deck = line_segment.deck(process, root=ROOT, includes=includes, merged=merged)
    costs["line_segment"] = simulate(run_dir, "line_segment", segment_deck)
    segment = read(run_dir / line_segment.WAVES, line_segment.NODES)
    segment_rise, segment_fall = line_measure.measure_segment(segment, process)
    figures, elements = line_measure.compose(figures, segment_rise, segment_fall)

    for code, rise, fall in table["fine"]:
        print(f"fine {code}: rising {rise * 1e12:.2f} ps, falling {fall * 1e12:.2f} ps")
    for code, rise, fall in table["steps"]:
        print(f"fine step {code} to {code + 1}: rising {rise * 1e12:.3f} ps, falling {fall * 1e12:.3f} ps")
    for code, rise, fall in table["coarse"]:
        print(f"line coarse {code}: rising {rise * 1e12:.2f} ps, falling {fall * 1e12:.2f} ps")
    for code in sorted(segment_rise):
        print(f"segment coarse {code}: rising {segment_rise[code] * 1e12:.2f} ps, "
              f"falling {segment_fall[code] * 1e12:.2f} ps")
    for code, rise, fall in elements:
        print(f"line coarse element {code}: rising {rise * 1e12:.2f} ps, falling {fall * 1e12:.2f} ps")
    for name, (cpu, peak) in costs.items():
        print(f"{name}: {cpu:.1f} CPU s, {peak:.0f} MB peak")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def command(name, bench, arguments=None):
    """Command line of a bench with a merged and a full form; 1 when it fails."""
    parser = argparse.ArgumentParser(description=f"{name} bench.")
    parser.add_argument("--full", action="store_true", help="draw every fine unit, code driver and coarse cell")
    args = parser.parse_args(arguments)
    try:
        bench(merged=not args.full)
    except (BenchError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def main(arguments=None):
    return command("line", run, arguments)


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        run_cost.record_command_cost()
