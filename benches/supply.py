#!/usr/bin/env python3
"""Supply ISF of the quarter-tap edge at 667 and 800 MHz: VDD pulses on the gate, first segment,
code drivers and tap buffers."""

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
REFERENCES_MHZ = (667, 800)
CALIBRATION_MHZ = 667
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
CROSSING_MARGIN = 40e-12
SWEEP_DRIFT_WINDOW = 9
SWEEP_IDLE = 18
CHECK_IDLE = 12
CHECK_DRIFT_WINDOW = 5

# Ripple runs take twice the jitter time step. Their agreement with the lookup, which
# comes from the sweep at the full step, is one check on it.
RIPPLE = 0.02
RIPPLE_MIN_CYCLES = 8
RIPPLE_SETTLE = 4
RIPPLE_STEPS_PER_CYCLE = 100
FREQUENCIES = np.arange(10e6, 1000e6 + 1, 0.5e6)
MIDDLE_BAND = (100e6, 900e6)
MIDDLE_WINDOW_LIMIT = 48

# Code wire, as estimated in dll_core (F)
CODE_WIRE = 10e-15

# Long codes in the ramp may exceed half a period, so pairing is relaxed there.
CALIBRATION_STEPS_PER_CYCLE = 50
CALIBRATION_HOLD = 2
CALIBRATION_LIMIT = 0.95
COARSE_RAMP = range(5)
FINE_MARGIN = 4
FINE_RANGE_GUESS = 2.0


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# Circuit

def use_reference(mhz):
    """Reference clock of every deck and edge grid from here on."""
    global FREF, PERIOD
    FREF = mhz * 1e6
    PERIOD = 1 / FREF


def code_groups(codes, kind, count):
    """Code wires of one kind grouped by their level waveform, in order of first index."""
    groups = {}
    for index in range(count):
        groups.setdefault(codes[f"{kind}{index}"], []).append(index)
    return list(groups.items())


def subckt_lines(path, cell):
    """Body of one subcircuit in a netlist, continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        line = line.split(" $")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise BenchError(f"{path} holds {len(starts)} definitions of {cell}")
    stops = [number for number in range(starts[0], len(lines)) if lines[number].startswith(".ends")]
    if not stops:
        raise BenchError(f"{path}: {cell} has no .ends")
    return lines[starts[0]:stops[0]]


def widened(path, cell, size):
    """A cell with every device widened to `size` fingers, standing for `size` copies.

    Copies whose every terminal moves together can be joined into one device of the
    group's width, which leaves their currents and charges unchanged."""
    body = subckt_lines(path, cell)
    lines = [" ".join([".subckt", f"{cell}_{size}"] + body[0].split()[2:])]
    for line in body[1:]:
        fields = line.split()
        if not fields[0].upper().startswith("X") or not any(field.lower().startswith("w=")
                                                            for field in fields):
            raise BenchError(f"{cell}: only kit devices can be widened, not '{line}'")
        scaled = []
        for field in fields:
            name, _, value = field.partition("=")
            if name.lower() in ("w", "ad", "as", "pd", "ps"):
                field = f"{name}={float(value) * size:.6g}"
            scaled.append(field)
        lines.append(" ".join(scaled + [f"nf={size}"]))
    return lines + [f".ends {cell}_{size}"]


def lumped_bank(path, fine_groups):
    """fine_bank with one widened unit for each group of units on the same code level.

    The bench joins the code wires of a group, so the units of a group are in parallel.
    Every other line of the bank, such as its wire estimate, is kept."""
    body = subckt_lines(path, "fine_bank")
    group_of = {f"f{index}": group for group, (_, members) in enumerate(fine_groups)
                for index in members}
    lines, placed, units = [body[0]], set(), 0
    for line in body[1:]:
        fields = line.split()
        if fields[-1] != "fine_unit":
            lines.append(line)
            continue
        units += 1
        group = group_of.get(fields[2])
        if group is None or fields[3] != "fb" + fields[2][1:]:
            raise BenchError(f"fine_bank unit not on a known code pair: '{line}'")
        if group not in placed:
            placed.add(group)
            size = len(fine_groups[group][1])
            lines.append(" ".join([f"X{group}"] + fields[1:-1] + [f"fine_unit_{size}"]))
    if units != 127:
        raise BenchError(f"fine_bank holds {units} units, 127 expected")
    return lines + [".ends fine_bank"]


