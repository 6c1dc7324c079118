#!/usr/bin/env python3
"""Builds the loop harness with Verilator and runs every scenario."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

# Parameters of a corner, all measured by benches/model.py in the run that uses them. Line
# parameters without "fall" are the rising edge's.
CORNER_KEYS = (
    "t0_ps", "tc_ps", "tf_ps", "bow", "t0_fall_ps", "tc_fall_ps", "tf_fall_ps", "bow_fall",
    "fine_gain", "fine_gain_fall",
    "gate_ps", "gate_fall_ps", "flop_a_ps", "flop_b_ps", "div_clk_ps", "div_launch_ps",
    "div_sample_ps", "code_ps", "pd_ps", "pd_offset_ps", "pd_aperture_ps",
    "element0_ps", "element1_ps", "element2_ps",
    "element0_fall_ps", "element1_fall_ps", "element2_fall_ps",
)
POSITIVE_KEYS = tuple(name for name in CORNER_KEYS
                      if name.endswith("_ps") and name != "pd_offset_ps")

MODEL_SOURCES = (
    "bhitti_model_pkg.sv", "edge_delay.sv", "line_gate_model.sv", "step_flop_model.sv",
    "div8_model.sv", "pd_model.sv", "segment_model.sv", "dll_core_model.sv", "bhitti_tb.sv",
)

# Relock time hangs on the detector's answers inside its aperture, so each relock case runs
# with several fixed seeds.
RELOCK_SEEDS = 4

TT, SS, FF = "tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"

SCENARIOS = {
    1: "lock from reset",
    2: "ss at 800 MHz locks at coarse 0",
    3: "trial with the line between T and 2T",
    4: "reference outside the line",
    5: "relock after a 5% frequency step",
    6: "override release",
    7: "drift through a coarse carry",
    8: "locked near a fine end",
    9: "reset of one clock domain alone",
    10: "stopped reference",
    11: "override released near the lock code",
    12: "stopped reference with a slow or fast host",
}


@dataclass
class Case:
    scenario: int
    case: str
    corner: str
    fref_mhz: float
    args: dict = field(default_factory=dict)
    seed_offset: int = 0

    @property
    def label(self):
        extra = " ".join(k if v is None else f"{k}={v}" for k, v in self.args.items())
        if self.seed_offset:
            extra += f" seed+{self.seed_offset}"
        return f"{self.case} {self.corner} {self.fref_mhz:g} MHz {extra}".strip()


# Cases that fail today and stay in, each with the note that explains it. They are printed and
# counted as listed_misses, not as failures, and a listed case that passes again is a failure
# until it is taken off this list. A fifth entry narrows a key to the cases whose arguments
# hold those values.
LISTED_MISSES = {
    (4, "range", TT, 2200): "doc/notes/too-fast-reference-double-clock.md",
}


def listed(case):
    for key in LISTED_MISSES:
        if key[:4] != (case.scenario, case.case, case.corner, case.fref_mhz):
            continue
        if all(case.args.get(name, "") == value for name, value in (key[4] if len(key) > 4 else ())):
            return True
    return False


@dataclass
class Outcome:
    passed: bool
    checks_failed: int
    errors: list
    figures: dict


# The line's delay at -40 and at 125 C over its delay at the corner, at the corner's process and
# supply (one segment at coarse 2, fine 32, schematic, doc/model.md)
DRIFT_ENDS = {
    TT: {"drift_cold": 0.976, "drift_hot": 1.047},
    SS: {"drift_cold": 1.021, "drift_hot": 1.0},
    FF: {"drift_cold": 1.0, "drift_hot": 1.150},
}


def all_cases():
    cases = [Case(1, "lock", corner, fref) for corner in (TT, SS, FF) for fref in (667, 800)]
    cases += [Case(1, "lock", corner, fref) for corner in (TT, SS, FF) for fref in INSIDE_BAND_MHZ]
    cases += [
        Case(2, "lock", SS, 800, {"expect_coarse": 0}),
        Case(3, "lock", FF, 667, {"expect_double_trial": None}),
        Case(4, "range", SS, 1200),
        Case(4, "range", SS, 1080),
        Case(4, "range", FF, 150),
        Case(4, "range", TT, 2200),
        Case(4, "range", TT, 125),
    ]
    for corner in (TT, SS, FF):
        for fref in (667, 800):
            for end in ("low", "high"):
                for factor in (0.95, 1.05):
                    for seed_offset in range(RELOCK_SEEDS):
                        cases.append(Case(5, "relock", corner, fref,
                                          {"end": end, "period_factor": factor}, seed_offset))
    for coarse in (0, 5):
        cases.append(Case(6, "override", TT, 800, {"override_coarse": coarse, "override_fine": 0}))
    cases.append(Case(6, "override", TT, 800, {"override_coarse": 9, "override_fine": 100}))
    cases.append(Case(6, "override", FF, 667, {"override_coarse": 0, "override_fine": 0}))
    # Each ramp drifts one fine code every ten controller cycles across the whole fine range and
    # back, which takes far more than the default run length.
    for corner in (TT, SS, FF):
        for fref in (667, 800):
            cases.append(Case(7, "drift", corner, fref, {"max_cycles": 80000, **DRIFT_ENDS[corner]}))
    for corner in (TT, SS, FF):
        for end in ("low", "high"):
            cases.append(Case(8, "fine_end", corner, 800, {"end": end}))
    cases.append(Case(9, "domain_reset", TT, 800))
    for corner in (TT, SS, FF):
        for hold in ({}, {"hold": None}):
            cases.append(Case(10, "ref_stop", corner, 667, {"period_factor": 0.9, **hold}))
            cases.append(Case(10, "ref_stop", corner, 800, {"period_factor": 1.1, **hold}))
            cases.append(Case(11, "override_near", corner, 800, dict(hold)))
    # An 8 us stop against the 6.4 us timeout of a 10 MHz host, a second stop 25 to 50 controller
    # cycles after the first returns, and a 100 MHz host with clk_div at 83 MHz
    cases.append(Case(12, "ref_stop", TT, 800, {"period_factor": 1.0, "cfg_mhz": 10, "hold": None}))
    for gap in (25, 50):
        cases.append(Case(12, "ref_stop", TT, 800, {"period_factor": 1.1, "cfg_mhz": 10, "stop_us": 10,
                                                    "second_stop": gap, "hold": None}))
    cases.append(Case(12, "ref_stop", TT, 667, {"period_factor": 1.0, "cfg_mhz": 100, "stop_us": 1}))
    return cases


# The model bench runs at 667 and 800 MHz. References inside the band go with the nearer run, and
# those outside it with the 800 MHz run.
BAND_MHZ = (667, 800)
INSIDE_BAND_MHZ = (700, 733, 767)


def run_frequency(fref_mhz):
    """The model bench run that takes a case at this reference."""
    if min(BAND_MHZ) <= fref_mhz <= max(BAND_MHZ):
        return min(BAND_MHZ, key=lambda run: (abs(run - fref_mhz), run))
    return max(BAND_MHZ)


def corner_cases(corner, fref_mhz=None):
    """Cases of one corner, or of one of the model bench's runs at that corner."""
    cases = [case for case in all_cases() if case.corner == corner]
    if fref_mhz is None:
        return cases
    return [case for case in cases if run_frequency(case.fref_mhz) == fref_mhz]


