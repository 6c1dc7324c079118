#!/usr/bin/env python3
"""Quarter-tap error at the detector's lock code, one mismatch sample a run.

The line, gate copy, detector and tap buffers are expanded once in an ngspice
process that we drive through a pipe. Each transient holds one code and runs one
period, and the next code comes from the detector's decision and the L4-to-P0
margin, until two adjacent fine codes read early and late. The deck is the reduced
one of quarter_reduce.py unless --full asks for every unit and cell.
"""

import argparse
import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import quarter_measure as measure  # noqa: E402
import quarter_reduce as reduce  # noqa: E402
import run_cost  # noqa: E402
from core_deck import COARSE_BITS, FINE_BITS, defined_subckts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["rx", "line_gate", "coarse_cell", "entry_cell", "fine_unit", "pd", "tap_buffer", "code_driver"]
LEVELS = ["fine_bank", "segment", "line"]

# Starting code (coarse, fine) and the line's step per fine code in ps. Each entry
# is the last early code of a nominal run of this bench (doc/quarter.md), except
# ff at 800 MHz, which is the loop bench's preset three codes on. The search only
# starts there, but the reduced deck draws its fine units one by one only in a
# window around the start, so a stale entry can leave the flip outside it.
START = {
    ("tt_027C_1v80", 667): (1, 87, 4.0),
    ("tt_027C_1v80", 800): (1, 36, 4.0),
    ("ss_125C_1v71", 667): (0, 93, 5.0),
    ("ss_125C_1v71", 800): (0, 52, 5.0),
    ("ff_n40C_1v89", 667): (2, 88, 4.0),
    ("ff_n40C_1v89", 800): (2, 28, 4.0),
}

# Fine codes drawn one by one, around the starting code. Under mismatch the flips of the
# sign-off's seeds lay within 3 codes below and 4 above the starting code at tt.
WINDOW = 12

REF_DELAY = 100e-12
# The first edge through the line from the operating point lands within 0.15 ps
# of the second one on both taps at tt, and L4 within 0.5 ps against P0
# (doc/quarter.md), so each transient carries one reference period, and
# --second-edge takes a second one.
EDGE = 0
# The detector's output had crossed into the outer 30% of the rail within 400 ps
# of P0 in the 40 samples of the sign-off at tt. A transient that ends unresolved
# or too soon after P0 runs once more with LATE_EXTRA added, in the same expansion.
SETTLE = 450e-12
LATE_EXTRA = 400e-12
# The first transient runs before P0's delay is known. P0 came 405 ps after the
# source edge at tt and 525 ps at ss, 667 MHz and fine 95.
FIRST_STOP_EXTRA = 1.0e-9
# Margin at which we expect the detector to turn, which only guides the search
DETECTOR_TURN_PS = -2.0
MAX_STEP = "5p"
MAX_PROBES = 14
OUTPUT = "quarter_probe.txt"

FAILURES = (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"doAnalyses:",
            r"singular matrix", r"can't find", r"unknown subckt")


def failure(text):
    """The first sign of a failed simulation in ngspice's output, else None."""
    for pattern in FAILURES:
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            return pattern
    return None


def fail(message):
    print(f"quarter: {message}", file=sys.stderr)
    sys.exit(1)


def wrapped(names, per_line=12):
    lines = [" ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]
    return "\n+ ".join(lines)


def check_netlists():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    known = defined_subckts(netlist)
    missing = [cell for cell in LEAF_CELLS if cell not in known]
    if missing:
        fail(f"{netlist} lacks {', '.join(missing)}")
    levels = [ROOT / f"spice/{level}.spice" for level in LEVELS]
    for path in levels:
        if not path.exists():
            fail(f"missing netlist {path}")
    return netlist, levels


def fill(template, run_dir, **fields):
    deck = string.Template((ROOT / "benches" / template).read_text()).safe_substitute(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], **fields)
    if "${" in deck:
        fail(f"{template} has an unfilled field")
    path = run_dir / "quarter.sp"
    path.write_text(deck)
    return path


