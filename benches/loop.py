#!/usr/bin/env python3
"""Closed loop on transistors: dll_core with the controller RTL under d_cosim."""

import argparse
import fcntl
import os
import re
import resource
import string
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_cost  # noqa: E402
import loop_measure  # noqa: E402
import core_reduce  # noqa: E402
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


def compile_controller(run_dir, preset, start_in_lock=False):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no controller sources under rtl/")
    vvp = run_dir / "loop_ctrl.vvp"
    # The wrapper names the controller's state type, so the package is compiled first
    command = [
        "iverilog", "-g2012", "-s", "loop_ctrl_wrap",
        f"-Ploop_ctrl_wrap.PresetCoarse={preset[0]}",
        f"-Ploop_ctrl_wrap.PresetFine={preset[1]}",
        f"-Ploop_ctrl_wrap.OverrideCycles={OVERRIDE_CYCLES}",
        f"-Ploop_ctrl_wrap.HoldCycles={HOLD_CYCLES}",
        f"-Ploop_ctrl_wrap.StartInLock={int(start_in_lock)}",
        *([f"-Ploop_ctrl_wrap.ResetPs={START_RESET_PS}"] if start_in_lock else []),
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


# Numerics of the full settle. Device bypass and KLU take about a third off its transient, and
# trtol goes back to the usual 7 for the XSPICE devices. Its quarter figures are not converged.
SETTLE_OPTIONS = "method=trap bypass=1 klu"
SETTLE_INIT = "set num_threads=1\nset xtrtol=7\n"
SETTLE_SAVED = ("v(clk_ref_out)", "v(clk_q_out)", "i(Vsup)")


def fill(template_name, deck_name, run_dir, core=None, **fields):
    # the numerics, saved vectors and start state of loop_tb.sp default to the full settle's
    fields.setdefault("options", SETTLE_OPTIONS)
    fields.setdefault("saved", " ".join(SETTLE_SAVED))
    fields.setdefault("initial", "")
    netlist, levels = netlists()
    if core:
        levels = [core]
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


REF_DELAY = 200e-12


def write_deck(run_dir, args, vvp, options=SETTLE_OPTIONS, saved=SETTLE_SAVED, initial="", step=None,
               core=None):
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / args.fref_mhz
    cycles = args.ref_cycles or 8 * (PRESET_CYCLES + args.run_cycles)
    step = step or period / STEPS_PER_PERIOD

    logic_nodes, analog_nodes, controller_outputs = controller_nodes()

    deck_path = fill(
        "loop_tb.sp", "loop.sp", run_dir, core=core,
        ref_delay=f"{REF_DELAY:.4g}",
        ref_width=f"{period / 2 - 50e-12:.6g}",
        period=f"{period:.6g}",
        controller_outputs=wrapped(controller_outputs),
        drive_inputs=wrapped(logic_nodes),
        drive_outputs=wrapped(analog_nodes),
        half_vdd=f"{vdd / 2:.4g}",
        vdd=f"{vdd:.4g}",
        vvp=vvp.name,
        options=options,
        saved=" ".join(saved),
        initial=initial,
        step=f"{step:.4g}",
        stop=f"{cycles * period:.6g}",
    )
    return deck_path, cycles * period, period, vdd


# Any of these in an ngspice log fails the run, because the transient always runs to its end
LOG_FAILURES = (
    r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"doAnalyses:",
    r"without convergence", r"iteration limit", r"gmin stepping failed", r"source stepping failed",
    r"Unable to open", r"mismatched XSPICE/co-simulator",
)


def log_failure(text):
    """The first failure pattern found in an ngspice log, or None."""
    for pattern in LOG_FAILURES:
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            return pattern
    return None


def simulate(run_dir, deck_path, outputs, init=SETTLE_INIT):
    # results of an earlier run in this folder must never be read as this one's
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)

    # One thread a run, whatever the caller's environment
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


