#!/usr/bin/env python3
"""Controller bench: loop scenarios around the model, Icarus reset and directed tests."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TT = "tt_027C_1v80"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?\d+(?:\.\d+)?)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found and found[name] != value:
            raise ValueError(f"{name} printed twice with different values")
        found[name] = value
    return found


def need(found, name, source):
    if name not in found:
        raise ValueError(f"{source} printed no {name}")
    return int(found[name])


def combine(model_text, rtl_text, rtl_status=0):
    model = figures(model_text)
    rtl = figures(rtl_text)
    failures = need(model, "failures", "model run") + need(rtl, "failures", "directed test")
    if "synthesis: no latches" not in rtl_text or rtl_status != 0:
        failures += 1
    return {
        "failures": failures,
        "scenarios_passed": need(model, "scenarios_passed", "model run"),
        "listed_misses": need(model, "listed_misses", "model run"),
        "unknown_outputs": need(rtl, "unknown_outputs", "reset test"),
    }


def run(command, log):
    # The harness prints ERROR lines of its own, so its output goes to a log, not to the bench's
    # output, where it would read as a failure of the bench itself.
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result.stdout, result.returncode


def measured_tt():
    """Model parameters at tt from the model bench's own block simulations."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    model_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_bench)
    try:
        corner, path, parameters, _, cpu = model_bench.measure_here(800)
    except model_bench.BenchError as error:
        raise ValueError(f"tt measurement failed: {error}") from error
    if corner != TT:
        raise ValueError(f"the logic bench needs the {TT} netlist, not {corner}")
    shown = " ".join(f"{name}={value:.4g}" for name, value in parameters.items())
    print(f"tt parameters measured in {cpu:.0f} s of ngspice: {shown}", file=sys.stderr)
    return path


def main():
    try:
        parameters = measured_tt()
    except ValueError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    model_text, _ = run([sys.executable, "model/run_logic.py", "--parameters", f"{TT}={parameters}"],
                        work / "model_run.log")
    rtl_text, rtl_status = run(["sh", "tests/rtl/run.sh"], work / "rtl_tests.log")
    try:
        result = combine(model_text, rtl_text, rtl_status)
    except ValueError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    import run_cost

    try:
        sys.exit(main())
    finally:
        run_cost.record_command_cost()