def source_fields(period):
    return {"ref_delay": f"{REF_DELAY:.6g}", "ref_width": f"{period / 2 - 50e-12:.6g}",
            "period": f"{period:.6g}"}


def write_deck(run_dir, period):
    """The full deck, every fine unit and coarse cell drawn."""
    _, levels = check_netlists()
    coarse = [f"c{i}" for i in range(COARSE_BITS)]
    fine = [f"f{i}" for i in range(FINE_BITS)] + [f"fb{i}" for i in range(FINE_BITS)]

    drivers = []
    levels_text = []
    for i in range(COARSE_BITS):
        drivers += [f"Xdrive_c{i} coarse{i} c{i} c{i}_b vpwr 0 code_driver", f"Cwire_c{i} c{i} 0 10f"]
        levels_text.append(f"Bcoarse{i} coarse{i} 0 V = v(coarse_code) > {i + 0.5} ? vdd : 0")
    for i in range(FINE_BITS):
        drivers += [f"Xdrive_f{i} fine{i} f{i} fb{i} vpwr 0 code_driver",
                    f"Cwire_f{i} f{i} 0 10f", f"Cwire_fb{i} fb{i} 0 10f"]
        levels_text.append(f"Bfine{i} fine{i} 0 V = v(fine_code) > {i + 0.5} ? vdd : 0")

    return fill("quarter_tb.sp", run_dir,
                includes="\n".join(f".include {path}" for path in levels),
                line_codes=wrapped(coarse + fine), fine_codes=wrapped(fine),
                drivers="\n".join(drivers), code_levels="\n".join(levels_text),
                **source_fields(period))


UNIT = re.compile(r"^X\S*unit\d+$")
CELL = re.compile(r"^Xseg\d_(\d+)$")
KIT = "sky130_fd_pr__"


def draw_order(lines, center, coarse):
    """Lines of a reduced netlist sorted into the fixed circuit, the drawn units by code wire
    from the middle out, the merged groups and the coarse cells past the turning one."""
    circuit, units, merged, held = [], {}, [], []
    for line in lines:
        words = line.split()
        if words[0][0] not in "Xx":
            circuit.append(line)
        elif UNIT.match(words[0]) and words[-1] == "fine_unit":
            wire = int(words[2][1:])
            units.setdefault(wire, []).append(line)
        elif any(word.startswith(KIT) for word in words):
            merged.append(line)
        elif CELL.match(words[0]) and int(CELL.match(words[0]).group(1)) > coarse:
            held.append(line)
        else:
            circuit.append(line)
    order = sorted(units, key=lambda wire: (abs(wire - center), wire))
    return circuit, [(wire, units[wire]) for wire in order], merged, held


