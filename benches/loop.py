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
import loop_measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

LEAF_CELLS = [
    "rx", "line_gate", "step_flop", "coarse_cell", "fine_unit", "pd", "div8",
    "tap_buffer", "code_driver",
]
KIT_CELLS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__and2_1"]
LEVELS = ["fine_bank", "segment", "line", "dll_core"]

COARSE_BITS = 15
FINE_BITS = 127
CAPTURE_FLOPS = 8

# Preset codes (coarse, fine) near the lock code of each corner and frequency.
PRESETS = {
    ("tt_027C_1v80", 667): (0, 64),
    ("tt_027C_1v80", 800): (0, 64),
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


def defined_subckts(path):
    names = set()
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match:
                names.add(match.group(1).lower())
    return names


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


def write_deck(run_dir, args, vvp):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    known = defined_subckts(netlist)

    missing = [cell for cell in LEAF_CELLS + KIT_CELLS if cell not in known]
    if missing:
        fail(f"{netlist} lacks {', '.join(missing)}")
    includes = [Path(args.core) if level == "dll_core" and args.core else ROOT / f"spice/{level}.spice"
                for level in LEVELS]
    for path in includes:
        if not path.exists():
            fail(f"missing netlist {path}")

    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / args.fref_mhz
    cycles = args.ref_cycles or 8 * (PRESET_CYCLES + args.run_cycles)

    core_codes = [f"coarse_n{i}" for i in range(COARSE_BITS)] + [f"fine_n{i}" for i in range(FINE_BITS)]
    logic_nodes = (
        [f"logic_coarse_n{i}" for i in reversed(range(COARSE_BITS))]
        + [f"logic_fine_n{i}" for i in reversed(range(FINE_BITS))]
        + ["logic_gate_run_n", "logic_gate_trial_n", "logic_step_rst"]
    )
    analog_nodes = [name.removeprefix("logic_") for name in logic_nodes]
    controller_outputs = ["~" + name for name in logic_nodes] + ["logic_lock", "logic_out_of_range", "logic_finished"]
    fine_start = COARSE_BITS
    controller_outputs.insert(fine_start, "logic_fine_spare")

    capture = []
    for tap in ("ref", "q"):
        for i in range(CAPTURE_FLOPS):
            capture.append(
                f"Xcapture_{tap}{i} clk_{tap}_out 0 0 0 vcapture vcapture capture_{tap}{i} sky130_fd_sc_hd__dfxtp_1"
            )

    initial = Path(args.initial).read_text() if args.initial else ""

    def wrapped(names, per_line=12):
        lines = [" ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]
        return "\n+ ".join(lines)

    template = string.Template((ROOT / "benches/loop_tb.sp").read_text())
    deck = template.safe_substitute(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=netlist,
        includes="\n".join(f".include {path}" for path in includes),
        ref_delay="200p",
        ref_width=f"{period / 2 - 50e-12:.6g}",
        period=f"{period:.6g}",
        core_codes=wrapped(core_codes),
        capture="\n".join(capture),
        controller_outputs=wrapped(controller_outputs),
        drive_inputs=wrapped(logic_nodes),
        drive_outputs=wrapped(analog_nodes),
        half_vdd=f"{vdd / 2:.4g}",
        vdd=f"{vdd:.4g}",
        vvp=vvp,
        initial=initial,
        step=f"{period / STEPS_PER_PERIOD:.4g}",
        stop=f"{cycles * period:.6g}",
    )
    if "${" in deck:
        fail("deck template has an unfilled field")
    deck_path = run_dir / "loop.sp"
    deck_path.write_text(deck)
    return deck_path, cycles * period, period, vdd


def simulate(run_dir, deck_path):
    # one thread a run, whatever the caller's environment
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = (run_dir / "loop.log").read_text(errors="replace")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {run_dir / 'loop.log'}")
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"doAnalyses"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            fail(f"ngspice reported a failure ({pattern}), see {run_dir / 'loop.log'}")
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-cycles", type=int, default=RUN_CYCLES,
                        help="controller cycles after the override is released")
    parser.add_argument("--ref-cycles", type=int,
                        help="stop after this many reference cycles, for a timing run")
    parser.add_argument("--core", help="another dll_core netlist, for experiments")
    parser.add_argument("--initial", help="file of .ic lines for the deck")
    args = parser.parse_args()

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_FREF_MHZ"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    args.fref_mhz = float(os.environ["SIGNOFF_FREF_MHZ"])
    key = (corner, round(args.fref_mhz))
    if key not in PRESETS:
        fail(f"no preset code for {corner} at {args.fref_mhz} MHz")
    preset = PRESETS[key]

    vvp = compile_controller(run_dir, preset)
    deck_path, stop, period, vdd = write_deck(run_dir, args, vvp)
    cpu = simulate(run_dir, deck_path)

    try:
        waves = list(loop_measure.read_waves(run_dir / "loop_waves.txt").values())
        time, ref_wave, quarter_wave, supply_current = waves[:4]
        preset_read, release, finish, cycles = loop_measure.read_trace(run_dir / "loop_trace.txt")
        if time[-1] < stop * 0.999 and (finish is None or time[-1] < finish):
            raise loop_measure.MeasureError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
    except (loop_measure.MeasureError, ValueError) as error:
        fail(str(error))

    print(f"cpu_seconds = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")

    start = loop_measure.lock_start(cycles)
    held = len(cycles) - start if start is not None else 0
    out_of_range = any(row["out_of_range"] == "1" for row in cycles[start or 0:])
    locked = start is not None and held >= HOLD_CYCLES and not out_of_range
    print(f"locked = {int(locked)}")
    if not locked:
        return

    lock_time = cycles[start]["time"]
    settle = (lock_time - release) / period
    print(f"settle_cycles = {settle:.0f}")
    lock_code = cycles[start]
    print(f"preset_error_codes = {lock_code['fine'] - preset_read[1]}")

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

    whole = int((time[-1] - from_time) / (8 * period)) * 8 * period
    if whole <= 0:
        fail("no whole controller cycle in lock for the power figure")
    power = loop_measure.average_power(time, supply_current, vdd, time[-1] - whole, time[-1])
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
