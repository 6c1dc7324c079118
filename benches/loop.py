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
from core_deck import (  # noqa: E402
    CAPTURE_FLOPS, COARSE_BITS, FINE_BITS, KIT_CELLS, LEAF_CELLS, LEVELS, defined_subckts,
)

ROOT = Path(__file__).resolve().parent.parent


# Preset codes (coarse, fine) of the settling run, three fine codes short of
# lock. At tt_027C_1v80 they come from `loop.py --calibrate` on the cells with
# the fine unit of two MOS capacitors (table in doc/loop.md), where the line is
# one period near (1, 19) at 800 MHz and (1, 62) at 667 MHz. At ss and ff the
# settle runs on the model, and the presets are the earlier calibrations' until
# the model settle places them again.
PRESETS = {
    ("tt_027C_1v80", 667): (1, 59),
    ("tt_027C_1v80", 800): (1, 16),
    ("ss_125C_1v71", 667): (0, 63),
    ("ss_125C_1v71", 800): (0, 25),
    ("ff_n40C_1v89", 667): (2, 40),
    ("ff_n40C_1v89", 800): (1, 47),
}

# Controller cycles of the settling run: up to the release of the override,
# then the two verification trials, tracking to lock and held votes. The run
# stops on the finished flag, so the margin for a preset that fails its
# verification and searches from scratch costs nothing when lock comes early.
PRESET_CYCLES = 12
OVERRIDE_CYCLES = 1
RUN_CYCLES = 60
HOLD_CYCLES = 6
STEPS_PER_PERIOD = 50

# Corners whose whole settle runs on transistors. The others settle on the
# model and then run the short hold run on transistors alone.
TRANSISTOR_SETTLE = ("tt_027C_1v80",)

# Hold run: started HOLD_OFFSET codes below the settled code with lock high,
# and each of its first PRESET_VOTES detector decisions makes a vote alone.
HOLD_OFFSET = 3
PRESET_VOTES = 3
HOLD_RUN_CYCLES = 2
HOLD_START_CYCLES = 3
HOLD_MAX_STEP = 5e-12

# A decision is judged for its sign only where L4 and P0 are further apart
# than the offset that the pd_offset row allows the detector.
SIGN_MARGIN = 12e-12

# The quarter window of the hold run opens this many reference cycles after
# the edge of the last preset vote, once the new code has crossed the line.
QUARTER_SETTLE_PERIODS = 3


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"loop: {message}", file=sys.stderr)


def compile_controller(run_dir, preset, hold):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no controller sources under rtl/")
    vvp = run_dir / "loop_ctrl.vvp"
    command = [
        "iverilog", "-g2012", "-s", "loop_ctrl_wrap",
        f"-Ploop_ctrl_wrap.PresetCoarse={preset[0]}",
        f"-Ploop_ctrl_wrap.PresetFine={preset[1]}",
        f"-Ploop_ctrl_wrap.OverrideCycles={OVERRIDE_CYCLES}",
        f"-Ploop_ctrl_wrap.HoldCycles={HOLD_RUN_CYCLES if hold else HOLD_CYCLES}",
        f"-Ploop_ctrl_wrap.Hold={int(hold)}",
        f"-Ploop_ctrl_wrap.PresetVotes={PRESET_VOTES}",
        "-o", str(vvp), *sources, str(ROOT / "benches/loop_ctrl_wrap.sv"),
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
    return [f"coarse_n{i}" for i in range(COARSE_BITS)] + [f"fine_n{i}" for i in range(FINE_BITS)]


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


SETTLE_NUMERICS = {
    "options": "method=trap bypass=1 klu",
    "init": "set num_threads=1\nset xtrtol=7\n",
}
HOLD_NUMERICS = {
    "options": "method=trap bypass=1 klu",
    "init": "set num_threads=1\nset xtrtol=7\n",
}


def write_deck(run_dir, vvp, period, vdd, stop, step, numerics, saved):
    logic_nodes = (
        [f"logic_coarse_n{i}" for i in reversed(range(COARSE_BITS))]
        + [f"logic_fine_n{i}" for i in reversed(range(FINE_BITS))]
        + ["logic_gate_run_n", "logic_gate_trial_n", "logic_step_rst"]
    )
    analog_nodes = [name.removeprefix("logic_") for name in logic_nodes]
    controller_outputs = ["~" + name for name in logic_nodes] + ["logic_lock", "logic_out_of_range", "logic_finished"]
    controller_outputs.insert(COARSE_BITS, "logic_fine_spare")

    return fill(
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
        options=numerics["options"],
        saved=" ".join(saved),
        step=f"{step:.4g}",
        stop=f"{stop:.6g}",
    )


# Any of these in an ngspice log fails the run. A transient that stops on the
# finished flag logs "doAnalyses: pause requested" and nothing else.
LOG_FAILURES = (
    r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"doAnalyses:(?! pause requested)",
    r"without convergence", r"iteration limit", r"gmin stepping failed", r"source stepping failed",
    r"Unable to open", r"mismatched XSPICE/co-simulator",
)


def log_failure(text):
    """The first failure pattern found in an ngspice log, or None."""
    for pattern in LOG_FAILURES:
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            return pattern
    return None


def simulate(run_dir, deck_path, outputs, init="set num_threads=1\nset xtrtol=7\n"):
    # results of an earlier run in this folder must never be read as this one's
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)

    # One thread a run, whatever the caller's environment. XSPICE cuts trtol to 1
    # when bridges or d_cosim are present, and the settling run sets it back to 7.
    (run_dir / ".spiceinit").write_text(init)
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
    pattern = log_failure(text)
    if pattern:
        fail(f"ngspice reported a failure ({pattern}), see {log_path}")
    return cpu


