#!/usr/bin/env python3
"""Run bhitti_ctrl through the stock OpenROAD flow on sky130hd and print its sign-off figures."""

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE_DIR = Path("logs") / "sky130hd" / "bhitti_ctrl" / "base"

# Code output load
# Gate area of the code driver times the 1.8 V oxide's 8.3 fF/um2 (4.15 nm), plus a wire
# estimate that also stands for the gate overlap.
OXIDE_FF_PER_UM2 = 8.3
CODE_WIRE_FF = 20.0

# Figure name, metrics file, key
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]


class FlowError(Exception):
    pass


def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]

    # The flow writes a huge or non-finite slack when nothing is constrained
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{path}: {key} is {value}, so no path was timed")
    return value


def code_driver_input_ff(netlist):
    """Gate capacitance on the input pin of code_driver, from its netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    ports = None
    area = 0.0
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 2 and tokens[1] == "code_driver":
            ports = tokens[2:]
        elif ports is not None and keyword.startswith(".ends"):
            break
        elif ports is not None and keyword[0] in "xm" and len(tokens) > 5 and tokens[2] == ports[0]:
            sizes = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
            try:
                area += float(sizes["w"]) * float(sizes["l"])
            except (KeyError, ValueError):
                raise FlowError(f"{path}: no w and l on {tokens[0]}") from None
    if ports is None:
        raise FlowError(f"{path}: no subckt code_driver")
    if area <= 0:
        raise FlowError(f"{path}: nothing on the input of code_driver")
    return area * OXIDE_FF_PER_UM2


def read_figures(stage_dir):
    figures = {}
    for name, file_name, key in FIGURES:
        value = read_metric(Path(stage_dir) / file_name, key)
        if name == "route_violations":
            if value != int(value) or value < 0:
                raise FlowError(f"{file_name}: {key} is {value}, not a count")
            value = int(value)
        figures[name] = value
    return figures


def format_figures(figures):
    lines = []
    for name, _, _ in FIGURES:
        value = figures[name]
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return "\n".join(lines)


def run_flow(work, cores, code_load_ff):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # A fresh folder every run, so that no stale report can be read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc can hang under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", BHITTI_CODE_LOAD_PF=f"{code_load_ff / 1000:.4f}")
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={cores}",
    ]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU on {cores} cores", file=sys.stderr)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"make exited with {result.returncode}, see {work / 'flow.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # Under signoff the run goes into the bench's own folder
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default_work,
                        help="run folder (default build/flow, or flow/ under $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--netlist", type=Path,
                        default=os.environ.get("SIGNOFF_NETLIST", ROOT / "spice" / "code_driver.spice"),
                        help="netlist holding code_driver (default $SIGNOFF_NETLIST)")
    parser.add_argument("--report-only", action="store_true",
                        help="read the figures of an earlier run in --work")
    args = parser.parse_args(argv)

    work = args.work.resolve()
    try:
        if not args.report_only:
            code_load = code_driver_input_ff(args.netlist) + CODE_WIRE_FF
            print(f"flow: code outputs loaded with {code_load:.1f} fF", file=sys.stderr)
            run_flow(work, args.cores, code_load)
        figures = read_figures(work / STAGE_DIR)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "benches"))
    import run_cost

    try:
        sys.exit(main())
    finally:
        run_cost.record_command_cost()
