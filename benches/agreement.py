#!/usr/bin/env python3
"""Model against transistors on the settle after a preset release, at the corner."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement_measure  # noqa: E402
import core_reduce  # noqa: E402
import loop  # noqa: E402
import loop_measure  # noqa: E402
import model  # noqa: E402
import run_cost  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# The preset sits this many fine codes above the model's lock code. The settle after a release
# is a jagged function of that distance, because the gear's overshoot rings until the detector
# answers against the direction of travel. From 4 codes the moves are 1, 1 and 2 codes and one
# reversal, well under 150 cycles.
PRESET_CODES = 4

# The host clock runs at 500 MHz, so the preset writes wait in the register block before the
# first clk_div edge. The clk_div side still takes them only after the coarse search has
# started at coarse 8, and the override then steps down one element a controller cycle.
HOST_HALF_PERIOD_PS = 1000

# Reference cycles of the transistor transient from time zero. The release comes about 150
# cycles in at tt, which leaves about 185 for the settle and one held vote.
TRANSISTOR_CYCLES = 336
MODEL_CYCLES = 600

# Drawn fine codes reach this far below the lock code, for the overshoot of the gear, and above
# the preset. The coarse search at fine 22 must also lie in them.
SEARCH_FINE = 22
RESET_STATE = 0
BELOW_LOCK = 12
ABOVE_PRESET = 3


class AgreementError(RuntimeError):
    pass


def compile_host(run_dir, preset):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise AgreementError("no controller sources under rtl/")
    vvp = run_dir / "agreement_ctrl.vvp"
    command = [
        "iverilog", "-g2012", "-s", "loop_ctrl_wrap",
        f"-Ploop_ctrl_wrap.PresetCoarse={preset[0]}",
        f"-Ploop_ctrl_wrap.PresetFine={preset[1]}",
        "-Ploop_ctrl_wrap.HoldWrites=1",
        f"-Ploop_ctrl_wrap.HostHalfPeriodPs={HOST_HALF_PERIOD_PS}",
        # the controller's package comes before the loop host, which names its state type
        "-o", str(vvp), *sources, str(ROOT / "benches/loop_ctrl_wrap.sv"),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise AgreementError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise AgreementError(f"{name} is not set; run under signoff sim")
    return value


def preset_code(lock):
    coarse, fine = lock
    if fine + PRESET_CODES > 127:
        raise AgreementError(f"lock at ({coarse}, {fine}) leaves no room for a preset "
                             f"{PRESET_CODES} codes above it")
    return coarse, fine + PRESET_CODES


def drawn_codes(lock, preset):
    """Codes that the reduced core draws, from the search and the lock's overshoot up to the
    preset, with every coarse cell kept."""
    low = max(min(SEARCH_FINE, lock[1] - BELOW_LOCK), 0)
    high = min(preset[1] + ABOVE_PRESET, 127)
    try:
        return core_reduce.Drawn(low, high, 15)
    except core_reduce.ReduceError as error:
        raise AgreementError(str(error)) from error


def check_codes(cycles, drawn):
    """Fail on a trace row out of reset whose code the reduced core does not draw."""
    # Rows in reset carry code (0, 0) while the reduced core holds the low joined wires on.
    # That ends when the search starts, long before the release, so those rows are not checked.
    searched = [row for row in cycles if row["state"] != RESET_STATE]
    loop_measure.check_drawn((None, None, None, searched), drawn.holds, str(drawn))


def transistor_settle(run_dir, fref_mhz, preset, drawn):
    """Rows of the loop deck's trace after the same preset, and the deck's CPU seconds."""
    vvp = compile_host(run_dir, preset)
    core = run_dir / "dll_core_reduced.spice"
    core_reduce.write_core(core, drawn)
    settings = argparse.Namespace(fref_mhz=fref_mhz, ref_cycles=TRANSISTOR_CYCLES, run_cycles=0)
    deck, stop, period, _ = loop.write_deck(run_dir, settings, vvp, core=core)
    cpu = loop.simulate(run_dir, deck, ["loop_waves.txt", "loop_trace.txt"])
    try:
        read_preset, _, _, cycles = loop_measure.read_trace(run_dir / "loop_trace.txt")
        check_codes(cycles, drawn)
    except loop_measure.MeasureError as error:
        raise AgreementError(str(error)) from error
    if read_preset != preset:
        raise AgreementError(f"the host preset ({read_preset}) is not the bench's ({preset})")
    if not cycles or cycles[-1]["time"] < stop - 9 * period:
        raise AgreementError("the controller trace ends before the transient")
    return agreement_measure.transistor_rows(cycles, period), cpu


def window(rows, cycles):
    """Rows up to `cycles` reference cycles after the release."""
    start = rows[agreement_measure.release_index(rows)]["cycle"]
    return [row for row in rows if row["cycle"] <= start + cycles]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-from", metavar="FOLDER",
                        help="take the model fit in FOLDER/parameters.txt of an earlier run at this corner")
    args = parser.parse_args()
    work = Path(environment("SIGNOFF_DIR"))
    fref_mhz = float(environment("SIGNOFF_FREF_MHZ"))

    # Fit and model settle
    if args.model_from:
        corner = environment("SIGNOFF_CORNER")
        path = Path(args.model_from) / "parameters.txt"
        print(f"fit_from = {Path(args.model_from).name}", file=sys.stderr)
    else:
        corner, path, parameters, _, fit_cpu = model.measure_here(fref_mhz)
        print(f"fit_cpu_s = {fit_cpu:.1f}")
    values = model.run_logic.read_corner(path)
    log_dir = work / "model_logs"
    log_dir.mkdir(parents=True, exist_ok=True)
    binary = model.run_logic.build(ROOT / "rtl", work / "verilator")
    lock = model.lock_code(binary, corner, fref_mhz, values, log_dir)
    preset = preset_code(lock)
    print(f"model_lock_coarse = {lock[0]}")
    print(f"model_lock_fine = {lock[1]}")
    print(f"preset_coarse = {preset[0]}")
    print(f"preset_fine = {preset[1]}")
    model_rows = agreement_measure.model_rows(
        model.preset_trace(binary, corner, fref_mhz, values, preset, MODEL_CYCLES, log_dir))

    # Transistor settle
    drawn = drawn_codes(lock, preset)
    print(f"drawn_fine_low = {drawn.low}")
    print(f"drawn_fine_high = {drawn.high}")
    transistor_rows, transistor_cpu = transistor_settle(work, fref_mhz, preset, drawn)
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    start = agreement_measure.release_index(transistor_rows)
    span = transistor_rows[-1]["cycle"] - transistor_rows[start]["cycle"]
    print(f"transistor_cycles_after_release = {span:.0f}")

    # The model is judged over the same span after its release as the transistors
    settle, final = agreement_measure.settle_cycles(window(model_rows, span))
    print(f"model_settle_cycles = {settle:.0f}")
    print(f"model_final_coarse = {final[0]}")
    print(f"model_final_fine = {final[1]}")
    transistor, final = agreement_measure.settle_cycles(transistor_rows)
    print(f"transistor_settle_cycles = {transistor:.0f}")
    print(f"transistor_final_coarse = {final[0]}")
    print(f"transistor_final_fine = {final[1]}")
    print(f"settle_error_pct = {agreement_measure.settle_error_pct(settle, transistor):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AgreementError, agreement_measure.MeasureError, core_reduce.ReduceError,
            model.BenchError, ValueError, OSError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        run_cost.record_command_cost()
