#!/usr/bin/env python3
"""Trial threshold against the free-running threshold, dll_core on transistors."""

import argparse
import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_reduce  # noqa: E402
import trial_measure  # noqa: E402
from core_deck import (  # noqa: E402
    CAPTURE_FLOPS, COARSE_BITS, FINE_BITS, KIT_CELLS, LEAF_CELLS, LEVELS, defined_subckts,
)
from trial_measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

STEPS_PER_PERIOD = 50

# Coarse code and the fine code in the middle of the window, per corner and
# reference, where the line is close to one period. The ss and ff windows are placed from the
# loop's runs on transistors (doc/trial.md).
WINDOWS = {
    ("tt_027C_1v80", 800): (1, 34),
    ("ss_125C_1v71", 800): (0, 54),
    ("ff_n40C_1v89", 800): (2, 18),
}
HALF_WIDTH = 3
# fine codes drawn one by one in the reduced core, around the window
DRAWN_WIDTH = 12

# reference source timing
REF_DELAY = 200e-12
REF_EDGE = 50e-12

# With the divider started at count 0, clk_div first rises on reference edge 5.
FIRST_DIV_EDGE = 5

# The controller outputs change this long after the reference source edge that
# raises clk_div, which puts them a few hundred ps after the clk_div rise, as
# from the controller's flops. The clk_div rise must come inside the window
# below ahead of each change, or the run fails.
CHANGE_DELAY = 1100e-12
DIV_BEFORE_MAX = 1000e-12
DIV_BEFORE_MIN = 100e-12
LOGIC_EDGE = 60e-12


def fail(message):
    print(f"trial: {message}", file=sys.stderr)
    sys.exit(1)


def kit_cells(names, target):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    wanted = {name.lower() for name in names}
    kept = []
    keeping = False
    with open(library) as handle:
        for line in handle:
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match:
                keeping = match.group(1).lower() in wanted
            if keeping:
                kept.append(line)
            if keeping and re.match(r"\s*\.ends", line, re.IGNORECASE):
                keeping = False
    target.write_text("".join(kept))


def cycle(mode, reset, coarse, fine, read=None):
    return {"mode": mode, "reset": reset, "coarse": coarse, "fine": fine, "read": read}


def sweep_schedule(coarse, codes):
    """Controller cycles of both sweeps, the trials first.

    A trial is one cycle with the step flops in reset, which empties the line,
    and one released, at the end of which the decision is read. Run mode then
    takes one cycle to fill the line and one cycle a code.
    """
    cycles = []
    for code in codes:
        cycles.append(cycle("trial", True, coarse, code))
        cycles.append(cycle("trial", False, coarse, code, read=("trial", code)))
    cycles.append(cycle("run", True, coarse, codes[0]))
    for code in codes:
        cycles.append(cycle("run", True, coarse, code, read=("run", code)))
    return cycles


def scan_schedule(points):
    """Trials at listed (coarse, fine) codes, for finding the window."""
    cycles = []
    for coarse, fine in points:
        cycles.append(cycle("trial", True, coarse, fine))
        cycles.append(cycle("trial", False, coarse, fine, read=("scan", (coarse, fine))))
    return cycles


def logic_values(state):
    """Levels of the controller's outputs in one cycle (1 is high)."""
    values = {
        "gate_run": 1 if state["mode"] == "run" else 0,
        "gate_trial": 1 if state["mode"] == "trial" else 0,
        "step_rst_n": 0 if state["reset"] else 1,
    }
    for i in range(COARSE_BITS):
        values[f"coarse{i}"] = 1 if i < state["coarse"] else 0
    for i in range(FINE_BITS):
        values[f"fine{i}"] = 1 if i < state["fine"] else 0
    return values