def circuit(codes, supplies):
    half = PERIOD / 2
    coarse_groups = code_groups(codes, "c", 15)
    fine_groups = code_groups(codes, "f", 127)
    coarse_net = {index: f"c_g{group}" for group, (_, members) in enumerate(coarse_groups)
                  for index in members}
    fine_net = {index: f"g{group}" for group, (_, members) in enumerate(fine_groups)
                for index in members}
    coarse_bus = " ".join(coarse_net[index] for index in range(15))

    def fine_bus(bank):
        return " ".join([f"{bank}_f{fine_net[index]}" for index in range(127)]
                        + [f"{bank}_fb{fine_net[index]}" for index in range(127)])

    lines = [
        "* supply: quarter-tap edge against disturbances on the core supply",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT}/spice/segment.spice",
        ".option method=trap",
        "",
        "* quiet supply for receiver, detectors, dummies and capture flops",
        f"Vdd vdd 0 dc {VDD}",
        "",
        f"* {FREF / 1e6:.0f} MHz reference, 50 ohm source with 50 ps edges",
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

    lines += [""]
    for size in sorted({len(members) for _, members in coarse_groups + fine_groups}):
        lines += widened(NETLIST, "code_driver", size)
    for size in sorted({len(members) for _, members in fine_groups}):
        lines += widened(NETLIST, "fine_unit", size)
    lines += lumped_bank(ROOT / "spice" / "fine_bank.spice", fine_groups)

    # Each bank has its own drivers on its stage's branch, so ripple on an on unit's
    # code wire reaches the tap node through the unit's channel charge.
    lines += ["", "* coarse code drivers on the segment branch, logic levels from the quiet supply"]
    for group, (source, members) in enumerate(coarse_groups):
        size = len(members)
        lines += [f"Vcode_c_g{group} coarse_n_g{group} 0 {inverted(source)}",
                  f"Xdrive_c_g{group} coarse_n_g{group} c_g{group} cb_g{group} vdd_segment 0 "
                  f"code_driver_{size}",
                  f"Cwire_c_g{group} c_g{group} 0 {CODE_WIRE * size:.4g}"]
    lines += ["", "* fine code levels from the quiet supply"]
    for group, (source, _) in enumerate(fine_groups):
        lines.append(f"Vcode_f_g{group} fine_n_g{group} 0 {inverted(source)}")
    for bank, stage in (("l0", "gate"), ("s1", "segment")):
        lines += ["", f"* {bank} fine code drivers on the {stage} branch"]
        for group, (_, members) in enumerate(fine_groups):
            size = len(members)
            lines += [f"Xdrive_{bank}_g{group} fine_n_g{group} {bank}_fg{group} {bank}_fbg{group} "
                      f"vdd_{stage} 0 code_driver_{size}",
                      f"Cwire_{bank}_g{group} {bank}_fg{group} 0 {CODE_WIRE * size:.4g}",
                      f"Cwire_{bank}_gb{group} {bank}_fbg{group} 0 {CODE_WIRE * size:.4g}"]

    lines += [
        "",
        "* line gate in run mode and the L0 loads",
        "Xgate ref 0 vdd 0 l0 vdd_gate 0 line_gate",
        f"Xbank_l0 l0 {fine_bus('l0')} vdd_gate 0 fine_bank",
        "Xpd_l0 l0 l0 early_l0 vdd 0 pd",
        "",
        "* first segment and the L1 loads",
        f"Xsegment l0 l1 {coarse_bus} {fine_bus('s1')} vdd_segment 0 segment",
        f"Xnext l1 {coarse_net[0]} vdd next_forward next_return vdd 0 coarse_cell",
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
    """Codes held for CALIBRATION_HOLD cycles each.

    A code changes just after the source edge that opens its block, so the edge in
    flight then is never measured and the last edge of the block before has crossed."""
    codes = {}
    for name, count in (("c", 15), ("f", 127)):
        for index in range(count):
            points = [(0.0, VDD if index < blocks[0][name] else 0)]
            for number, block in enumerate(blocks[1:], start=1):
                level = VDD if index < block[name] else 0
                if level != points[-1][1]:
                    change = first_edge(SETTLE + number * CALIBRATION_HOLD) + 0.1 * PERIOD
                    points += [(change, points[-1][1]), (change + 50e-12, level)]
            if len(points) == 1:
                codes[f"{name}{index}"] = f"dc {points[0][1]}"
            else:
                codes[f"{name}{index}"] = "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"
    return codes


def inverted(source):
    """A dc or pwl source with every level taken from VDD."""
    kind, _, values = source.partition(" ")
    if kind == "dc":
        return f"dc {VDD - float(values)}"
    numbers = source[source.index("(") + 1:source.rindex(")")].split()
    pairs = [(numbers[i], VDD - float(numbers[i + 1])) for i in range(0, len(numbers), 2)]
    return "pwl(" + " ".join(f"{t} {v}" for t, v in pairs) + ")"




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


def transient(lines, cycles, name, steps=None):
    step = PERIOD / (steps or STEPS_PER_CYCLE)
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

    # The taps start from the operating point, and a heavily loaded tap can miss its first
    # rising edge, so pairing starts at the second source edge.
    anchors = anchors[anchors > first_edge(1)]
    reference_edges = isf.rising_edges(time, reference_tap, level)
    anchors, delays = isf.edge_delays(anchors, reference_edges,
                                      isf.rising_edges(time, quarter_tap, level), PERIOD, limit)
    lags = reference_edges[np.searchsorted(reference_edges, anchors, side="right")] - anchors
    return anchors, delays, lags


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


def ramp(name, blocks):
    cycles = SETTLE + len(blocks) * CALIBRATION_HOLD + 1
    anchors, delays, lags = run_deck(name, transient(
        circuit(stepped_codes(blocks), quiet()), cycles, name, CALIBRATION_STEPS_PER_CYCLE),
        cycles, CALIBRATION_LIMIT)
    return anchors, block_delays(anchors, delays, len(blocks)), block_delays(anchors, lags, len(blocks))


def calibrate(references):
    """Coarse and fine code whose tap-to-tap delay is nearest a quarter of each reference period.

    Both transients run at the calibration reference, because a code's delay does not
    depend on the period while the taps swing fully. The fine ramp stops at the code that
    covers one coarse step, because long fine codes at ss can leave the quarter tap
    without full swings."""
    use_reference(CALIBRATION_MHZ)
    anchors, shortest, lags = ramp("calibrate_coarse", [{"c": coarse, "f": 0} for coarse in COARSE_RAMP])
    cycles_seen = np.rint((anchors - first_edge(0)) / PERIOD)
    lead = float(np.mean(anchors - first_edge(cycles_seen)))

    plans = []
    for mhz in references:
        target = 0.25e-6 / mhz
        if shortest[0] > target:
            raise BenchError(f"the shortest segment is already longer than a quarter period at {mhz} MHz")
        coarse = 0
        while (coarse + 1 < len(COARSE_RAMP) and shortest[coarse + 1] <= target
               and shortest[coarse + 1] > shortest[coarse]):
            coarse += 1
        if coarse + 1 == len(COARSE_RAMP):
            raise BenchError(f"the coarse ramp ends before a quarter period at {mhz} MHz")

        # The probe assumes a fine range of two coarse steps. A larger guess overshoots, and
        # at ss a code near 113 at 667 MHz left the quarter tap without its high time.
        step = shortest[coarse + 1] - shortest[coarse]
        end = min(127, math.ceil(127 * (target - shortest[coarse]) / (FINE_RANGE_GUESS * step))
                  + FINE_MARGIN)
        plans.append((mhz, target, coarse, end))

    # a block at fine 0 first, because the first edges after the operating point can be lost
    blocks = [{"c": plans[0][2], "f": 0}] + [{"c": coarse, "f": end} for _, _, coarse, end in plans]
    _, longest, end_lags = ramp("calibrate_fine", blocks)
    result = {}
    for (mhz, target, coarse, end), high, end_lag in zip(plans, longest[1:], end_lags[1:]):
        low = shortest[coarse]
        if not low <= target or high <= low:
            raise BenchError(f"fine code {end} at coarse {coarse} gives no usable slope at {mhz} MHz")

        # inside the probe an interpolation, beyond it a short extrapolation
        fine = int(round(end * (target - low) / (high - low)))
        if fine > 127:
            raise BenchError(f"the fine range at coarse {coarse} ends before a quarter period "
                             f"at {mhz} MHz")

        # The L0 bank slows the reference tap too, so its lag is interpolated like the delay.
        lag = lags[coarse] + (end_lag - lags[coarse]) * fine / end
        result[mhz] = {"coarse": coarse, "fine": fine, "crossing": lag + target + CROSSING_MARGIN,
                       "end": end, "longest": high}
    return lead, shortest, result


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


def ripple_frequencies(tau, isf_values):
    """10 MHz, 1 GHz and the worst frequency of the table between them.

    The middle one is taken from MIDDLE_BAND, away from both ends, and among the
    frequencies whose ripple window stays short, because a ripple that aliases close
    to the reference would need hundreds of edges to reach its peak."""
    low, high = MIDDLE_BAND
    middle = [frequency for frequency in FREQUENCIES
              if low <= frequency <= high and ripple_window(frequency) <= MIDDLE_WINDOW_LIMIT]
    _, worst = isf.worst_jitter(tau, isf_values, RIPPLE, PERIOD, middle)
    return [10e6, worst, 1000e6]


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
    np.savetxt(WORK / f"isf_stages_{round(FREF / 1e6)}.csv", np.column_stack([tau, per_stage.T]),
               delimiter=",",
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


def whole_cycle(offsets, measured, taus, shifts):
    """ISF on the whole offset grid, zero at the idle offsets that carried no pulse."""
    measured = np.asarray(measured, dtype=float)
    index = np.round(measured / PULSE_STEP - 0.5).astype(int)
    if np.unique(index).size != index.size or index.min() < 0 or index.max() >= offsets.size:
        raise BenchError("pulse offsets do not fit the sweep grid")
    values = np.zeros(offsets.size)
    values[index] = shifts
    tau = offsets + float(np.mean(np.asarray(taus) - measured))
    return isf.one_cycle_isf(tau, values, PULSE_AREA)


def spread_evenly(values, count):
    values = np.asarray(values)
    if values.size < count:
        raise BenchError(f"only {values.size} idle offsets, {count} needed")
    return values[np.round(np.linspace(0, values.size - 1, count)).astype(int)]


def measure(mhz, lead, code, stages):
    """Sweep, checks and ripple transients at one reference frequency."""
    use_reference(mhz)
    codes = fixed_codes(code["coarse"], code["fine"])
    print(f"## {mhz} MHz")
    print()
    print(f"codes: coarse {code['coarse']}, fine {code['fine']} "
          f"(coarse {code['coarse']} at fine {code['end']}: {code['longest'] * 1e12:.1f} ps)")

    # Full sweep, every stage together
    indices = np.arange(round(PERIOD / PULSE_STEP))
    offsets = (indices + 0.5) * PULSE_STEP
    idle_offsets = offsets[offsets > code["crossing"] + IDLE_MARGIN]
    sweep_idle = spread_evenly(idle_offsets, SWEEP_IDLE)
    active = [(STAGES, offset, PULSE_HEIGHT)
              for offset in offsets[offsets <= code["crossing"] + IDLE_MARGIN]]
    plan, taus, corrected, spread, drift, crossing = train(
        f"sweep_{mhz}", codes, lead, active, sweep_idle, SWEEP_DRIFT_WINDOW)
    idle = np.array([entry[3] for entry in plan])
    tau, together = whole_cycle(offsets, [entry[1] for entry in plan], taus, corrected)
    np.savetxt(WORK / f"isf_together_{mhz}.csv", np.column_stack([tau, together]),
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
    probes = spread_evenly(idle_offsets, CHECK_IDLE)
    check_plan, _, check_corrected, _, _, _ = train(f"checks_{mhz}", codes, lead, checks, probes,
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
    for frequency in ripple_frequencies(tau, together):
        simulated, predicted, window = ripple_run(f"ripple_{mhz}_{frequency / 1e6:.1f}mhz", codes,
                                                  lead, frequency, tau, together)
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
    if stages:
        stage_table(f"stages_{mhz}", codes, lead, together, offsets, sweep_idle)

    rows = []
    for frequency in (10e6, 50e6, 100e6, 200e6, 300e6, 400e6, 500e6, 600e6, 660e6, 667e6,
                      700e6, 790e6, 800e6, 810e6, 900e6, 1000e6):
        gain = isf.transfer(tau, together, [frequency])[0]
        rows.append([f"{frequency / 1e6:.0f}", f"{abs(gain) * 1e12:.2f}",
                     f"{math.degrees(np.angle(gain)):.1f}",
                     f"{isf.sequence_pp(gain, frequency, RIPPLE, PERIOD) * 1e12:.2f}"])
    table("Fourier table of the ISF (together), 20 mV peak ripple",
          ["f MHz", "gain ps/V", "phase deg", "edge pp ps"], rows)
    table("Ripple transients against the ISF lookup",
          ["f MHz", "edges", "transistors pp ps", "lookup pp ps", "error %"], ripple_rows)
    print(f"worst ripple frequency {worst_frequency / 1e6:.1f} MHz")
    print()
    return {"jitter_pp_ps": pp, "scaling_error_pct": scaling_error,
            "superposition_error_pct": superposition_error, "ripple_pp_ps": max(simulated_pp),
            "isf_error_pct": max(errors)}


def worst_figures(figures):
    """Largest value of each figure over the reference frequencies, which every row judges."""
    names = {tuple(values) for values in figures.values()}
    if not figures or len(names) != 1:
        raise BenchError("the reference frequencies do not give the same figures")
    return {name: float(values[isf.pick_worst(values)])
            for name in names.pop()
            for values in [[figures[mhz][name] for mhz in figures]]}


def main():
    global VDD, HEADER, NETLIST, WORK, STEPS_PER_CYCLE, RIPPLE_STEPS_PER_CYCLE
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stages", action="store_true",
                        help="add the per-stage ISF on a 20 ps grid (one long transient more)")
    parser.add_argument("--half-step", action="store_true",
                        help="halve the time step of the sweep, checks and ripple runs")
    arguments = parser.parse_args()
    VDD = float(env("SIGNOFF_VDD"))
    HEADER = env("SIGNOFF_HEADER")
    NETLIST = env("SIGNOFF_NETLIST")
    WORK = Path(env("SIGNOFF_DIR"))
    WORK.mkdir(parents=True, exist_ok=True)
    given = os.environ.get("SIGNOFF_FREF_MHZ")
    references = (round(float(given)),) if given else REFERENCES_MHZ
    if arguments.half_step:
        STEPS_PER_CYCLE *= 2
        RIPPLE_STEPS_PER_CYCLE *= 2

    # Lock codes for a quarter period
    lead, shortest, codes = calibrate(references)
    print(f"calibration at {CALIBRATION_MHZ} MHz: receiver lead {lead * 1e12:.1f} ps, "
          f"coarse ramp at fine 0 (ps) {np.round(shortest * 1e12, 1).tolist()}")
    print()

    figures = {mhz: measure(mhz, lead, codes[mhz], arguments.stages) for mhz in references}

    names = list(figures[references[0]])
    table("Figures at each reference frequency",
          ["f ref MHz"] + names,
          [[f"{mhz}"] + [f"{figures[mhz][name] * (1e12 if name.endswith('_ps') else 1):.3f}"
                         for name in names] for mhz in references])
    table("ngspice runs", ["run", "cycles", "CPU s"],
          [[name, f"{cycles}", f"{seconds:.0f}"] for name, cycles, seconds in RUNS])
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"ngspice CPU {sum(run[2] for run in RUNS):.0f} s, peak ngspice memory {peak:.0f} MB")
    print()

    for name, value in worst_figures(figures).items():
        scale = 1e12 if name.endswith("_ps") else 1
        print(f"{name} = {value * scale:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, isf.IsfError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