# Two-run form
# The run on transistors starts START_OFFSET fine codes below the code on which the model's lock
# case ends. Its decision is judged against its own L4 less P0, because the model's line can be
# several codes off the schematic.
START_OFFSET = 2
# The vote falls on reference edge 9 (see DIVIDER_START). The power is taken over eight periods
# that open one period after the first L4 edge (about edge 3), so the run holds 13 periods and
# ends before edge 17, which would bring a second vote.
START_CYCLES = 13
START_STEP = 5e-12
START_OPTIONS = "method=trap klu bypass=0 reltol=1e-4 trtol=1"
START_INIT = "set num_threads=1\nset xtrtol=1\n"
START_SAVED = ("v(clk_ref_out)", "v(clk_q_out)", "i(Vsup)", "v(clk_div)", "v(xcore.l4)", "v(xcore.p0)")
# The divider starts at count 3, so clk_div rises on reference edges 1 and 9 and the detector
# fires once between them, on edge 4. The controller's reset pulse must end before edge 1.
DIVIDER_START = """.ic v(xcore.xdiv.q1)={vdd} v(xcore.xdiv.q2)={vdd} v(xcore.xdiv.q3)=0
.ic v(xcore.xdiv.q1_b)=0 v(xcore.xdiv.q2_b)=0 v(xcore.xdiv.q3_b)={vdd}
.ic v(xcore.xdiv.launch_q)=0 v(xcore.xdiv.sample_q)=0"""
# A decision is judged against L4 less P0 only beyond the offset that the pd_offset row allows
SIGN_MARGIN = 12e-12
START_RESET_PS = 100
# Fine codes drawn one by one around the start in the reduced core
START_WINDOW = 12
QUARTER_SKIP_PERIODS = 2


def note(message):
    print(f"loop: {message}", file=sys.stderr)


def model_settle(run_dir, corner, fref_mhz, fitted=None):
    """Fit the model at this corner, or take the fit in the folder fitted, and settle it from
    reset: parameters, lock case outcome, CPU s."""
    import model

    work = run_dir / "model_settle"
    work.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if fitted:
        try:
            parameters = model.run_logic.read_corner(Path(fitted) / "parameters.txt")
        except (OSError, ValueError) as error:
            fail(f"no model fit in {fitted}: {error}")
    else:
        simulator = model.Simulator(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                    float(os.environ["SIGNOFF_VDD"]))
        try:
            parameters, _ = model.measure(simulator, fref_mhz)
        except (model.BenchError, OSError, ValueError) as error:
            fail(f"model fit at {corner}: {error}")
    model.write_parameters(work / "parameters.txt", parameters,
                           f"{corner}: measured by benches/loop.py at {fref_mhz:g} MHz"
                           + (f", taken from {Path(fitted).name}" if fitted else ""))

    # A fit from an earlier run brings the harness that it built from the same sources
    binary = Path(fitted or work) / "verilator" / "bhitti_tb"
    if not fitted or not binary.exists():
        binary = model.run_logic.build(ROOT / "rtl", work / "verilator")
    case = model.run_logic.Case(1, "lock", corner, fref_mhz)
    outcome = model.run_logic.run_case(binary, case, 1, work, parameters)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return parameters, outcome, cpu