def sources(cycles, changes, vdd):
    names = list(logic_values(cycles[0]))
    per_cycle = [logic_values(state) for state in cycles]
    lines = []
    for name in names:
        levels = [values[name] for values in per_cycle]
        if all(level == levels[0] for level in levels):
            lines.append(f"Vlogic_{name} {name} 0 {levels[0] * vdd:.4g}")
            continue
        points = [(0.0, levels[0])]
        for n in range(1, len(cycles)):
            if levels[n] != levels[n - 1]:
                points.append((changes[n], levels[n - 1]))
                points.append((changes[n] + LOGIC_EDGE, levels[n]))
        pairs = " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points)
        lines.append(f"Vlogic_{name} {name} 0 pwl({pairs})")
    return "\n".join(lines)


def reduced_core(run_dir, cycles):
    """The reduced dll_core file for a schedule, drawing every code that the schedule sets."""
    codes = sorted({(state["coarse"], state["fine"]) for state in cycles})
    try:
        drawn = core_reduce.around(codes, DRAWN_WIDTH, margin=0)
        if not all(drawn.holds(*code) for code in codes):
            raise core_reduce.ReduceError(f"the schedule's codes {codes} are not all drawn ({drawn})")
        core_reduce.write_core(run_dir / "dll_core_reduced.spice", drawn)
    except (core_reduce.ReduceError, OSError) as error:
        fail(f"cannot reduce the core: {error}")
    print(f"trial: reduced core, {drawn} drawn", file=sys.stderr)
    return run_dir / "dll_core_reduced.spice"


def write_deck(run_dir, cycles, period, vdd, full=False):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    known = defined_subckts(netlist)

    includes = [ROOT / f"spice/{cell}.spice" for cell in LEAF_CELLS if cell not in known]
    missing_kit = [cell for cell in KIT_CELLS if cell.lower() not in known]
    if missing_kit:
        kit_file = run_dir / "kit_cells.spice"
        kit_cells(missing_kit, kit_file)
        includes.append(kit_file)
    if full:
        includes += [ROOT / f"spice/{level}.spice" for level in LEVELS]
    else:
        includes.append(reduced_core(run_dir, cycles))
    for path in includes:
        if not path.exists():
            fail(f"missing netlist {path}")

    # cycle n starts at boundary n, the code change after clk_div rise n
    boundaries = [REF_DELAY + (FIRST_DIV_EDGE + 8 * n) * period + CHANGE_DELAY for n in range(len(cycles) + 1)]
    stop = boundaries[-1] + period

    core_codes = [f"coarse{i}" for i in range(COARSE_BITS)] + [f"fine{i}" for i in range(FINE_BITS)]
    core_lines = [" ".join(core_codes[i:i + 12]) for i in range(0, len(core_codes), 12)]

    capture = []
    for tap in ("ref", "q"):
        for i in range(CAPTURE_FLOPS):
            capture.append(
                f"Xcapture_{tap}{i} clk_{tap}_out 0 0 0 vcapture vcapture capture_{tap}{i} sky130_fd_sc_hd__dfxtp_1")

    template = string.Template((ROOT / "benches/trial_tb.sp").read_text())
    deck = template.safe_substitute(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=netlist,
        includes="\n".join(f".include {path}" for path in includes),
        ref_delay=f"{REF_DELAY:.6g}",
        ref_width=f"{period / 2 - REF_EDGE:.6g}",
        period=f"{period:.6g}",
        core_codes="\n+ ".join(core_lines),
        capture="\n".join(capture),
        sources=sources(cycles, boundaries, vdd),
        step=f"{period / STEPS_PER_PERIOD:.4g}",
        stop=f"{stop:.6g}",
    )
    if "${" in deck:
        fail("deck template has an unfilled field")
    deck_path = run_dir / "trial.sp"
    deck_path.write_text(deck)
    return deck_path, boundaries, stop


def simulate(run_dir, deck_path):
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "trial.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = (run_dir / "trial.log").read_text(errors="replace")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {run_dir / 'trial.log'}")
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"doAnalyses"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            fail(f"ngspice reported a failure ({pattern}), see {run_dir / 'trial.log'}")
    return cpu


