#!/usr/bin/env python3
"""Supply ISF of the quarter-tap edge: VDD pulses on the gate, first segment and tap buffers."""

import argparse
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

# One pulse a cycle. A pulse that lands later than IDLE_MARGIN after the quarter-tap
# crossing cannot move that edge, so those pulses measure the drift of the train.
SETTLE = 8
QUIET_EDGES = 4
IDLE_MARGIN = 40e-12
SWEEP_DRIFT_WINDOW = 9
CHECK_IDLE = 12
CHECK_DRIFT_WINDOW = 5

# Ripple runs use half the jitter time step. Their agreement with the lookup, which
# comes from the sweep at the full step, is the check on it.
RIPPLE = 0.02
RIPPLE_MIN_CYCLES = 8
RIPPLE_SETTLE = 4
RIPPLE_STEPS_PER_CYCLE = 100
FREQUENCIES = np.arange(10e6, 1000e6 + 1, 0.5e6)

# Lock codes (coarse, fine) at 800 MHz. The tt code is where the closed loop on transistors
# found its flip (fine 101 to 103). The ss and ff codes are where the line bench's rising
# L0 to L4 delay meets one period, the presets of the loop bench plus three codes.
LOCK_CODES = {
    "tt_027C_1v80": (0, 102),
    "ss_125C_1v71": (0, 43),
    "ff_n40C_1v89": (1, 79),
}