def read_corner(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        parts = text.split()
        if len(parts) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value'")
        name, value = parts
        if name not in CORNER_KEYS:
            raise ValueError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value!r} is not a number") from None
    missing = [k for k in CORNER_KEYS if k not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for name in POSITIVE_KEYS:
        if values[name] <= 0:
            raise ValueError(f"{path}: {name} must be positive")
    return values


def plusargs(case, corner_values, seed):
    args = [f"+case={case.case}", f"+fref_mhz={case.fref_mhz}", f"+seed={seed}"]
    args += [f"+{k}={v}" for k, v in corner_values.items()]
    for key, value in case.args.items():
        args.append(f"+{key}" if value is None else f"+{key}={value}")
    return args


FIGURE = re.compile(r"^figure (\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)$")
RESULT = re.compile(r"^RESULT (PASS|FAIL) \w+$")


def parse_output(text, returncode=0):
    figures, errors, results = {}, [], []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("ERROR"):
            errors.append(line)
        elif RESULT.match(line):
            results.append(line.split()[1])

    # No result line means the case stopped before its end
    if len(results) != 1 or "checks_failed" not in figures:
        errors.append("case did not run to its end")
        return Outcome(False, max(len(errors), 1), errors, figures)

    checks_failed = int(figures["checks_failed"])
    passed = results[0] == "PASS" and checks_failed == 0 and not errors and returncode == 0
    if not passed and checks_failed == 0:
        checks_failed = 1
    return Outcome(passed, checks_failed, errors, figures)


def summarize(results):
    """results: list of (Case, Outcome); returns the printed figures in order."""
    failures = sum(o.checks_failed for c, o in results if not o.passed and not listed(c))
    failures += sum(1 for c, o in results if o.passed and listed(c))
    summary = {"failures": failures}
    summary["listed_misses"] = sum(1 for c, o in results if not o.passed and listed(c))
    by_scenario = {}
    for case, outcome in results:
        by_scenario.setdefault(case.scenario, []).append(outcome.passed)
    summary["scenarios_passed"] = sum(1 for s in SCENARIOS if by_scenario.get(s) and all(by_scenario[s]))

    for fref in (667, 800):
        locks = [o.figures["lock_cycles"] for c, o in results
                 if c.fref_mhz == fref and "lock_cycles" in o.figures]
        if locks:
            summary[f"lock_cycles_{fref}"] = int(max(locks))

    relocks = {fref: [o.figures["relock_cycles"] for c, o in results
                      if c.case == "relock" and c.fref_mhz == fref and "relock_cycles" in o.figures]
               for fref in (667, 800)}
    every = relocks[667] + relocks[800]
    if every:
        summary["relock_cycles"] = int(max(every))
    for fref in (667, 800):
        if relocks[fref]:
            summary[f"relock_cycles_{fref}"] = int(max(relocks[fref]))

    drift = [o.figures["quarter_error_locked_ps"] for c, o in results
             if c.case == "drift" and "quarter_error_locked_ps" in o.figures]
    if drift:
        summary["drift_quarter_error_ps"] = round(max(drift), 2)
    jumps = [o.figures["carry_jump_ps"] for c, o in results
             if c.case == "drift" and "carry_jump_ps" in o.figures]
    if jumps:
        summary["carry_jump_ps"] = round(max(jumps), 2)
    return summary


def build(rtl_dir, out_dir):
    sources = sorted(str(p) for p in Path(rtl_dir).glob("*.sv"))
    if not any(Path(s).name == "bhitti_ctrl.sv" for s in sources):
        raise SystemExit(f"no bhitti_ctrl.sv in {rtl_dir}")
    sources += [str(MODEL / name) for name in MODEL_SOURCES]
    command = [
        "verilator", "--binary", "--timing", "-j", "2",
        "--timescale", "1ps/1fs", "--no-sched-zero-delay",
        "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "--top-module", "bhitti_tb", "-Mdir", str(out_dir), "-o", "bhitti_tb",
    ] + sources
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit("verilator build failed")
    return Path(out_dir) / "bhitti_tb"


def run_case(binary, case, seed, log_dir, corner_values):
    command = [str(binary)] + plusargs(case, corner_values, seed + case.seed_offset)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
        text, code = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired:
        text, code = "", -1
    name = re.sub(r"[^\w.=-]+", "_", case.label)
    (Path(log_dir) / f"s{case.scenario}_{name}.log").write_text(text)
    return parse_output(text, code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder with bhitti_ctrl.sv")
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    parser.add_argument("--scenario", type=int, action="append", help="run only these scenarios")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--parameters", action="append", default=[], metavar="CORNER=FILE",
                        help="parameters of a corner, as the model bench writes them; only the "
                             "corners given run")
    options = parser.parse_args(argv)
    if not options.parameters:
        parser.error("no --parameters CORNER=FILE given: the model and logic benches measure them "
                     "(sh model/run_logic.sh runs the logic bench)")

    overrides = {}
    for item in options.parameters:
        corner, _, path = item.partition("=")
        if corner not in (TT, SS, FF) or not path:
            parser.error(f"--parameters needs CORNER=FILE with a known corner, not {item!r}")
        overrides[corner] = read_corner(path)

    out = Path(options.out)
    log_dir = out / "logs"
    log_dir.mkdir(parents=True, exist_ok=True)
    binary = build(options.rtl, out / "verilator")

    cases = [case for corner in overrides for case in corner_cases(corner)
             if not options.scenario or case.scenario in options.scenario]
    results = []
    for case in cases:
        outcome = run_case(binary, case, options.seed, log_dir, overrides[case.corner])
        results.append((case, outcome))
        shown = " ".join(f"{k}={v:g}" for k, v in outcome.figures.items()
                         if k in ("lock_cycles", "relock_cycles", "quarter_error_ps",
                                  "quarter_error_locked_ps", "quarter_error_any_ps", "lock_coarse", "lock_fine",
                                  "release_lock_cycles", "end_fine", "count_element", "count_codes",
                                  "carry_jump_ps"))
        verdict = "PASS" if outcome.passed else "FAIL"
        if listed(case):
            verdict = "STALE" if outcome.passed else "MISS"
        print(f"{verdict} {case.scenario} {case.label} {shown}")
        for error in outcome.errors[:5]:
            print(f"    {error}")

    for number, title in SCENARIOS.items():
        states = [o.passed for c, o in results if c.scenario == number]
        if states:
            print(f"scenario {number} {'PASS' if all(states) else 'FAIL'}: {title}")

    summary = summarize(results)
    for name, value in summary.items():
        print(f"{name} = {value}")

    ran = {c.scenario for c, _ in results}
    wanted = set(options.scenario) if options.scenario else {case.scenario for case in cases}
    return 0 if summary["failures"] == 0 and ran == wanted else 1


if __name__ == "__main__":
    sys.exit(main())