def decisions(run_dir, cycles, boundaries, stop, vdd):
    """Each read cycle's decision, with the line delay of each released trial."""
    waves = trial_measure.read_waves(run_dir / "trial_waves.txt")
    time = trial_measure.column(waves, "time")
    if time[-1] < stop * 0.999:
        raise MeasureError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
    level = vdd / 2
    edges = {name: trial_measure.crossings(time, trial_measure.column(waves, f"v({name})"), level)
             for name in ("clk_div", "xcore.l0", "xcore.l4", "xcore.p0")}
    early = trial_measure.column(waves, "v(early)")

    rises = trial_measure.match_boundaries(boundaries, edges["clk_div"], DIV_BEFORE_MAX, DIV_BEFORE_MIN)
    results = []
    for n, state in enumerate(cycles):
        if state["read"] is None:
            continue
        start, end = rises[n], rises[n + 1]
        fired = trial_measure.count_between(edges["xcore.p0"], start, end)
        if fired != 1:
            raise MeasureError(f"P0 rose {fired} times in the cycle of {state['read']}")
        decision = trial_measure.logic_level(trial_measure.value_at(time, early, end), vdd)
        delay = None
        if state["mode"] == "trial":
            launched = [edge for edge in edges["xcore.l0"] if start <= edge < end]
            arrived = [edge for edge in edges["xcore.l4"] if launched and launched[0] <= edge < end]
            if len(launched) == 1 and arrived:
                delay = arrived[0] - launched[0]
        results.append((state["read"], decision, delay))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--coarse", type=int, help="coarse code of the sweeps")
    parser.add_argument("--center", type=int, help="fine code in the middle of the window")
    parser.add_argument("--half-width", type=int, default=HALF_WIDTH, help="fine codes each side of the centre")
    parser.add_argument("--full-core", action="store_true", help="draw every unit and cell of the core")
    parser.add_argument("--scan", help="trials only, at coarse:fine points such as 0:0,1:64, to place a window")
    args = parser.parse_args()

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_FREF_MHZ", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    fref_mhz = float(os.environ["SIGNOFF_FREF_MHZ"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / fref_mhz

    if args.scan:
        try:
            points = [tuple(int(part) for part in item.split(":")) for item in args.scan.split(",")]
        except ValueError:
            fail(f"bad scan list {args.scan}")
        cycles = scan_schedule(points)
    else:
        coarse, center = WINDOWS.get((corner, round(fref_mhz)), (None, None))
        coarse = args.coarse if args.coarse is not None else coarse
        center = args.center if args.center is not None else center
        if coarse is None or center is None:
            fail(f"no window for {corner} at {fref_mhz:g} MHz")
        low = max(center - args.half_width, 0)
        high = min(center + args.half_width, FINE_BITS)
        cycles = sweep_schedule(coarse, list(range(low, high + 1)))

    # a scan spreads its codes over the whole range, so it always takes the full core
    deck_path, boundaries, stop = write_deck(run_dir, cycles, period, vdd, args.full_core or bool(args.scan))
    cpu = simulate(run_dir, deck_path)
    try:
        results = decisions(run_dir, cycles, boundaries, stop, vdd)
    except MeasureError as error:
        fail(str(error))

    if args.scan:
        for (kind, (coarse, fine)), decision, delay in results:
            shown = f"{delay * 1e12:.1f} ps" if delay is not None else "none"
            print(f"trial: coarse {coarse} fine {fine} early {decision} line delay {shown}", file=sys.stderr)
        print(f"cpu_seconds = {cpu:.1f}")
        return

    sweeps = {"trial": ([], []), "run": ([], [])}
    delays = {}
    for (kind, code), decision, delay in results:
        sweeps[kind][0].append(code)
        sweeps[kind][1].append(decision)
        if kind == "trial":
            delays[code] = delay
    for kind, (codes, bits) in sweeps.items():
        print(f"trial: {kind} sweep at coarse {coarse}, codes {codes[0]} to {codes[-1]}: {bits}", file=sys.stderr)
    try:
        figures = trial_measure.sweep_figures(sweeps, delays)
    except MeasureError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    import run_cost

    try:
        main()
    finally:
        run_cost.record_command_cost()
