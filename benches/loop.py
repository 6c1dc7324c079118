#!/usr/bin/env python3
"""Closed loop on transistors: dll_core with the controller RTL under d_cosim."""

import argparse
import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_cost  # noqa: E402
import loop_measure  # noqa: E402
from core_deck import (  # noqa: E402
    CAPTURE_FLOPS, COARSE_BITS, FINE_BITS, KIT_CELLS, LEAF_CELLS, LEVELS, defined_subckts,
)

ROOT = Path(__file__).resolve().parent.parent


# Preset codes (coarse, fine), about three fine codes short of lock. They come from the fine_bank
# bench at each corner (one segment where it sits, schematic, doc/line.md): four times the
# segment's rising delay, interpolated between its timed fine codes, meets one period at the
# coarse code where the search at fine 22 stops.
PRESETS = {
    ("tt_027C_1v80", 667): (1, 85),
    ("tt_027C_1v80", 800): (1, 33),
    ("ss_125C_1v71", 667): (0, 92),
    ("ss_125C_1v71", 800): (0, 50),
    ("ff_n40C_1v89", 667): (2, 91),
    ("ff_n40C_1v89", 800): (2, 25),
}

# Controller cycles of the run: up to the release of the override, then the
# two verification trials, tracking to lock and two held votes.
PRESET_CYCLES = 12
OVERRIDE_CYCLES = 1
RUN_CYCLES = 40
HOLD_CYCLES = 6
STEPS_PER_PERIOD = 50


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def compile_controller(run_dir, preset):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no controller sources under rtl/")
    vvp = run_dir / "loop_ctrl.vvp"
    command = [
        "iverilog", "-g2012", "-s", "loop_ctrl_wrap",
        f"-Ploop_ctrl_wrap.PresetCoarse={preset[0]}",
        f"-Ploop_ctrl_wrap.PresetFine={preset[1]}",
        f"-Ploop_ctrl_wrap.OverrideCycles={OVERRIDE_CYCLES}",
        f"-Ploop_ctrl_wrap.HoldCycles={HOLD_CYCLES}",
        "-o", str(vvp), str(ROOT / "benches/loop_ctrl_wrap.sv"), *sources,
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


def netlists():
    """The signoff cell netlist and the levels above it, checked."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    known = defined_subckts(netlist)
    missing = [cell for cell in LEAF_CELLS + KIT_CELLS if cell not in known]
    if missing:
        fail(f"{netlist} lacks {', '.join(missing)}")
    levels = [ROOT / f"spice/{level}.spice" for level in LEVELS]
    for path in levels:
        if not path.exists():
            fail(f"missing netlist {path}")
    return netlist, levels


def wrapped(names, per_line=12):
    lines = [" ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]
    return "\n+ ".join(lines)


def capture_flops():
    lines = []
    for tap in ("ref", "q"):
        for i in range(CAPTURE_FLOPS):
            lines.append(f"Xcapture_{tap}{i} clk_{tap}_out 0 0 0 vcapture vcapture capture_{tap}{i} "
                         "sky130_fd_sc_hd__dfxtp_1")
    return "\n".join(lines)


def core_codes():
    return [f"coarse{i}" for i in range(COARSE_BITS)] + [f"fine{i}" for i in range(FINE_BITS)]


def controller_nodes():
    """Driven logic nodes, the core inputs that they drive, and every d_cosim output in the
    wrapper's port order."""
    logic_nodes = (
        [f"logic_coarse{i}" for i in reversed(range(COARSE_BITS))]
        + [f"logic_fine{i}" for i in reversed(range(FINE_BITS))]
        + ["logic_gate_run", "logic_gate_trial", "logic_step_rst_n"]
    )
    analog_nodes = [name.removeprefix("logic_") for name in logic_nodes]
    controller_outputs = logic_nodes + ["logic_lock", "logic_out_of_range", "logic_finished"]
    controller_outputs.insert(COARSE_BITS, "logic_fine_spare")
    return logic_nodes, analog_nodes, controller_outputs


def fill(template_name, deck_name, run_dir, **fields):
    netlist, levels = netlists()
    template = string.Template((ROOT / "benches" / template_name).read_text())
    deck = template.safe_substitute(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=netlist,
        includes="\n".join(f".include {path}" for path in levels),
        core_codes=wrapped(core_codes()),
        capture=capture_flops(),
        **fields,
    )
    if "${" in deck:
        fail(f"{template_name} has an unfilled field")
    deck_path = run_dir / deck_name
    deck_path.write_text(deck)
    return deck_path


def write_deck(run_dir, args, vvp):
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / args.fref_mhz
    cycles = args.ref_cycles or 8 * (PRESET_CYCLES + args.run_cycles)

    logic_nodes, analog_nodes, controller_outputs = controller_nodes()

    deck_path = fill(
        "loop_tb.sp", "loop.sp", run_dir,
        ref_delay="200p",
        ref_width=f"{period / 2 - 50e-12:.6g}",
        period=f"{period:.6g}",
        controller_outputs=wrapped(controller_outputs),
        drive_inputs=wrapped(logic_nodes),
        drive_outputs=wrapped(analog_nodes),
        half_vdd=f"{vdd / 2:.4g}",
        vdd=f"{vdd:.4g}",
        vvp=vvp.name,
        step=f"{period / STEPS_PER_PERIOD:.4g}",
        stop=f"{cycles * period:.6g}",
    )
    return deck_path, cycles * period, period, vdd


def simulate(run_dir, deck_path, outputs):
    # results of an earlier run in this folder must never be read as this one's
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)

    # One thread a run, whatever the caller's environment. XSPICE cuts trtol to 1
    # when bridges or d_cosim are present, and we set it back to the usual 7.
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset xtrtol=7\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=run_dir, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)

        # A controller that did not load leaves ngspice running for the whole
        # transient with its outputs unknown, so we stop it as soon as it says so.
        watching = True
        while True:
            try:
                returncode = process.wait(timeout=15)
                break
            except subprocess.TimeoutExpired:
                if not watching:
                    continue
                early = log_path.read_text(errors="replace")
                if re.search(r"Unable to open|mismatched XSPICE/co-simulator", early):
                    process.kill()
                    process.wait()
                    fail(f"the controller did not load under d_cosim, see {log_path}")
                watching = "Initial Transient Solution" not in early
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log_path.read_text(errors="replace")
    if returncode != 0:
        fail(f"ngspice exited with {returncode}, see {log_path}")
    # The transient runs to its end, so any doAnalyses message, a pause included, is a failure.
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small",
                    r"doAnalyses:", r"Unable to open", r"mismatched XSPICE/co-simulator"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            fail(f"ngspice reported a failure ({pattern}), see {log_path}")
    return cpu


