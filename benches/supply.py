#!/usr/bin/env python3
"""Supply ISF of the quarter-tap edge: VDD pulses on the gate, first segment and tap buffers."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import isf  # noqa: E402

ROOT = Path.cwd()
FREF = 800e6
PERIOD = 1 / FREF
STAGES = ("gate", "segment", "ref_buffer", "quarter_buffer")
STEPS_PER_CYCLE = 200

PULSE_HEIGHT = 0.05
PULSE_WIDTH = 20e-12
PULSE_EDGE = 5e-12
PULSE_STEP = 10e-12
PULSE_AREA = PULSE_HEIGHT * PULSE_WIDTH
SCALED_HEIGHTS = (0.10, 0.15)
TOP_POINTS = 4
STAGE_STEP = 20e-12

# A pulse in cycle n can move edges n and n+1 only, because the whole path
# is shorter than a period. Two cycles a pulse keep every edge to one pulse.
SPACING = 2
SETTLE = 8
QUIET_EDGES = 4

RIPPLE = 0.02
RIPPLE_CYCLES = 48
MAX_RIPPLE_CYCLES = 120
FREQUENCIES = np.arange(10e6, 1000e6 + 1, 0.5e6)

# Long codes in the ramp may exceed half a period, so pairing is relaxed there.
CALIBRATION_HOLD = 3
CALIBRATION_LIMIT = 0.95
COARSE_RAMP = range(8)
FINE_RAMP = list(range(0, 127, 16)) + [127]


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# Circuit

def circuit(codes, supplies):
    half = PERIOD / 2
    coarse_bus = " ".join(f"c{index}" for index in range(15))
    fine_bus = " ".join(f"f{index}" for index in range(127))
    lines = [
        "* supply: quarter-tap edge against disturbances on the core supply",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT}/spice/fine_bank.spice",
        f".include {ROOT}/spice/segment.spice",
        ".option method=trap",
        "",
        "* quiet supply for receiver, detectors, dummies and capture flops",
        f"Vdd vdd 0 dc {VDD}",
        "",
        "* 800 MHz reference, 50 ohm source with 50 ps edges",
        f"Vclk clk_source 0 pulse(0 {VDD} {0.2e-9:.4e} 50p 50p {half - 50e-12:.6e} {PERIOD:.6e})",
        "Rclk clk_source clk_in 50",
        "Xrx clk_in ref vdd 0 rx",
        "",
        "* one branch a stage",
        "* The source stands for the core supply. Each branch has about 1 ohm of",
        "* metal-4 strap and 2 pF of local MIM decoupling, so the pulse area reaches",
        "* the stage intact and only its shape is smoothed (RC about 2 ps).",
    ]
    for stage in STAGES:
        lines += [
            f"Vsupply_{stage} source_{stage} 0 {supplies[stage]}",
            f"Rgrid_{stage} source_{stage} vdd_{stage} sky130_fd_pr__res_generic_m4 w=2 l=43.5",
            f"Xdecap_{stage} vdd_{stage} 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32",
        ]

    lines += ["", "* codes from the quiet supply"]
    for net, source in codes.items():
        lines.append(f"Vcode_{net} {net} 0 {source}")

    lines += [
        "",
        "* line gate in run mode and the L0 loads",
        "Xgate ref 0 vdd 0 l0 vdd_gate 0 line_gate",
        f"Xbank_l0 l0 {fine_bus} vdd_gate 0 fine_bank",
        "Xpd_l0 l0 l0 early_l0 vdd 0 pd",
        "",
        "* first segment and the L1 loads",
        f"Xsegment l0 l1 {coarse_bus} {fine_bus} vdd_segment 0 segment",
        "Xnext l1 c0 vdd next_forward next_return vdd 0 coarse_cell",
        "Xpd_l1 l1 l1 early_l1 vdd 0 pd",
        "",
        "* tap buffers, each with eight capture flops and 40 fF of wire",
        "Xbuffer_ref l0 clk_ref_out vdd_ref_buffer 0 tap_buffer",
        "Xbuffer_quarter l1 clk_q_out vdd_quarter_buffer 0 tap_buffer",
        "XCwire_ref clk_ref_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32",
        "XCwire_quarter clk_q_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32",
    ]
    for tap in ("ref", "q"):
        for index in range(8):
            lines.append(f"Xcapture_{tap}{index} clk_{tap}_out 0 0 0 vdd vdd "
                         f"capture_{tap}{index} sky130_fd_sc_hd__dfxtp_1")
    return lines + [""]


def first_edge(cycle):
    """Rising edge of the clock source in a given cycle."""
    return 0.2e-9 + cycle * PERIOD


def fixed_codes(coarse, fine):
    codes = {f"c{index}": f"dc {VDD if index < coarse else 0}" for index in range(15)}
    codes.update({f"f{index}": f"dc {VDD if index < fine else 0}" for index in range(127)})
    return codes


def stepped_codes(blocks):
    """Codes held for CALIBRATION_HOLD cycles each, changed late in the cycle before."""
    codes = {}
    for name, count in (("c", 15), ("f", 127)):
        for index in range(count):
            points = [(0.0, VDD if index < blocks[0][name] else 0)]
            for number, block in enumerate(blocks[1:], start=1):
                level = VDD if index < block[name] else 0
                if level != points[-1][1]:
                    change = first_edge(SETTLE + number * CALIBRATION_HOLD - 1) + 0.8 * PERIOD
                    points += [(change, points[-1][1]), (change + 50e-12, level)]
            if len(points) == 1:
                codes[f"{name}{index}"] = f"dc {points[0][1]}"
            else:
                codes[f"{name}{index}"] = "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"
    return codes


def quiet():
    return {stage: f"dc {VDD}" for stage in STAGES}


def pulse_source(pulses):
    """PWL of (start, height) pulses on top of VDD, area height * PULSE_WIDTH."""
    points = [(0.0, VDD)]
    flat = PULSE_WIDTH - PULSE_EDGE
    for start, height in pulses:
        points += [(start, VDD), (start + PULSE_EDGE, VDD + height),
                   (start + PULSE_EDGE + flat, VDD + height), (start + 2 * PULSE_EDGE + flat, VDD)]
    rows = [" ".join(f"{time:.6e} {value:.5f}" for time, value in points[index:index + 4])
            for index in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def ripple_source(frequency, phase):
    return f"sin({VDD} {RIPPLE} {frequency:.6e} 0 0 {math.degrees(phase):.4f})"


def transient(lines, cycles, name):
    step = PERIOD / STEPS_PER_CYCLE
    stop = first_edge(cycles)
    return lines + [
        ".control",
        "set num_threads=1",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {name}.txt v(ref) v(clk_ref_out) v(clk_q_out)",
        ".endc",
        ".end",
        "",
    ]


# Runs

CPU = {"seconds": 0.0}


def run_deck(name, lines, limit=0.5):
    deck = WORK / f"{name}.sp"
    log = WORK / f"{name}.log"
    output = WORK / f"{name}.txt"
    deck.write_text("\n".join(lines))
    output.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU["seconds"] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed or not output.exists():
        raise BenchError(f"ngspice failed on {deck.name} (see {log.name})")
    return edges(output, limit)


def edges(path, limit):
    time, (ref, reference_tap, quarter_tap) = isf.read_columns(path, 3)
    level = VDD / 2
    anchors = isf.periodic_grid(isf.rising_edges(time, ref, level), PERIOD)
    return isf.edge_delays(anchors, isf.rising_edges(time, reference_tap, level),
                           isf.rising_edges(time, quarter_tap, level), PERIOD, limit)


def block_delays(anchors, delays, count):
    """Delay of the last edge of each calibration block."""
    result = []
    for number in range(count):
        start = first_edge(SETTLE + number * CALIBRATION_HOLD + CALIBRATION_HOLD - 1)
        index = int(np.searchsorted(anchors, start))
        if index >= anchors.size or anchors[index] - start > PERIOD / 2:
            raise BenchError(f"calibration block {number} has no edge")
        result.append(delays[index])
    return np.array(result)


def calibrate():
    """Coarse and fine code whose tap-to-tap delay is nearest T/4."""
    target = PERIOD / 4
    blocks = [{"c": coarse, "f": 0} for coarse in COARSE_RAMP]
    cycles = SETTLE + len(blocks) * CALIBRATION_HOLD + 1
    anchors, delays = run_deck("calibrate_coarse", transient(
        circuit(stepped_codes(blocks), quiet()), cycles, "calibrate_coarse"), CALIBRATION_LIMIT)
    cycles_seen = np.rint((anchors - first_edge(0)) / PERIOD)
    lead = float(np.mean(anchors - first_edge(cycles_seen)))
    coarse_delays = block_delays(anchors, delays, len(blocks))
    if coarse_delays[0] > target:
        raise BenchError("the shortest segment is already longer than a quarter period")
    coarse = 0
    while (coarse + 1 < len(blocks) and coarse_delays[coarse + 1] <= target
           and coarse_delays[coarse + 1] > coarse_delays[coarse]):
        coarse += 1

    blocks = [{"c": coarse, "f": fine} for fine in FINE_RAMP]
    cycles = SETTLE + len(blocks) * CALIBRATION_HOLD + 1
    anchors, delays = run_deck("calibrate_fine", transient(
        circuit(stepped_codes(blocks), quiet()), cycles, "calibrate_fine"), CALIBRATION_LIMIT)
    fine_delays = block_delays(anchors, delays, len(blocks))
    fine = int(round(np.interp(target, fine_delays, FINE_RAMP)))
    if np.any(np.diff(fine_delays) <= 0):
        raise BenchError("fine ramp is not monotonic")
    return coarse, fine, lead, coarse_delays, fine_delays


def pulse_run(name, codes, lead, plan):
    """plan: (stages, offset, height) for each pulse, one every SPACING cycles.

    Pulses are centred `offset` after the ref net edge, which trails the source by `lead`."""
    by_stage = {stage: [] for stage in STAGES}
    centres = []
    for number, (stages, offset, height) in enumerate(plan):
        centre = first_edge(SETTLE + number * SPACING) + lead + offset
        centres.append(centre)
        for stage in stages:
            by_stage[stage].append((centre - PULSE_WIDTH / 2, height))
    supplies = {stage: pulse_source(pulses) if pulses else f"dc {VDD}"
                for stage, pulses in by_stage.items()}
    cycles = SETTLE + len(plan) * SPACING + 1
    anchors, delays = run_deck(name, transient(circuit(codes, supplies), cycles, name))
    reference, spread = isf.baseline(anchors, delays, first_edge(SETTLE - QUIET_EDGES),
                                     first_edge(SETTLE), QUIET_EDGES)
    taus, shifts = isf.pulse_shifts(anchors, delays, centres, reference)
    shifts, drift = isf.remove_drift(shifts)
    return taus, shifts, spread, float(np.ptp(drift))


def ripple_run(name, codes, frequency, tau, isf_values):
    """Ripple on every branch, phased so that the window starts at a trough.

    The window runs at least half a period of the ripple as the edges see it
    (its alias against the reference), so it also holds a peak."""
    alias = abs(frequency - round(frequency / FREF) * FREF)
    window = RIPPLE_CYCLES if alias == 0 else max(RIPPLE_CYCLES, math.ceil(0.5 / (alias * PERIOD)) + 4)
    window = min(window, MAX_RIPPLE_CYCLES)
    start = first_edge(SETTLE)
    phase = -math.pi / 2 - 2 * math.pi * frequency * start
    supplies = {stage: ripple_source(frequency, phase) for stage in STAGES}
    anchors, delays = run_deck(name, transient(circuit(codes, supplies), SETTLE + window + 1, name))
    keep = anchors >= start
    if np.count_nonzero(keep) < window - 2:
        raise BenchError(f"{name}: too few edges in the ripple window")
    simulated = float(np.ptp(delays[keep]))

    def ripple(time):
        return RIPPLE * np.sin(2 * math.pi * frequency * time + phase)

    predicted = isf.predicted_shifts(tau, isf_values, anchors[keep], ripple)
    return simulated, float(np.ptp(predicted))


# Report

def table(title, header, rows):
    print(title)
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()


def main():
    global VDD, HEADER, NETLIST, WORK
    VDD = float(env("SIGNOFF_VDD"))
    HEADER = env("SIGNOFF_HEADER")
    NETLIST = env("SIGNOFF_NETLIST")
    WORK = Path(env("SIGNOFF_DIR"))

    # Lock code for a quarter period
    coarse, fine, lead, coarse_delays, fine_delays = calibrate()
    codes = fixed_codes(coarse, fine)
    print(f"codes: coarse {coarse}, fine {fine}, receiver lead {lead * 1e12:.1f} ps")
    print(f"coarse ramp at fine 0 (ps): {np.round(coarse_delays * 1e12, 1).tolist()}")
    print(f"fine ramp at coarse {coarse} (ps): {np.round(fine_delays * 1e12, 1).tolist()}")
    print()

    # Full sweep, every stage together
    offsets = (np.arange(round(PERIOD / PULSE_STEP)) + 0.5) * PULSE_STEP
    plan = [(STAGES, offset, PULSE_HEIGHT) for offset in offsets]
    taus, shifts, spread, drift = pulse_run("sweep", codes, lead, plan)
    tau, together = isf.assemble_isf(taus, shifts, PULSE_AREA, PERIOD)
    np.savetxt(WORK / "isf_together.csv", np.column_stack([tau, together]),
               delimiter=",", header="tau_s,isf_per_volt", comments="")
    pp, worst_frequency = isf.worst_jitter(tau, together, RIPPLE, PERIOD, FREQUENCIES)
    print(f"sweep: quiet-edge spread {spread * 1e12:.4f} ps, drift removed {drift * 1e12:.4f} ps, "
          f"largest shift {np.max(np.abs(shifts[:, 0])) * 1e12:.3f} ps on its own edge and "
          f"{np.max(np.abs(shifts[:, 1])) * 1e12:.4f} ps on the next")
    print()

    # Scaling, superposition and per-stage ISF
    main_shift = shifts[:, 0]
    top = np.argsort(np.abs(main_shift))[::-1][:TOP_POINTS]
    active = offsets[np.abs(main_shift) > 0.05 * np.max(np.abs(main_shift))]
    grid = np.arange(active.min() - STAGE_STEP, active.max() + 1.5 * STAGE_STEP, STAGE_STEP)
    grid = grid[(grid > 0) & (grid < PERIOD)]
    stage_offsets = np.union1d(np.round(grid / PULSE_STEP - 0.5) * PULSE_STEP + PULSE_STEP / 2,
                               offsets[top])
    plan = [(STAGES, offset, height) for height in SCALED_HEIGHTS for offset in offsets[top]]
    plan += [((stage,), offset, PULSE_HEIGHT) for stage in STAGES for offset in stage_offsets]
    _, check_shifts, _, _ = pulse_run("checks", codes, lead, plan)

    count = len(SCALED_HEIGHTS) * TOP_POINTS
    reference = main_shift[top]
    scaled = check_shifts[:count, 0].reshape(len(SCALED_HEIGHTS), TOP_POINTS)
    scaling_error = max(float(np.max(np.abs(scaled[row] * PULSE_HEIGHT / height - reference)
                                     / np.abs(reference))) * 100
                        for row, height in enumerate(SCALED_HEIGHTS))
    per_stage = check_shifts[count:, 0].reshape(len(STAGES), stage_offsets.size)
    positions = [int(np.argmin(np.abs(stage_offsets - offset))) for offset in offsets[top]]
    summed = per_stage[:, positions].sum(axis=0)
    superposition_error = float(np.max(np.abs(summed - reference) / np.abs(reference))) * 100

    # Ripple transients on transistors
    ripple_rows, simulated_pp, errors = [], [], []
    for frequency in sorted({10e6, worst_frequency, 1000e6}):
        simulated, predicted = ripple_run(f"ripple_{frequency / 1e6:.1f}mhz", codes, frequency,
                                          tau, together)
        simulated_pp.append(simulated)
        errors.append(isf.percent_error(simulated, predicted))
        ripple_rows.append([f"{frequency / 1e6:.1f}", f"{simulated * 1e12:.2f}",
                            f"{predicted * 1e12:.2f}", f"{errors[-1]:.1f}"])

    # Tables
    rows = []
    for index, offset in enumerate(stage_offsets):
        values = per_stage[:, index] / PULSE_AREA
        total = np.interp(offset, offsets, main_shift) / PULSE_AREA
        rows.append([f"{offset * 1e12:.0f}"] + [f"{value:.3f}" for value in values]
                    + [f"{values.sum():.3f}", f"{total:.3f}"])
    table("ISF per stage (1/V, ps per V ps), tau after the ref net edge",
          ["tau ps"] + list(STAGES) + ["sum", "together"], rows)
    areas = [np.trapezoid(row, stage_offsets) / PULSE_AREA * 1e12 for row in per_stage]
    table("Area of each stage's ISF over the active window (ps/V)",
          list(STAGES), [[f"{value:.1f}" for value in areas]])

    rows = []
    for frequency in (10e6, 50e6, 100e6, 200e6, 300e6, 400e6, 500e6, 600e6, 700e6, 790e6,
                      800e6, 810e6, 900e6, 1000e6):
        gain = isf.transfer(tau, together, [frequency])[0]
        rows.append([f"{frequency / 1e6:.0f}", f"{abs(gain) * 1e12:.2f}",
                     f"{math.degrees(np.angle(gain)):.1f}",
                     f"{isf.sequence_pp(gain, frequency, RIPPLE, PERIOD) * 1e12:.2f}"])
    table("Fourier table of the ISF (together), 20 mV peak ripple",
          ["f MHz", "gain ps/V", "phase deg", "edge pp ps"], rows)
    table("Ripple transients against the ISF lookup",
          ["f MHz", "transistors pp ps", "lookup pp ps", "error %"], ripple_rows)
    print(f"worst ripple frequency {worst_frequency / 1e6:.1f} MHz, "
          f"ngspice CPU {CPU['seconds']:.0f} s")
    print()

    print(f"jitter_pp_ps = {pp * 1e12:.3f}")
    print(f"scaling_error_pct = {scaling_error:.2f}")
    print(f"superposition_error_pct = {superposition_error:.2f}")
    print(f"ripple_pp_ps = {max(simulated_pp) * 1e12:.3f}")
    print(f"isf_error_pct = {max(errors):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, isf.IsfError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