def write_reduced_deck(run_dir, period, low, high, coarse, hold_cell=True, group=None, core=None):
    """The reduced deck at one coarse code, fine units low to high - 1 drawn one by one.

    hold_cell keeps coarse cell coarse + 1 of each segment to hold the turning cell's return
    input, and group, where given, keeps mismatch on that group only.
    core, a pair of fine codes, freezes the mismatch of every unit whose code wire lies
    outside it, with the merged groups and the held cells, which is how two windows are
    compared on the same draws.
    """
    netlist, _ = check_netlists()

    # With the turning cell's return input tied to the supply, the operating point failed
    # gmin stepping and fell back to source stepping, about 28 CPU s a transient, so the
    # cell past the turning one stays by default.
    last_cell = coarse + 1 if hold_cell else coarse
    coarse_wires = [f"c{i}" for i in range(COARSE_BITS)]
    wires = [f"f{i}" for i in range(FINE_BITS)]
    bars = [f"fb{i}" for i in range(FINE_BITS)]
    line_nodes = ["ref", "step", "run", "trial", "l0", "l1", "l2", "l3", "l4"] + coarse_wires + wires + bars + ["vpwr", "0"]
    try:
        line, _ = reduce.reduced_line(line_nodes, low, high, last_cell)
        bank, _ = reduce.reduced_bank(["p0", "p0_inner"] + wires + bars + ["vpwr", "0"], "bank_p0_", low, high)
        merged_drivers = reduce.merged_drivers(low, high)
    except (reduce.ReduceError, OSError) as error:
        fail(f"cannot reduce the line: {error}")

    center = (low + high - 1) / 2
    line, line_units, line_merged, held = draw_order(line, center, coarse)
    bank, bank_units, bank_merged, _ = draw_order(bank, center, coarse)
    bank_units = dict(bank_units)

    drivers = []
    levels_text = []
    for i in range(last_cell + 1):
        text = [f"Xdrive_c{i} coarse{i} c{i} c{i}_b vpwr 0 code_driver", f"Cwire_c{i} c{i} 0 10f"]
        if i > coarse:
            held += text
        else:
            drivers += text
        levels_text.append(f"Bcoarse{i} coarse{i} 0 V = v(coarse_code) > {i + 0.5} ? vdd : 0")
    window_units = []
    tail = []
    for wire, units in line_units:
        text = units + bank_units.get(wire, []) + [f"Xdrive_f{wire} fine{wire} f{wire} fb{wire} vpwr 0 code_driver"]
        window_units += text + [f"Cwire_f{wire} f{wire} 0 10f", f"Cwire_fb{wire} fb{wire} 0 10f"]
        if core is not None and not core[0] <= wire < core[1]:
            tail += text
    for i in range(low, high):
        levels_text.append(f"Bfine{i} fine{i} 0 V = v(fine_code) > {i + 0.5} ? vdd : 0")

    fields = dict(first_cell="0", last_cell=str(last_cell), low=str(low), high_last=str(high - 1),
                  line="\n".join(line), bank_p0="\n".join(bank),
                  window_units="\n".join(window_units),
                  merged="\n".join(line_merged + bank_merged + merged_drivers),
                  held_cells="\n".join(held), drivers="\n".join(drivers),
                  code_levels="\n".join(levels_text), **source_fields(period))
    path = fill("quarter_reduced.sp", run_dir, **fields)
    if group is not None and core is not None:
        fail("a group run takes the whole window")
    if group in DEVICE_GROUPS:
        path.write_text(frozen_deck(path.read_text(), netlist, lambda name: False, run_dir, DEVICE_GROUPS[group]))
    elif group is not None:
        path.write_text(frozen_deck(path.read_text(), netlist, lambda name: in_group(name, group), run_dir))
    elif core is not None:
        tail += line_merged + bank_merged + merged_drivers + held
        names = {line.split()[0] for line in tail if line[0] in "Xx"}
        path.write_text(frozen_deck(path.read_text(), netlist, lambda name: name not in names, run_dir))
    return path


# Instances whose mismatch a group run keeps, by the start of their names
GROUPS = {
    "tap_buffers": ("Xbuf_ref", "Xbuf_quarter"),
    "first_segment": ("Xseg1_",),
    "other_segments": ("Xseg2_", "Xseg3_", "Xseg4_"),
    "gate": ("Xgate", "Xbank0_", "Xcopy", "Xbank_p0_", "Xcell_p0", "Xbuf_p0"),
    "detector": ("Xpd ", "Xpd_cross"),
}
# The rest: receiver, code drivers and the dummy loads of the taps
REST = "rest"
# Groups of one device inside the instances of a cell: instances, cell, device
DEVICE_GROUPS = {
    "tap_input_nfets": (("Xbuf_ref", "Xbuf_quarter"), "tap_buffer", "XN1"),
}
# The kit draws every device's threshold shift over sqrt(w l mult) and uses mult nowhere else.
# Outside the group we multiply mult by this, so every device still takes its draw in turn
# and a group run sees exactly the draws that the whole run gives that group.
FREEZE = 1e12


def in_group(name, group):
    if group == REST:
        return not any(in_group(name, other) for other in GROUPS)
    return any((name + " ").startswith(prefix) if prefix.endswith(" ") else name.startswith(prefix)
               for prefix in GROUPS[group])