def code_sources(codes, slot, vdd):
    """PWL sources of the controller's code outputs, one (coarse, fine) code a slot."""
    def source(name, bit_on):
        points = []
        previous = None
        for k, code in enumerate(codes):
            level = vdd if bit_on(code) else 0
            if previous is None:
                points.append(f"0 {level:.4g}")
            elif level != previous:
                points += [f"{k * slot:.6g} {previous:.4g}", f"{k * slot + 60e-12:.6g} {level:.4g}"]
            previous = level
        return f"V{name} {name} 0 pwl({' '.join(points)})"

    sources = [source(f"coarse{i}", lambda code, i=i: i < code[0]) for i in range(COARSE_BITS)]
    sources += [source(f"fine{i}", lambda code, i=i: i < code[1]) for i in range(FINE_BITS)]
    return sources


def calibrate(run_dir, codes, vdd):
    """L0 to L4 delay at fixed codes, one reference pulse in each slot."""
    slot = 6e-9
    ref_points = ["0 0"]
    for k in range(len(codes)):
        start = k * slot + 3e-9
        for time, level in ((start, 0), (start + 50e-12, vdd), (start + 1.5e-9, vdd), (start + 1.55e-9, 0)):
            ref_points.append(f"{time:.6g} {level:.4g}")

    deck_path = fill(
        "loop_preset.sp", "loop_preset.sp", run_dir,
        ref_points="\n+ ".join(ref_points),
        code_sources="\n".join(code_sources(codes, slot, vdd)),
        step="25p",
        stop=f"{len(codes) * slot:.6g}",
    )
    simulate(run_dir, deck_path, ["loop_preset_waves.txt"])

    try:
        time, tap0, tap4 = list(loop_measure.read_waves(run_dir / "loop_preset_waves.txt").values())[:3]
    except (loop_measure.MeasureError, ValueError) as error:
        fail(str(error))
    starts = loop_measure.crossings(time, tap0, vdd / 2)
    ends = loop_measure.crossings(time, tap4, vdd / 2)
    for k, (coarse, fine) in enumerate(codes):
        low, high = k * slot, (k + 1) * slot
        start = [edge for edge in starts if low <= edge < high]
        end = [edge for edge in ends if start and start[0] < edge < high]
        if not start or not end:
            fail(f"no L0 and L4 edge in the slot of code ({coarse}, {fine})")
        print(f"delay_c{coarse}_f{fine}_ps = {(end[0] - start[0]) * 1e12:.1f}")