class deck_slot:
    """Holds one of `slots` lock files `PATH.0` to `PATH.N-1` while the deck runs."""

    def __init__(self, path, slots, poll_s=5.0, wait=True):
        if slots < 1:
            raise ValueError(f"LOOP_DECK_SLOTS must be at least 1, not {slots}")
        self.path, self.slots, self.poll_s, self.wait = path, slots, poll_s, wait
        self.handle = None

    def __enter__(self):
        if not self.path:
            return self
        while True:
            for index in range(self.slots):
                handle = open(f"{self.path}.{index}", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return self
            if not self.wait:
                raise BlockingIOError(f"all {self.slots} deck slots of {self.path} are taken")
            time.sleep(self.poll_s)

    def __exit__(self, *exc):
        if self.handle:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None
        return False


def drawn_core(work, start, full=False):
    """The reduced core file for a start in lock and the codes it draws, or (None, None) for the
    full core."""
    if full:
        return None, None
    try:
        drawn = core_reduce.around([start], int(os.environ.get("LOOP_WINDOW", START_WINDOW)), margin=0)
        core_reduce.write_core(work / "dll_core_reduced.spice", drawn)
    except (core_reduce.ReduceError, OSError, ValueError) as error:
        fail(f"cannot reduce the core: {error}")
    return work / "dll_core_reduced.spice", drawn


def start_run(run_dir, fref_mhz, start, step=START_STEP, full=False):
    """START_CYCLES reference cycles on transistors from the start code, in lock: waves, trace, CPU s."""
    work = run_dir / "start"
    work.mkdir(parents=True, exist_ok=True)
    vvp = compile_controller(work, start, start_in_lock=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    args = argparse.Namespace(fref_mhz=fref_mhz, ref_cycles=START_CYCLES, run_cycles=0)
    core, drawn = drawn_core(work, start, full)
    deck_path, stop, period, vdd = write_deck(
        work, args, vvp, options=START_OPTIONS, saved=START_SAVED,
        initial=DIVIDER_START.replace("{vdd}", f"{vdd:.4g}"), step=step, core=core)
    note(f"run on transistors on the {'full core' if full else f'reduced core, {drawn} drawn'}")
    # LOOP_DECK_LOCK names lock files that let runs started together take turns with the deck,
    # LOOP_DECK_SLOTS of them at once, for a machine without the memory for more
    lock_path = os.environ.get("LOOP_DECK_LOCK")
    slots = int(os.environ.get("LOOP_DECK_SLOTS", "1"))
    with deck_slot(lock_path, slots):
        cpu = simulate(work, deck_path, ["loop_waves.txt", "loop_trace.txt"], init=START_INIT)
    try:
        waves = list(loop_measure.read_waves(work / "loop_waves.txt").values())
        trace = loop_measure.read_trace(work / "loop_trace.txt", with_moves=True)
        if len(waves) != len(START_SAVED) + 1:
            raise loop_measure.MeasureError(f"expected {len(START_SAVED) + 1} waveform columns")
        if waves[0][-1] < stop * 0.999:
            raise loop_measure.MeasureError(f"transient stopped at {waves[0][-1]:.4g} s of {stop:.4g} s")
        if drawn:
            loop_measure.check_drawn(trace, drawn.holds, str(drawn))
    except (loop_measure.MeasureError, ValueError) as error:
        fail(str(error))
    return waves, trace, cpu


def start_figures(waves, trace, period, vdd, model_locked):
    """Figures of the run on transistors."""
    time, ref_wave, quarter_wave, supply_current, div_wave, l4_wave, p0_wave = waves
    _, release, _, cycles, moves = trace
    level = vdd / 2
    div_edges = loop_measure.crossings(time, div_wave, level)
    vote = loop_measure.start_vote(cycles, moves, release)
    phase = loop_measure.decision_phase(vote["time"], loop_measure.crossings(time, l4_wave, level),
                                        loop_measure.crossings(time, p0_wave, level), period)
    judged = loop_measure.judge_start(vote, phase, SIGN_MARGIN)
    divided = loop_measure.divide_errors(div_edges, period)

    start = REF_DELAY + QUARTER_SKIP_PERIODS * period
    rising = loop_measure.worst(loop_measure.quarter_errors(
        loop_measure.crossings(time, ref_wave, level), loop_measure.crossings(time, quarter_wave, level),
        period, start))
    falling = loop_measure.worst(loop_measure.quarter_fall_errors(
        time, ref_wave, quarter_wave, level, period, start))
    l4_edges = loop_measure.crossings(time, l4_wave, level)
    power = loop_measure.filled_power(time, supply_current, vdd, loop_measure.filled_cycle(l4_edges, period),
                                      l4_edges)
    return {
        "locked": int(loop_measure.start_locked(model_locked, judged, divided)),
        "start_coarse": vote["before"][0],
        "start_fine": vote["before"][1],
        "start_decision_early": int(vote["early"]),
        "start_next_fine": vote["after"][1],
        "start_phase_error_ps": round(phase * 1e12, 2),
        "start_count_errors": judged["count_errors"],
        "start_sign_errors": judged["sign_errors"],
        "start_judged": judged["judged"],
        "divide_errors": divided,
        "quarter_error_ps": round(rising * 1e12, 2),
        "quarter_fall_error_ps": round(falling * 1e12, 2),
        "power_mw": round(power * 1e3, 3),
    }


def two_run(run_dir, corner, fref_mhz, step, given_start=None, fitted=None, full=False):
    period = 1e-6 / fref_mhz
    vdd = float(os.environ["SIGNOFF_VDD"])

    if given_start:
        waves, trace, start_cpu = start_run(run_dir, fref_mhz, given_start, step, full)
        try:
            result = start_figures(waves, trace, period, vdd, False)
        except (loop_measure.MeasureError, ValueError) as error:
            fail(str(error))
        note(f"run on transistors alone from {given_start}, largest step {step * 1e12:g} ps, no settle")
        print(f"start_cpu_seconds = {start_cpu:.1f}")
        for name, value in result.items():
            if name != "locked":
                print(f"{name} = {value}")
        return

    # Settle on the model
    parameters, outcome, model_cpu = model_settle(run_dir, corner, fref_mhz, fitted)
    figures = outcome.figures
    model_locked = outcome.passed and all(name in figures for name in ("lock_cycles", "lock_coarse", "lock_fine"))
    fit = f"fitted in {fitted}" if fitted else "fitted here"
    note(f"settle on the model {fit} (model_settle/, {model_cpu:.0f} CPU s): "
         + (f"lock at ({figures['lock_coarse']:.0f}, {figures['lock_fine']:.0f}) after "
            f"{figures['lock_cycles']:.0f} reference cycles" if model_locked
            else "no lock: " + "; ".join(outcome.errors[:3])))
    print(f"model_cpu_seconds = {model_cpu:.1f}")
    if not model_locked:
        print("locked = 0")
        return
    for name in ("lock_cycles", "lock_coarse", "lock_fine", "quarter_error_ps"):
        if name in figures:
            print(f"model_{name} = {figures[name]:g}")

    # START_CYCLES cycles on transistors
    lock_fine = int(figures["lock_fine"])
    if lock_fine < START_OFFSET:
        fail(f"the model locked at fine {lock_fine}, too near the end for a start {START_OFFSET} codes below")
    start = (int(figures["lock_coarse"]), lock_fine - START_OFFSET)
    waves, trace, start_cpu = start_run(run_dir, fref_mhz, start, step, full)
    try:
        result = start_figures(waves, trace, period, vdd, model_locked)
    except (loop_measure.MeasureError, ValueError) as error:
        fail(str(error))
    simulated = waves[0][-1]
    note(f"run on transistors (start/, from {start} in lock, {START_CYCLES} reference cycles, "
         f"largest step {step * 1e12:g} ps, {START_OPTIONS}, xtrtol 1, {start_cpu:.0f} CPU s): "
         f"decision {'early' if result['start_decision_early'] else 'late'}, fine "
         f"{result['start_fine']} to {result['start_next_fine']}, L4 less P0 {result['start_phase_error_ps']:+.2f} ps")
    print(f"start_cpu_seconds = {start_cpu:.1f}")
    print(f"start_cpu_s_per_ns = {start_cpu / (simulated * 1e9):.3f}")
    print(f"cpu_seconds = {model_cpu + start_cpu:.1f}")
    for name, value in result.items():
        print(f"{name} = {value}")
    note("model_* figures come from the model settle; locked needs both runs; every other figure "
         "comes from the run on transistors")


def full_settle(run_dir, corner, args):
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
    note("every figure comes from the full settle on transistors, whose numerics are not converged")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full-settle", action="store_true",
                        help="settle the whole loop on transistors from the preset code instead of the two-run form")
    parser.add_argument("--run-cycles", type=int, default=RUN_CYCLES,
                        help="controller cycles after the override is released, in a full settle")
    parser.add_argument("--ref-cycles", type=int,
                        help="stop a full settle after this many reference cycles, for a timing run")
    parser.add_argument("--start-step", type=float, default=START_STEP,
                        help="largest time step of the run on transistors in seconds, for a halving check")
    parser.add_argument("--start-from", metavar="COARSE,FINE",
                        help="run only the cycles on transistors, from this code, without locked")
    parser.add_argument("--model-from", metavar="FOLDER",
                        help="settle the model on the fit in FOLDER/parameters.txt of an earlier run at this "
                             "corner and frequency instead of fitting it again")
    parser.add_argument("--full-core", action="store_true",
                        help="draw every unit and cell of the core in the run on transistors")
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
    if round(args.fref_mhz) not in (667, 800):
        fail(f"no preset code for {corner} at {args.fref_mhz:g} MHz")
    netlists()
    if args.full_settle or os.environ.get("LOOP_FULL_SETTLE"):
        full_settle(run_dir, corner, args)
    elif args.start_from:
        try:
            start = tuple(int(part) for part in args.start_from.split(","))
        except ValueError:
            fail("codes are given as COARSE,FINE")
        two_run(run_dir, corner, args.fref_mhz, args.start_step, start, full=args.full_core)
    else:
        two_run(run_dir, corner, args.fref_mhz, args.start_step, fitted=args.model_from, full=args.full_core)


if __name__ == "__main__":
    try:
        main()
    finally:
        run_cost.record_command_cost()