def renamed(line, cell, suffix="_frozen"):
    """An instance line with a suffix on its cell name."""
    words = line.split()
    index = max(i for i, word in enumerate(words) if word == cell)
    words[index] = cell + suffix
    return " ".join(words)


def frozen_device(line):
    words = line.split()
    for i, word in enumerate(words):
        if word.lower().startswith("mult="):
            words[i] = f"mult={float(word.split('=', 1)[1]) * FREEZE:g}"
            return " ".join(words)
    return " ".join(words + [f"mult={FREEZE:g}"])


def frozen_cells(netlist, spared=None):
    """A copy of every subcircuit of the cell netlist, named NAME_frozen, with frozen devices.

    spared, a cell and one of its devices, adds a copy NAME_only_DEVICE of that cell in which
    the device keeps its mismatch.
    """
    lines = reduce.logical_lines(netlist)
    names = {line.split()[1] for line in lines if line.split()[0].lower() == ".subckt"}
    text = []
    if spared:
        cell, device = spared
        inside, found = False, False
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt" and words[1] == cell:
                text.append(" ".join([words[0], f"{cell}_only_{device}"] + words[2:]))
                inside = True
            elif inside and words[0].lower() == ".ends":
                text.append(line)
                inside = False
            elif inside and words[0] == device:
                text.append(line)
                found = True
            elif inside and words[0][0] in "Xx":
                if not any(word.startswith(KIT) for word in words):
                    fail(f"cannot spare {device} of {cell}, which holds {line}")
                text.append(frozen_device(line))
            elif inside:
                text.append(line)
        if not found:
            fail(f"{cell} has no device {device}")
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            text.append(" ".join([words[0], words[1] + "_frozen"] + words[2:]))
        elif head[0] == "x":
            plain = [word for word in words if "=" not in word]
            if plain[-1].startswith(KIT):
                text.append(frozen_device(line))
            elif plain[-1] in names:
                text.append(renamed(line, plain[-1]))
            else:
                fail(f"cannot freeze the mismatch of {plain[-1]} in {line}")
        else:
            text.append(line)
    return text


def frozen_deck(deck, netlist, keep, run_dir, spared=None):
    """The deck with mismatch frozen on every instance whose name keep refuses.

    spared, instance names with their cell and one device, keeps that device's mismatch in
    those instances.
    """
    try:
        cells = frozen_cells(netlist, spared[1:] if spared else None)
    except (reduce.ReduceError, OSError) as error:
        fail(f"cannot read {netlist}: {error}")
    (run_dir / "frozen_cells.spice").write_text("\n".join(cells) + "\n")
    names = {line.split()[1][:-len("_frozen")] for line in cells
             if line.lower().startswith(".subckt") and line.split()[1].endswith("_frozen")}
    lines = []
    kept = 0
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            lines.append(line)
            if line.startswith(".include") and line.split()[1] == str(netlist):
                lines.append(f".include {run_dir / 'frozen_cells.spice'}")
            continue
        if keep(words[0]):
            kept += 1
            lines.append(line)
            continue
        if spared and words[0] in spared[0]:
            kept += 1
            lines.append(renamed(line, spared[1], f"_only_{spared[2]}"))
            continue
        plain = [word for word in words if "=" not in word]
        if plain[-1].startswith(KIT):
            lines.append(frozen_device(line))
        elif plain[-1] in names:
            lines.append(renamed(line, plain[-1]))
        else:
            fail(f"cannot freeze the mismatch of {words[0]}")
    if not kept:
        fail("no instance of the deck keeps its mismatch")
    return "\n".join(lines) + "\n"