# code wire of each driver output, as sized in code_driver
CODE_WIRE = 10e-15
BANKS = (("l0", "gate"), ("l1", "segment"))
FLOP = "sky130_fd_sc_hd__dfxtp_1"
CAPTURE_FLOPS = 8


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
    fine_groups = code_groups(codes, "f", 127)
    group_of = {index: number for number, members in enumerate(fine_groups) for index in members}

    def fine_bus(bank):
        return " ".join([f"{bank}_f{group_of[index]}" for index in range(127)]
                        + [f"{bank}_fb{group_of[index]}" for index in range(127)])

    lines = [
        "* supply: quarter-tap edge against disturbances on the core supply",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT}/spice/segment.spice",
        ".option method=trap",
        "",
        "* fine banks and drivers, joined by code level",
        "* The units of one terminal and one code level are in parallel, and so are the drivers",
        "* of one level, so each such group is one copy of the cell with m on its kit devices.",
        "* Currents and charges are those of the repeated cells, and the deck loses most of",
        "* its devices.",
    ]
    cells = Path(NETLIST).read_text()
    bank, sizes = joined_bank((ROOT / "spice" / "fine_bank.spice").read_text(), codes)
    for size in sizes:
        lines += joined_cell(cells, "fine_unit", size)
    for size in sorted({len(members) for members in fine_groups}):
        lines += joined_cell(cells, "code_driver", size)
    lines += joined_cell(cells, FLOP, CAPTURE_FLOPS)
    lines += bank + [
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

    lines += ["", "* coarse code drivers on the segment branch, inputs from the quiet supply"]
    for index in range(15):
        lines += [f"Vcode_c{index} code_c{index} 0 {codes[f'c{index}']}",
                  f"Xdrive_c{index} code_c{index} c{index} cb{index} vdd_segment 0 code_driver",
                  f"Cwire_c{index} c{index} 0 {CODE_WIRE:.3g}"]

    # Each bank has its own fine drivers on its stage's branch, so ripple reaches the
    # switched-on units' gates. In the line one driver feeds six banks, so these drivers
    # see five units fewer than they are sized for.
    lines += ["", "* fine code drivers on the stage branches, inputs from the quiet supply"]
    for number, members in enumerate(fine_groups):
        lines.append(f"Vcode_f{number} code_f{number} 0 {codes[f'f{members[0]}']}")
    for bank, stage in BANKS:
        for number, members in enumerate(fine_groups):
            cell = "code_driver" if len(members) == 1 else f"code_driver_{len(members)}"
            wire = f"{CODE_WIRE * len(members):.3g}"
            lines += [f"Xdrive_{bank}_f{number} code_f{number} {bank}_f{number} {bank}_fb{number} "
                      f"vdd_{stage} 0 {cell}",
                      f"Cwire_{bank}_f{number} {bank}_f{number} 0 {wire}",
                      f"Cwire_{bank}_fb{number} {bank}_fb{number} 0 {wire}"]

    lines += ["", "* line gate in run mode and the L0 loads", "Xgate ref 0 vdd 0 l0 l0_inner vdd_gate 0 line_gate"]
    lines += wrapped(["Xbank_l0", "l0", "l0_inner"] + fine_bus("l0").split() + ["vdd_gate", "0", "fine_bank"])
    lines += ["Xpd_l0 l0 l0 early_l0 vdd 0 pd", "", "* first segment and the L1 loads"]
    lines += wrapped(["Xsegment", "l0", "l1"] + [f"c{index}" for index in range(15)]
                     + fine_bus("l1").split() + ["vdd_segment", "0", "segment"])
    lines += [
        "Xnext l1 c0 vdd next_forward next_return vdd 0 entry_cell",
        "Xpd_l1 l1 l1 early_l1 vdd 0 pd",
        "",
        "* tap buffers, each with eight capture flops and 40 fF of wire",
        "* The flops of one buffer share every input, so they are joined as the units are.",
        "Xbuffer_ref l0 clk_ref_out vdd_ref_buffer 0 tap_buffer",
        "Xbuffer_quarter l1 clk_q_out vdd_quarter_buffer 0 tap_buffer",
        "XCwire_ref clk_ref_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32",
        "XCwire_quarter clk_q_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32",
        f"Xcapture_ref clk_ref_out 0 0 0 vdd vdd capture_ref {FLOP}_{CAPTURE_FLOPS}",
        f"Xcapture_q clk_q_out 0 0 0 vdd vdd capture_q {FLOP}_{CAPTURE_FLOPS}",
    ]
    return lines + [""]


def code_groups(codes, kind, count):
    """Indices of the code wires of one kind, grouped by level in order of first index."""
    groups = {}
    for index in range(count):
        name = f"{kind}{index}"
        if name not in codes:
            raise BenchError(f"no level for code wire {name}")
        groups.setdefault(codes[name], []).append(index)
    return list(groups.values())


# Joined fine banks

def subckt_body(text, cell):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    inside, body = False, []
    for line in joined:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if inside or body:
                raise BenchError(f"{cell} is defined twice")
            inside = True
            body.append(line)
        elif inside and fields[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not body or inside:
        raise BenchError(f"no complete subcircuit {cell}")
    return body


def wrapped(fields, width=100):
    lines = [fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) + len(field) + 1 > width:
            lines.append("+ " + field)
        else:
            lines[-1] += " " + field
    return lines


def joined_cell(text, cell, size):
    """A cell standing for `size` copies in parallel, m on each of its kit devices."""
    body = subckt_body(text, cell)
    if size == 1:
        return []
    lines = [" ".join([".subckt", f"{cell}_{size}"] + body[0].split()[2:])]
    for line in body[1:]:
        fields = line.split()
        if not fields[0].upper().startswith("X") or not any(
                field.startswith("sky130_fd_pr__") for field in fields):
            raise BenchError(f"{cell} holds more than kit devices: {line}")
        if any(field.lower().startswith(("m=", "mult=")) for field in fields):
            raise BenchError(f"{cell} already has a multiplier: {line}")
        lines.append(f"{line} m={size}")
    return lines + [".ends", ""]


def joined_bank(text, codes):
    """fine_bank with one unit a terminal and code level, and the unit sizes it needs.

    Units whose code wires carry the same waveform and which sit on the same terminal are
    in parallel. Every other line of the bank is kept."""
    body = subckt_body(text, "fine_bank")
    ports = body[0].split()[2:]
    groups, others = {}, []
    for line in body[1:]:
        fields = line.split()
        if fields[0].upper().startswith("X") and fields[-1] == "fine_unit":
            if len(fields) != 7 or fields[3] != "fb" + fields[2][1:]:
                raise BenchError(f"fine_bank unit not in the expected form: {line}")
            if fields[2] not in codes or fields[2] not in ports or fields[3] not in ports:
                raise BenchError(f"fine_bank unit on an unknown code wire: {line}")
            key = (fields[1], codes[fields[2]])
            groups.setdefault(key, []).append(fields)
        else:
            others.append(line)
    if sum(len(members) for members in groups.values()) != 127:
        raise BenchError("fine_bank does not hold 127 units")
    lines = wrapped(body[0].split())
    for number, members in enumerate(groups.values()):
        first = members[0]
        cell = "fine_unit" if len(members) == 1 else f"fine_unit_{len(members)}"
        lines.append(" ".join([f"Xgroup{number}"] + first[1:6] + [cell]))
    lines += others + [".ends", ""]
    return lines, sorted({len(members) for members in groups.values()})


def first_edge(cycle):
    """Rising edge of the clock source in a given cycle."""
    return 0.2e-9 + cycle * PERIOD


def fixed_codes(coarse, fine):
    codes = {f"c{index}": f"dc {VDD if index < coarse else 0}" for index in range(15)}
    codes.update({f"f{index}": f"dc {VDD if index < fine else 0}" for index in range(127)})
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


def transient(lines, cycles, name, steps=STEPS_PER_CYCLE):
    step = PERIOD / steps
    stop = first_edge(cycles)
    return lines + [
        ".save v(ref) v(clk_ref_out) v(clk_q_out)",
        ".control",
        "set num_threads=1",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {name}.txt v(ref) v(clk_ref_out) v(clk_q_out)",
        ".endc",
        ".end",
        "",
    ]


# Runs

RUNS = []


def run_deck(name, lines, cycles, limit=0.5):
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
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    RUNS.append((name, cycles, seconds))
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed or not output.exists():
        raise BenchError(f"ngspice failed on {deck.name} (see {log.name})")
    return edges(output, limit)


def edges(path, limit):
    """Ref net anchors, tap-to-tap delays and the reference tap's lag behind its anchor."""
    time, (ref, reference_tap, quarter_tap) = isf.read_columns(path, 3)
    level = VDD / 2
    anchors = isf.periodic_grid(isf.rising_edges(time, ref, level), PERIOD)
    reference_edges = isf.rising_edges(time, reference_tap, level)
    anchors, delays = isf.edge_delays(anchors, reference_edges,
                                      isf.rising_edges(time, quarter_tap, level), PERIOD, limit)
    lags = reference_edges[np.searchsorted(reference_edges, anchors, side="right")] - anchors
    return anchors, delays, lags


def quiet_run(codes):
    cycles = SETTLE + 2
    anchors, delays, lags = run_deck("quiet", transient(circuit(codes, quiet()), cycles, "quiet"),
                                     cycles)
    return quiet_timing(anchors, delays, lags)


def quiet_timing(anchors, delays, lags):
    """Receiver lead, tap-to-tap delay and quarter-tap crossing from the edges of a quiet run.

    The delay and the crossing are means over the QUIET_EDGES edges before SETTLE."""
    anchors, delays, lags = (np.asarray(values, dtype=float) for values in (anchors, delays, lags))
    if not anchors.shape == delays.shape == lags.shape or anchors.size == 0:
        raise BenchError("quiet run: edges, delays and lags do not match")
    if not (np.all(np.isfinite(anchors)) and np.all(np.isfinite(delays)) and np.all(np.isfinite(lags))):
        raise BenchError("quiet run: an edge is missing")
    cycles_seen = np.rint((anchors - first_edge(0)) / PERIOD)
    lead = float(np.mean(anchors - first_edge(cycles_seen)))
    start, stop = first_edge(SETTLE - QUIET_EDGES), first_edge(SETTLE)
    delay, _ = isf.baseline(anchors, delays, start, stop, QUIET_EDGES)
    lag, _ = isf.baseline(anchors, lags, start, stop, QUIET_EDGES)
    return lead, delay, lag + delay


def lock_code(corner):
    if corner not in LOCK_CODES:
        raise BenchError(f"no lock code for corner {corner}")
    return LOCK_CODES[corner]


def train(name, codes, lead, active, idle_offsets, window):
    """One pulse a cycle: `active` as (stages, offset, height), idle pulses interleaved.

    Pulses are centred `offset` after the ref net edge, which trails the source by
    `lead`. Returns the plan in run order, each pulse's tau, its drift-corrected
    own-edge shift, the quiet-edge spread, the drift removed and the crossing."""
    plan = isf.interleave([(stages, offset, height, False) for stages, offset, height in active],
                          [(STAGES, offset, PULSE_HEIGHT, True) for offset in idle_offsets])
    by_stage = {stage: [] for stage in STAGES}
    centres = []
    for number, (stages, offset, height, _) in enumerate(plan):
        centre = first_edge(SETTLE + number) + lead + offset
        centres.append(centre)
        for stage in stages:
            by_stage[stage].append((centre - PULSE_WIDTH / 2, height))
    supplies = {stage: pulse_source(pulses) if pulses else f"dc {VDD}"
                for stage, pulses in by_stage.items()}
    cycles = SETTLE + len(plan) + 2
    anchors, delays, lags = run_deck(name, transient(circuit(codes, supplies), cycles, name), cycles)

    quiet_start, quiet_stop = first_edge(SETTLE - QUIET_EDGES), first_edge(SETTLE)
    reference, spread = isf.baseline(anchors, delays, quiet_start, quiet_stop, QUIET_EDGES)
    quiet_lag, _ = isf.baseline(anchors, lags, quiet_start, quiet_stop, QUIET_EDGES)
    crossing = quiet_lag + reference
    idle = np.array([entry[3] for entry in plan])
    offsets = np.array([entry[1] for entry in plan])
    if np.any(offsets[idle] - PULSE_WIDTH < crossing):
        raise BenchError(f"{name}: an idle pulse lands before the quarter-tap crossing "
                         f"at {crossing * 1e12:.0f} ps")

    taus, shifts = isf.pulse_shifts(anchors, delays, centres, reference, spacing=1)
    corrected, drift = isf.drift_from_idle(shifts[:, 0], idle, window)
    return plan, taus, corrected, spread, float(np.ptp(drift)), crossing


def ripple_window(frequency):
    """Edges from a trough of the edge sequence past its next peak."""
    alias = abs(frequency - round(frequency / FREF) * FREF)
    if alias == 0:
        return RIPPLE_MIN_CYCLES
    return max(RIPPLE_MIN_CYCLES, math.ceil(0.5 / (alias * PERIOD)) + 4)


def ripple_run(name, codes, lead, frequency, tau, isf_values):
    """Ripple on every branch, phased from the ISF so that the window opens at a trough
    of the edge sequence."""
    window = ripple_window(frequency)
    start = first_edge(RIPPLE_SETTLE)
    gain = isf.transfer(tau, isf_values, [frequency])[0]
    phase = -math.pi / 2 - float(np.angle(gain)) - 2 * math.pi * frequency * (start + lead)
    supplies = {stage: ripple_source(frequency, phase) for stage in STAGES}
    cycles = RIPPLE_SETTLE + window + 1
    anchors, delays, _ = run_deck(name, transient(circuit(codes, supplies), cycles, name,
                                                  RIPPLE_STEPS_PER_CYCLE), cycles)
    simulated, keep = ripple_spread(anchors, delays, start, window, name)

    def ripple(time):
        return RIPPLE * np.sin(2 * math.pi * frequency * time + phase)

    predicted = isf.predicted_shifts(tau, isf_values, anchors[keep], ripple)
    return simulated, float(np.ptp(predicted)), window


def ripple_spread(anchors, delays, start, window, name):
    """Peak-to-peak tap-to-tap delay over the edges from start on, and which edges those are."""
    anchors, delays = np.asarray(anchors, dtype=float), np.asarray(delays, dtype=float)
    if anchors.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise BenchError(f"{name}: edges and delays do not match or are not finite")
    keep = anchors >= start
    if np.count_nonzero(keep) < window - 1:
        raise BenchError(f"{name}: too few edges in the ripple window")
    return float(np.ptp(delays[keep])), keep


def shift_points(values, reference):
    values, reference = np.asarray(values, dtype=float), np.asarray(reference, dtype=float)
    if values.ndim != 2 or values.shape[1] != reference.size or reference.size == 0:
        raise BenchError("check shifts do not match the reference points")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(reference)) or np.any(reference == 0):
        raise BenchError("a check shift or reference point is missing or zero")
    return values, reference


def scaling_error_pct(scaled, reference, heights):
    """Worst error of the taller pulses' shifts, scaled to PULSE_HEIGHT, against the reference (%).

    scaled has one row a height and one column a reference point."""
    scaled, reference = shift_points(scaled, reference)
    if len(heights) != scaled.shape[0]:
        raise BenchError("one row of scaled shifts is needed for each height")
    return max(float(np.max(np.abs(row * PULSE_HEIGHT / height - reference) / np.abs(reference)))
               for row, height in zip(scaled, heights)) * 100


def superposition_error_pct(per_stage, reference):
    """Worst error of the summed one-stage shifts against every stage pulsed together (%)."""
    per_stage, reference = shift_points(per_stage, reference)
    summed = per_stage.sum(axis=0)
    return float(np.max(np.abs(summed - reference) / np.abs(reference))) * 100


# Report

def table(title, header, rows):
    print(title)
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()


def picoseconds(offset):
    return f"{offset * 1e12:.0f}"


def stage_table(name, codes, lead, together, offsets, idle_offsets):
    """Each stage pulsed alone on a 20 ps grid over the active window."""
    indices = np.round(offsets / PULSE_STEP - 0.5).astype(int)
    active = np.abs(together) > 0.05 * np.max(np.abs(together))
    stride = round(STAGE_STEP / PULSE_STEP)
    chosen = np.arange(max(indices[active].min() - stride, 0),
                       min(indices[active].max() + stride, indices.max()) + 1, stride)
    grid = (chosen + 0.5) * PULSE_STEP
    plan = [((stage,), offset, PULSE_HEIGHT) for stage in STAGES for offset in grid]
    run_plan, taus, corrected, _, _, _ = train(name, codes, lead, plan, idle_offsets,
                                               SWEEP_DRIFT_WINDOW)
    idle = np.array([entry[3] for entry in run_plan])
    per_stage = corrected[~idle].reshape(len(STAGES), grid.size) / PULSE_AREA
    tau = taus[~idle][:grid.size]
    np.savetxt(WORK / "isf_stages.csv", np.column_stack([tau, per_stage.T]), delimiter=",",
               header="tau_s," + ",".join(STAGES), comments="")

    lookup = dict(zip(indices, together))
    rows = [[picoseconds(offset)] + [f"{value:.3f}" for value in per_stage[:, column]]
            + [f"{per_stage[:, column].sum():.3f}", f"{lookup[index]:.3f}"]
            for column, (index, offset) in enumerate(zip(chosen, grid))]
    table("ISF per stage on a 20 ps grid (1/V), tau after the ref net edge",
          ["tau ps"] + list(STAGES) + ["sum", "together"], rows)
    areas = [np.trapezoid(row, grid) * 1e12 for row in per_stage]
    table("Area of each stage's ISF over the active window (ps/V)",
          list(STAGES), [[f"{value:.1f}" for value in areas]])


def main():
    global VDD, HEADER, NETLIST, WORK
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stages", action="store_true",
                        help="add the per-stage ISF on a 20 ps grid (one long transient more)")
    arguments = parser.parse_args()
    VDD = float(env("SIGNOFF_VDD"))
    HEADER = env("SIGNOFF_HEADER")
    NETLIST = env("SIGNOFF_NETLIST")
    WORK = Path(env("SIGNOFF_DIR"))
    WORK.mkdir(parents=True, exist_ok=True)

    # Lock code and quiet timing
    coarse, fine = lock_code(env("SIGNOFF_CORNER"))
    codes = fixed_codes(coarse, fine)
    lead, delay, crossing = quiet_run(codes)
    print(f"lock code: coarse {coarse}, fine {fine}, receiver lead {lead * 1e12:.1f} ps")
    print(f"tap-to-tap delay {delay * 1e12:.1f} ps, quarter-tap crossing {crossing * 1e12:.0f} ps "
          f"after the ref net edge")
    print()

    # Full sweep, every stage together
    indices = np.arange(round(PERIOD / PULSE_STEP))
    offsets = (indices + 0.5) * PULSE_STEP
    idle_offsets = offsets[offsets > crossing + IDLE_MARGIN]
    active = [(STAGES, offset, PULSE_HEIGHT) for offset in offsets[offsets <= crossing + IDLE_MARGIN]]
    plan, taus, corrected, spread, drift, crossing = train(
        "sweep", codes, lead, active, idle_offsets, SWEEP_DRIFT_WINDOW)
    idle = np.array([entry[3] for entry in plan])
    tau, together = isf.one_cycle_isf(taus, corrected, PULSE_AREA)
    np.savetxt(WORK / "isf_together.csv", np.column_stack([tau, together]),
               delimiter=",", header="tau_s,isf_per_volt", comments="")
    pp, worst_frequency = isf.worst_jitter(tau, together, RIPPLE, PERIOD, FREQUENCIES)
    print(f"sweep: quarter-tap crossing {crossing * 1e12:.0f} ps after the ref net edge, "
          f"{np.count_nonzero(idle)} idle pulses, quiet-edge spread {spread * 1e12:.4f} ps, "
          f"drift removed {drift * 1e12:.4f} ps")
    print(f"largest shift {np.max(np.abs(corrected)) * 1e12:.3f} ps, largest idle residual "
          f"{np.max(np.abs(corrected[idle])) * 1e12:.4f} ps")
    print()

    # Scaling and superposition at the largest points
    top = np.argsort(np.abs(together))[::-1][:TOP_POINTS]
    top_offsets = offsets[np.round(tau[top] / PULSE_STEP - 0.5).astype(int)]
    reference = together[top] * PULSE_AREA
    checks = [((stage,), offset, PULSE_HEIGHT) for stage in STAGES for offset in top_offsets]
    checks += [(STAGES, offset, height) for height in SCALED_HEIGHTS for offset in top_offsets]
    probes = idle_offsets[np.round(np.linspace(0, idle_offsets.size - 1, CHECK_IDLE)).astype(int)]
    check_plan, _, check_corrected, _, _, _ = train("checks", codes, lead, checks, probes,
                                                    CHECK_DRIFT_WINDOW)
    check_idle = np.array([entry[3] for entry in check_plan])
    check_shifts = check_corrected[~check_idle]
    per_stage = check_shifts[:len(STAGES) * TOP_POINTS].reshape(len(STAGES), TOP_POINTS)
    scaled = check_shifts[len(STAGES) * TOP_POINTS:].reshape(len(SCALED_HEIGHTS), TOP_POINTS)
    scaling_error = scaling_error_pct(scaled, reference, SCALED_HEIGHTS)
    summed = per_stage.sum(axis=0)
    superposition_error = superposition_error_pct(per_stage, reference)

    # Ripple transients on transistors
    ripple_rows, simulated_pp, errors = [], [], []
    for frequency in sorted({10e6, worst_frequency, 1000e6}):
        simulated, predicted, window = ripple_run(f"ripple_{frequency / 1e6:.1f}mhz", codes, lead,
                                                  frequency, tau, together)
        simulated_pp.append(simulated)
        errors.append(isf.percent_error(simulated, predicted))
        ripple_rows.append([f"{frequency / 1e6:.1f}", f"{window}", f"{simulated * 1e12:.2f}",
                            f"{predicted * 1e12:.2f}", f"{errors[-1]:.1f}"])

    # Tables
    order = np.argsort(top_offsets)
    rows = [[picoseconds(top_offsets[column])]
            + [f"{value / PULSE_AREA:.3f}" for value in per_stage[:, column]]
            + [f"{summed[column] / PULSE_AREA:.3f}", f"{reference[column] / PULSE_AREA:.3f}"]
            + [f"{scaled[row, column] / (height * PULSE_WIDTH):.3f}"
               for row, height in enumerate(SCALED_HEIGHTS)]
            for column in order]
    table("Largest points: ISF per stage, sum, together and scaled pulses (1/V)",
          ["tau ps"] + list(STAGES) + ["sum", "together"]
          + [f"{height * 1e3:.0f} mV" for height in SCALED_HEIGHTS], rows)
    if arguments.stages:
        stage_table("stages", codes, lead, together, offsets, idle_offsets)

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
          ["f MHz", "edges", "transistors pp ps", "lookup pp ps", "error %"], ripple_rows)
    table("ngspice runs", ["run", "cycles", "CPU s"],
          [[name, f"{cycles}", f"{seconds:.0f}"] for name, cycles, seconds in RUNS])
    print(f"worst ripple frequency {worst_frequency / 1e6:.1f} MHz, "
          f"ngspice CPU {sum(run[2] for run in RUNS):.0f} s")
    print()

    print(f"jitter_pp_ps = {pp * 1e12:.3f}")
    print(f"scaling_error_pct = {scaling_error:.2f}")
    print(f"superposition_error_pct = {superposition_error:.2f}")
    print(f"ripple_pp_ps = {max(simulated_pp) * 1e12:.3f}")
    print(f"isf_error_pct = {max(errors):.2f}")


if __name__ == "__main__":
    import run_cost

    try:
        main()
    except (BenchError, isf.IsfError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        run_cost.record_command_cost()