def transistor_run(run_dir, preset, period, vdd, hold, cycles, saved, step):
    """One loop deck on transistors in its own folder: trace, waves, CPU seconds."""
    run_dir.mkdir(parents=True, exist_ok=True)
    vvp = compile_controller(run_dir, preset, hold)
    numerics = HOLD_NUMERICS if hold else SETTLE_NUMERICS
    stop = cycles * period
    deck_path = write_deck(run_dir, vvp, period, vdd, stop, step, numerics, saved)
    cpu = simulate(run_dir, deck_path, ["loop_waves.txt", "loop_trace.txt"], numerics["init"])
    try:
        waves = loop_measure.read_waves(run_dir / "loop_waves.txt")
        trace = loop_measure.read_trace(run_dir / "loop_trace.txt")
        loop_measure.check_finished(waves, trace, stop)
    except (loop_measure.MeasureError, ValueError) as error:
        fail(str(error))
    return waves, trace, cpu


def model_settle(run_dir, corner, fref_mhz, preset):
    """The settling run on the real-number core, with parameters measured here."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model

    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        _, path, parameters, _, cpu = model.measure_here(fref_mhz)
    except (model.BenchError, OSError, ValueError) as error:
        fail(f"model parameters at {corner}: {error}")
    note(f"model parameters measured at {corner}, {fref_mhz:g} MHz, in {cpu:.0f} CPU s: "
         + " ".join(f"{name}={value:.4g}" for name, value in parameters.items()))

    (run_dir / "model_arguments.svh").write_text("".join(f"`MODEL_ARG({name})\n" for name in parameters))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "model" / name) for name in model.run_logic.MODEL_SOURCES if name != "bhitti_tb.sv"]
    sources += [str(ROOT / "benches/loop_ctrl_wrap.sv"), str(ROOT / "benches/loop_model_tb.sv")]
    command = [
        "verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs", "--no-sched-zero-delay",
        "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "loop_model_tb",
        "-Mdir", str(run_dir / "verilator"), "-o", "loop_model", f"-I{run_dir}",
        f"-GPresetCoarse={preset[0]}", f"-GPresetFine={preset[1]}",
        f"-GOverrideCycles={OVERRIDE_CYCLES}", f"-GHoldCycles={HOLD_CYCLES}",
    ] + sources
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        fail(f"verilator failed on the model settle:\n{built.stdout[-2000:]}{built.stderr[-2000:]}")

    (run_dir / "loop_trace.txt").unlink(missing_ok=True)
    arguments = [f"+{name}={value}" for name, value in parameters.items()] + [f"+fref_mhz={fref_mhz}"]
    done = subprocess.run([str(run_dir / "verilator" / "loop_model"), *arguments], cwd=run_dir,
                          capture_output=True, text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (run_dir / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "ERROR" in done.stdout + done.stderr:
        fail(f"the model settle failed, see {run_dir / 'model.log'}")
    try:
        trace = loop_measure.read_trace(run_dir / "loop_trace.txt")
    except loop_measure.MeasureError as error:
        fail(str(error))
    return trace, cpu + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def calibrate(run_dir, codes, vdd):
    """L0 to L4 delay at fixed codes, one reference pulse in each slot."""
    slot = 6e-9
    ref_points = ["0 0"]
    for k in range(len(codes)):
        start = k * slot + 3e-9
        for time, level in ((start, 0), (start + 50e-12, vdd), (start + 1.5e-9, vdd), (start + 1.55e-9, 0)):
            ref_points.append(f"{time:.6g} {level:.4g}")

    def source(name, bit_on):
        points = []
        previous = None
        for k, code in enumerate(codes):
            level = 0 if bit_on(code) else vdd
            if previous is None:
                points.append(f"0 {level:.4g}")
            elif level != previous:
                points += [f"{k * slot:.6g} {previous:.4g}", f"{k * slot + 60e-12:.6g} {level:.4g}"]
            previous = level
        return f"V{name} {name} 0 pwl({' '.join(points)})"

    sources = [source(f"coarse_n{i}", lambda code, i=i: i < code[0]) for i in range(COARSE_BITS)]
    sources += [source(f"fine_n{i}", lambda code, i=i: i < code[1]) for i in range(FINE_BITS)]

    deck_path = fill(
        "loop_preset.sp", "loop_preset.sp", run_dir,
        ref_points="\n+ ".join(ref_points),
        code_sources="\n".join(sources),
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


def settle_figures(trace, period):
    """Lock of a settling run and the code that the hold run starts from, or None."""
    preset, release, cycles = trace.preset, trace.release, trace.cycles
    start = loop_measure.lock_start(cycles)
    if not loop_measure.held_lock(cycles, start, HOLD_CYCLES):
        return None
    settle = (cycles[start]["time"] - release) / period
    code = loop_measure.locked_code(cycles, start)
    return {"settle_cycles": round(settle), "preset_error_codes": cycles[start]["fine"] - preset[1],
            "lock_code": code}


HOLD_SAVED = ["v(clk_ref_out)", "v(clk_q_out)", "i(Vsup)", "v(clk_div)", "v(xcore.l4)", "v(xcore.p0)"]


def hold_figures(waves, trace, period, vdd):
    """Votes, quarter errors on both edges and power of a hold run."""
    if len(waves) != len(HOLD_SAVED) + 1:
        raise loop_measure.MeasureError(f"expected {len(HOLD_SAVED) + 1} columns in the hold waveforms")
    named = dict(zip(["time", *HOLD_SAVED], waves.values()))
    time, ref_wave, quarter_wave, supply_current = (named[name] for name in
                                                    ("time", "v(clk_ref_out)", "v(clk_q_out)", "i(Vsup)"))
    level = vdd / 2
    edges = {name: loop_measure.crossings(time, named[name], level)
             for name in ("v(clk_div)", "v(xcore.l4)", "v(xcore.p0)", "v(clk_ref_out)")}
    votes = loop_measure.hold_votes(trace, edges["v(xcore.l4)"], edges["v(xcore.p0)"], period)
    figures = loop_measure.judge_votes(votes, trace.cycles, SIGN_MARGIN)
    figures["divide_errors"] = loop_measure.divide_errors(edges["v(clk_div)"], period, 8)

    start = loop_measure.quarter_start(votes[-1]["edge"], period, QUARTER_SETTLE_PERIODS)
    figures["quarter_error"] = loop_measure.worst(loop_measure.quarter_errors(
        edges["v(clk_ref_out)"], loop_measure.crossings(time, quarter_wave, level), period, start))
    figures["quarter_fall_error"] = loop_measure.worst(loop_measure.quarter_errors(
        loop_measure.crossings(time, ref_wave, level, rising=False),
        loop_measure.crossings(time, quarter_wave, level, rising=False), period, start))
    figures["power"] = loop_measure.average_power(time, supply_current, vdd, time[-1] - 8 * period, time[-1])
    return votes, figures


def bench_figures(settled, hold, hold_only=False):
    """The figures that the bench prints, from the settle and the hold run.

    Without a held settle there is no hold run and only locked = 0. Quarter
    errors and power are printed only when the loop counts as locked, or for
    a hold run started by hand.
    """
    if not hold_only and settled is None:
        return {"locked": 0}
    figures = {}
    if not hold_only:
        figures["settle_cycles"] = settled["settle_cycles"]
        figures["preset_error_codes"] = settled["preset_error_codes"]
    figures["hold_count_errors"] = hold["count_errors"]
    figures["hold_sign_errors"] = hold["sign_errors"]
    figures["hold_judged_votes"] = hold["judged"]
    figures["divide_errors"] = hold["divide_errors"]
    if not hold_only:
        figures["locked"] = int(loop_measure.loop_locked(True, hold))
        if not figures["locked"]:
            return figures
    figures["quarter_error_ps"] = round(hold["quarter_error"] * 1e12, 2)
    figures["quarter_fall_error_ps"] = round(hold["quarter_fall_error"] * 1e12, 2)
    figures["power_mw"] = round(hold["power"] * 1e3, 3)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibrate", nargs="+", metavar="COARSE,FINE",
                        help="print the L0 to L4 delay at these codes instead of running the loop")
    parser.add_argument("--hold-from", metavar="COARSE,FINE",
                        help="skip the settle and run the hold run from this settled code")
    parser.add_argument("--hold-step", type=float, default=HOLD_MAX_STEP,
                        help="maximum time step of the hold run in seconds, for a convergence check")
    args = parser.parse_args()

    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    if not args.calibrate:
        needed += ["SIGNOFF_CORNER", "SIGNOFF_FREF_MHZ"]
    for name in needed:
        if not os.environ.get(name):
            fail(f"{name} is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.calibrate:
        try:
            codes = [parse_code(text) for text in args.calibrate]
        except ValueError:
            fail("codes are given as COARSE,FINE")
        calibrate(run_dir, codes, vdd)
        return

    corner = os.environ["SIGNOFF_CORNER"]
    fref_mhz = float(os.environ["SIGNOFF_FREF_MHZ"])
    period = 1e-6 / fref_mhz
    key = (corner, round(fref_mhz))
    if key not in PRESETS:
        fail(f"no preset code for {corner} at {fref_mhz:g} MHz")

    # Settling run
    cpu = 0.0
    settled = None
    if args.hold_from:
        try:
            lock_code = parse_code(args.hold_from)
        except ValueError:
            fail("codes are given as COARSE,FINE")
        note(f"no settling run; hold run from {lock_code}")
    elif corner in TRANSISTOR_SETTLE:
        saved = ["v(clk_ref_out)", "v(clk_q_out)", "i(Vsup)"]
        _, trace, settle_cpu = transistor_run(run_dir / "settle", PRESETS[key], period, vdd, False,
                                              8 * (PRESET_CYCLES + RUN_CYCLES), saved, period / STEPS_PER_PERIOD)
        cpu += settle_cpu
        settled = settle_figures(trace, period)
        note(f"settling run on transistors (settle/, {settle_cpu:.0f} CPU s): "
             + (f"lock at {settled['lock_code']}" if settled else "no lock held"))
    else:
        trace, settle_cpu = model_settle(run_dir / "model_settle", corner, fref_mhz, PRESETS[key])
        cpu += settle_cpu
        settled = settle_figures(trace, period)
        note(f"settling run on the model (model_settle/, {settle_cpu:.0f} CPU s): "
             + (f"lock at {settled['lock_code']}" if settled else "no lock held"))

    if not args.hold_from and settled is None:
        print(f"cpu_seconds = {cpu:.1f}")
        for name, value in bench_figures(None, None).items():
            print(f"{name} = {value}")
        return
    if not args.hold_from:
        lock_code = settled["lock_code"]

    # Hold run on transistors, converged
    start = (lock_code[0], lock_code[1] - HOLD_OFFSET)
    cycles = 8 * (HOLD_START_CYCLES + PRESET_VOTES + HOLD_RUN_CYCLES + 1)
    waves, trace, hold_cpu = transistor_run(run_dir / "hold", start, period, vdd, True, cycles, HOLD_SAVED,
                                            args.hold_step)
    cpu += hold_cpu
    try:
        votes, figures = hold_figures(waves, trace, period, vdd)
    except (loop_measure.MeasureError, ValueError) as error:
        fail(str(error))
    simulated = loop_measure.column(waves, "time")[-1]
    note(f"hold run on transistors (hold/, started at {start}, maximum step {args.hold_step * 1e12:g} ps, "
         f"{HOLD_NUMERICS['options']}, {hold_cpu:.0f} CPU s, {simulated * 1e9:.1f} ns)")
    for vote in votes:
        error = vote["phase_error"]
        note(f"hold run vote at {vote['edge'] * 1e9:.2f} ns: fine {vote['before']} to {vote['after']}, "
             f"early {vote['early']}, L4 less P0 {error * 1e12:+.1f} ps")

    print(f"cpu_seconds = {cpu:.1f}")
    print(f"hold_cpu_seconds = {hold_cpu:.1f}")
    print(f"hold_cpu_s_per_ns = {hold_cpu / (simulated * 1e9):.3f}")
    print(f"peak_memory_mb = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024:.0f}")
    for name, value in bench_figures(settled, figures, hold_only=bool(args.hold_from)).items():
        print(f"{name} = {value}")
    if not args.hold_from:
        settle_run = "transistors, settle/" if corner in TRANSISTOR_SETTLE else "the model, model_settle/"
        note(f"settle_cycles and preset_error_codes come from the settling run on {settle_run}; "
             "the quarter errors, power and hold_* figures from the hold run on transistors, hold/; "
             "locked needs both")


def parse_code(text):
    coarse, fine = (int(part) for part in text.split(","))
    return coarse, fine


if __name__ == "__main__":
    main()