class Simulator:
    """One ngspice process in pipe mode, with its output logged."""

    def __init__(self, run_dir, deck):
        self.run_dir = run_dir
        (run_dir / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.log = open(run_dir / "quarter.log", "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=run_dir, env=environment, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            fail(f"cannot start ngspice: {error}")
        self.count = 0
        self.transients = 0
        self.send(["set wr_singlescale", "set wr_vecnames",
                   "save " + " ".join(measure.COLUMNS)])

    def cpu_seconds(self):
        """CPU time of the running ngspice process so far."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return float("nan")
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def send(self, commands):
        self.count += 1
        marker = f"quarter_done_{self.count}"
        try:
            for command in commands + [f"echo {marker}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            fail("ngspice stopped, see quarter.log")
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                fail(f"ngspice stopped with status {self.process.wait()}, see quarter.log")
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        self.log.flush()
        joined = "".join(text)
        pattern = failure(joined)
        if pattern:
            fail(f"ngspice reported a failure ({pattern}), see quarter.log")
        return joined

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            pass
        self.log.write(self.process.stdout.read())
        self.log.close()
        return self.process.wait()


def probe(sim, coarse, fine, stop, period, vdd, max_step, edge):
    path = sim.run_dir / OUTPUT
    before = sim.cpu_seconds()
    for attempt in range(2):
        path.unlink(missing_ok=True)
        sim.send([f"alter vcoarse_code = {coarse}", f"alter vfine_code = {fine}",
                  f"tran 1p {stop:.6g} 0 {max_step}",
                  f"wrdata {OUTPUT} " + " ".join(measure.COLUMNS),
                  "destroy all"])
        sim.transients += 1
        try:
            columns = measure.read_waves(path)
            result = measure.probe_figures(columns, period, vdd, SETTLE, edge)
            break
        except measure.ShortRun as error:
            if attempt:
                fail(f"coarse {coarse}, fine {fine}: {error}")
            print(f"probe coarse {coarse} fine {fine}: {error}, rerun {LATE_EXTRA * 1e12:.0f} ps longer",
                  file=sys.stderr)
            stop += LATE_EXTRA
        except measure.MeasureError as error:
            fail(f"coarse {coarse}, fine {fine}: {error}")
    result["p0_delay"] = measure.crossings(columns["time"], columns["v(p0)"], vdd / 2)[0] - REF_DELAY
    margin = "none (no L4 edge)" if result["margin_ps"] is None else f"{result['margin_ps']:.2f} ps"
    print(f"probe coarse {coarse} fine {fine} step {max_step}: early {result['early']}, "
          f"margin {margin}, rise {result['error_rise_ps']:.2f} ps, "
          f"fall {result['error_fall_ps']:.2f} ps, {sim.cpu_seconds() - before:.0f} CPU s", file=sys.stderr)
    return result


def sample_end(result, period, edge):
    """End of a transient, settle after the P0 edge that samples L4's edge number edge."""
    return REF_DELAY + (edge + 1) * period + result["p0_delay"] + SETTLE + 50e-12


def search(sim, coarse, fine, slope, period, vdd, args, drawn):
    """Coarse code of lock and its probes, with two adjacent fine codes reading early and late.

    drawn is (highest coarse code, lowest and highest fine code) that the deck can take.
    """
    results = {}
    stop = REF_DELAY + (args.edge + 1) * period + FIRST_STOP_EXTRA

    def run(coarse, fine):
        nonlocal stop
        if sim.transients >= MAX_PROBES:
            fail(f"no flip after {MAX_PROBES} transients")
        if coarse > drawn[0] or not drawn[1] <= fine <= drawn[2]:
            fail(f"the search needs coarse {coarse}, fine {fine}, outside the deck's coarse 0 to "
                 f"{drawn[0]} and fine {drawn[1]} to {drawn[2]} (widen --window or use --full)")
        result = probe(sim, coarse, fine, stop, period, vdd, args.max_step, args.edge)
        stop = sample_end(result, period, args.edge)
        return result

    while True:
        probes = results.setdefault(coarse, {})
        while measure.flip(probes) is None:
            probes[fine] = run(coarse, fine)
            if measure.flip(probes) is not None:
                break
            fine = measure.next_fine(probes, slope, DETECTOR_TURN_PS)
            if fine in ("up", "down"):
                break
            # A long step may overshoot the drawn codes while the flip lies inside them.
            fine = min(max(fine, drawn[1]), drawn[2])
            if fine in probes:
                fail(f"the flip lies outside the drawn fine codes {drawn[1]} to {drawn[2]} at coarse {coarse}")
        if fine in ("up", "down"):
            step = 1 if fine == "up" else -1
            if not 0 <= coarse + step <= measure.COARSE_MAX or coarse + step in results:
                fail(f"the flip is beyond fine {'127' if step > 0 else '0'} at coarse {coarse}")
            coarse += step
            fine = 20 if step > 0 else 100
            continue

        # The controller's coarse search keeps the largest coarse code that reads
        # early at fine 27, so a flip below 27 belongs to the coarse code under it.
        if measure.flip(probes) < measure.COARSE_SEARCH_FINE and coarse > 0 and coarse - 1 not in results:
            coarse -= 1
            fine = 100
            continue
        if args.check_coarse and coarse < measure.COARSE_MAX and coarse + 1 not in results:
            above = run(coarse + 1, measure.COARSE_SEARCH_FINE)
            results[coarse + 1] = {measure.COARSE_SEARCH_FINE: above}
            if above["early"]:
                coarse += 1
                fine = measure.next_fine(results[coarse], slope, DETECTOR_TURN_PS)
                if fine in ("up", "down"):
                    fail(f"the flip is beyond the fine range at coarse {coarse}")
                continue
        return coarse, results[coarse]


def check_numerics(sim, coarse, fine, stop, period, vdd, args, base):
    """Changes of the figures at one code with the time step halved, and with device bypass."""
    half = f"{float(args.max_step.rstrip('p')) / 2:g}p"
    finer = probe(sim, coarse, fine, stop, period, vdd, half, args.edge)
    sim.send(["option bypass=1"])
    bypass = probe(sim, coarse, fine, stop, period, vdd, args.max_step, args.edge)
    sim.send(["option bypass=0"])
    for name in ("margin_ps", "error_rise_ps", "error_fall_ps"):
        if base[name] is None or finer[name] is None or bypass[name] is None:
            continue
        print(f"{name.removesuffix('_ps')}_half_step_change_ps = {finer[name] - base[name]:.3f}")
        print(f"{name.removesuffix('_ps')}_bypass_change_ps = {bypass[name] - base[name]:.3f}")


def set_period(sim, period, vdd):
    sim.send([f"alter @vref[pulse] = [ 0 {vdd:g} {REF_DELAY:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g} ]"])


def probe_codes(sim, codes, vdd, args):
    """Figures of each listed code at its reference frequency, without a search."""
    for mhz, coarse, fine in codes:
        period = 1e-6 / mhz
        set_period(sim, period, vdd)
        stop = REF_DELAY + (args.edge + 1) * period + FIRST_STOP_EXTRA
        result = probe(sim, coarse, fine, stop, period, vdd, args.max_step, args.edge)
        name = f"mhz{mhz:g}_c{coarse}_f{fine}"
        print(f"{name}_early = {result['early']}")
        print(f"{name}_error_ps = {result['error_rise_ps']:.3f}")
        print(f"{name}_error_fall_ps = {result['error_fall_ps']:.3f}")
        if result["margin_ps"] is not None:
            print(f"{name}_margin_ps = {result['margin_ps']:.3f}")


def listed_code(text):
    """MHZ:COARSE:FINE"""
    try:
        mhz, coarse, fine = text.split(":")
        return float(mhz), int(coarse), int(fine)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not MHZ:COARSE:FINE") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", default=MAX_STEP, help="largest time step, in ps with its unit")
    parser.add_argument("--check-coarse", action="store_true",
                        help="also probe one coarse code up at fine 27, as the controller's coarse search does")
    parser.add_argument("--check-numerics", action="store_true",
                        help="rerun the last early code with the time step halved and with device bypass")
    parser.add_argument("--second-edge", dest="edge", action="store_const", const=1, default=EDGE,
                        help="take every figure on the second reference edge through the line")
    parser.add_argument("--full", action="store_true", help="draw every fine unit and coarse cell")
    parser.add_argument("--window", type=int, default=WINDOW,
                        help="fine codes drawn one by one in the reduced deck")
    parser.add_argument("--tie-return", dest="hold_cell", action="store_false",
                        help="leave out the coarse cell past the turning one and tie the turning cell's return input")
    parser.add_argument("--mismatch-only", dest="group", choices=[*GROUPS, REST, *DEVICE_GROUPS],
                        help="keep mismatch on this group of instances only")
    parser.add_argument("--core", type=int,
                        help="freeze mismatch outside this many codes around the start, and on the merged groups")
    parser.add_argument("--codes", type=listed_code, nargs="+", metavar="MHZ:COARSE:FINE",
                        help="probe these codes at these reference frequencies without a search")
    args = parser.parse_args()

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER", "SIGNOFF_FREF_MHZ"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF_MHZ"])
    key = (corner, round(fref))
    if key not in START:
        fail(f"no starting code for {corner} at {fref} MHz")
    coarse, fine, slope = START[key]
    period = 1e-6 / fref

    if args.full:
        if args.group:
            fail("--mismatch-only takes the reduced deck")
        deck = write_deck(run_dir, period)
        drawn = (measure.COARSE_MAX, 0, measure.FINE_MAX)
    else:
        codes = [code[1:] for code in args.codes] if args.codes else [(coarse, fine)]
        fines = [f for _, f in codes]
        if len({c for c, _ in codes}) != 1:
            fail("the listed codes of one reduced deck share their coarse code")
        middle = (min(fines) + max(fines)) // 2
        try:
            low, high = reduce.window(middle, args.window)
            core = reduce.window(middle, args.core) if args.core else None
        except reduce.ReduceError as error:
            fail(str(error))
        coarse_drawn = codes[0][0]
        if core and not (low <= core[0] and core[1] <= high):
            fail(f"--core {args.core} is wider than the window")
        deck = write_reduced_deck(run_dir, period, low, high, coarse_drawn, args.hold_cell, args.group, core)
        drawn = (coarse_drawn, low, high)
        if not all(low <= f <= high for f in fines):
            fail(f"a listed code lies outside the drawn fine codes {low} to {high}")

    sim = Simulator(run_dir, deck)
    print(f"setup: {sim.cpu_seconds():.0f} CPU s", file=sys.stderr)
    try:
        if args.codes:
            probe_codes(sim, args.codes, vdd, args)
        else:
            coarse, probes = search(sim, coarse, fine, slope, period, vdd, args, drawn)
            if args.check_numerics:
                last_early = measure.flip(probes)
                stop = sample_end(probes[last_early], period, args.edge)
                check_numerics(sim, coarse, last_early, stop, period, vdd, args, probes[last_early])
    finally:
        returncode = sim.close()
    if returncode != 0:
        fail(f"ngspice exited with {returncode}, see quarter.log")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if args.codes:
        print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
        print(f"peak_memory_mb = {usage.ru_maxrss / 1024:.0f}")
        print(run_cost.own_cost())
        return
    last_early = measure.flip(probes)
    pair = (probes[last_early], probes[last_early + 1])
    print(f"lock_coarse = {coarse}")
    print(f"lock_fine = {last_early}")
    print(f"error_ps = {measure.worst([p['error_rise_ps'] for p in pair]):.2f}")
    print(f"error_fall_ps = {measure.worst([p['error_fall_ps'] for p in pair]):.2f}")
    print(f"margin_early_ps = {pair[0]['margin_ps']:.2f}")
    print(f"l4_pulse_lost = {int(pair[1]['margin_ps'] is None)}")
    if pair[1]["margin_ps"] is not None:
        print(f"margin_late_ps = {pair[1]['margin_ps']:.2f}")
    print(f"transients = {sim.transients}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"peak_memory_mb = {usage.ru_maxrss / 1024:.0f}")
    print(run_cost.own_cost())


if __name__ == "__main__":
    main()
