#!/usr/bin/env python3
"""Controller bench: loop scenarios around the model, Icarus reset and directed tests."""

import importlib.util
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


def combine(model_text, rtl_text):
    model = figures(model_text)
    rtl = figures(rtl_text)
    failures = need(model, "failures", "model run") + need(rtl, "failures", "directed test")
    if "synthesis: no latches" not in rtl_text:
        failures += 1
    return {
        "failures": failures,
        "scenarios_passed": need(model, "scenarios_passed", "model run"),
        "unknown_outputs": need(rtl, "unknown_outputs", "reset test"),
    }


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    return result.stdout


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
    model_text = run([sys.executable, "model/run_logic.py", "--parameters", f"{TT}={parameters}"])
    rtl_text = run(["sh", "tests/rtl/run.sh"])
    try:
        result = combine(model_text, rtl_text)
    except ValueError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