SETTLE_CORNERS = ("tt_027C_1v80",)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-cycles", type=int, default=RUN_CYCLES,
                        help="controller cycles after the override is released")
    parser.add_argument("--ref-cycles", type=int,
                        help="stop after this many reference cycles, for a timing run")
    parser.add_argument("--calibrate", nargs="+", metavar="COARSE,FINE",
                        help="print the L0 to L4 delay at these codes instead of running the loop")
    args = parser.parse_args()

    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    if not args.calibrate:
        needed += ["SIGNOFF_CORNER", "SIGNOFF_FREF_MHZ"]
    for name in needed:
        if not os.environ.get(name):
            fail(f"{name} is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    if args.calibrate:
        try:
            codes = [tuple(int(part) for part in text.split(",")) for text in args.calibrate]
        except ValueError:
            fail("codes are given as COARSE,FINE")
        calibrate(run_dir, codes, float(os.environ["SIGNOFF_VDD"]))
        return

    corner = os.environ["SIGNOFF_CORNER"]
    args.fref_mhz = float(os.environ["SIGNOFF_FREF_MHZ"])
    # A full transistor settle at ss or ff takes 40 to 60 CPU minutes with the repaired
    # controller, more than the sign-off can hold, and the two-run form is not in this bench.
    if corner not in SETTLE_CORNERS and not os.environ.get("LOOP_FULL_SETTLE"):
        fail(f"no settle at {corner} in the sign-off: the full transistor settle there passes the "
             "run budget and the two-run form is not built (set LOOP_FULL_SETTLE=1 to run it)")
    key = (corner, round(args.fref_mhz))
    if key not in PRESETS:
        fail(f"no preset code for {corner} at {args.fref_mhz} MHz")
    preset = PRESETS[key]

    vvp = compile_controller(run_dir, preset)
    deck_path, stop, period, vdd = write_deck(run_dir, args, vvp)
    cpu = simulate(run_dir, deck_path, ["loop_waves.txt", "loop_trace.txt"])

    try:
        waves = list(loop_measure.read_waves(run_dir / "loop_waves.txt").values())
        time, ref_wave, quarter_wave, supply_current = waves[:4]
        preset_read, release, finish, cycles = loop_measure.read_trace(run_dir / "loop_trace.txt")
        if time[-1] < stop * 0.999 and (finish is None or time[-1] < finish):
            raise loop_measure.MeasureError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
    except (loop_measure.MeasureError, ValueError) as error:
        fail(str(error))

    print(f"cpu_seconds = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / (time[-1] * 1e9):.3f}")

    start = loop_measure.lock_start(cycles)
    held = len(cycles) - start if start is not None else 0
    out_of_range = any(row["out_of_range"] == "1" for row in cycles[start or 0:])
    locked = start is not None and held >= HOLD_CYCLES and not out_of_range
    print(f"locked = {int(locked)}")
    if not locked:
        print(run_cost.own_cost())
        return

    lock_time = cycles[start]["time"]
    settle = (lock_time - release) / period
    print(f"settle_cycles = {settle:.0f}")
    print(f"preset_error_codes = {cycles[start]['fine'] - preset_read[1]}")

    # edges from one controller cycle after lock, so the code in force is the locked one
    from_time = lock_time + 8 * period
    level = vdd / 2
    ref_edges = loop_measure.crossings(time, ref_wave, level)
    quarter_edges = loop_measure.crossings(time, quarter_wave, level)
    errors = loop_measure.quarter_errors(ref_edges, quarter_edges, period, from_time)
    try:
        error = loop_measure.worst(errors)
    except loop_measure.MeasureError as problem:
        fail(str(problem))
    print(f"quarter_error_ps = {error * 1e12:.2f}")

    try:
        fall_errors = loop_measure.quarter_fall_errors(time, ref_wave, quarter_wave, level, period, from_time)
        fall_error = loop_measure.worst(fall_errors)
    except loop_measure.MeasureError as problem:
        fail(str(problem))
    print(f"quarter_fall_error_ps = {fall_error * 1e12:.2f}")

    whole = int((time[-1] - from_time) / (8 * period)) * 8 * period
    if whole <= 0:
        fail("no whole controller cycle in lock for the power figure")
    power = loop_measure.average_power(time, supply_current, vdd, time[-1] - whole, time[-1])
    print(f"power_mw = {power * 1e3:.3f}")
    print(run_cost.own_cost())


if __name__ == "__main__":
    main()
