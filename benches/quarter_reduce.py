"""Line netlist for the quarter bench with the static parts of each bank merged.

While the fine code stays inside a window, every unit below the window is on and every unit
above it is off. We draw the window's units one by one, and merge the other code wires that sit on
the same side of every bank, with their units, into one wire and one group a bank, drawn as the
kit devices of the unit and the driver with m and mult set to the count. The kit scales mismatch by
1/sqrt(w l mult). The coarse chain keeps its cells up to one past the turning one, because the
cells beyond are static.
"""

import functools
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

WIRE = re.compile(r"^f(\d+)$")
WIRE_BAR = re.compile(r"^fb(\d+)$")


class ReduceError(Exception):
    pass


def logical_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ReduceError(f"{path}: continuation before any line")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def read_subckt(path, name):
    """Ports and body lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise ReduceError(f"{path}: no complete subckt {name}")


def instance(line):
    """Name, nodes, cell and parameters of an X line."""
    words = line.split()
    params = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise ReduceError(f"cannot read instance: {line}")
    return words[0], plain[:-1], plain[-1], params


def mapped(node, mapping, prefix):
    if node in mapping:
        return mapping[node]
    if node == "0":
        return "0"
    return f"{prefix}{node}"


def bank_layout():
    """Side (node or inner) of each bank position, its port list and its other lines."""
    ports, body = read_subckt(SPICE / "fine_bank.spice", "fine_bank")
    sides, other = {}, []
    for line in body:
        if line[0] in "Xx":
            name, nodes, cell, _ = instance(line)
            if cell != "fine_unit" or nodes[0] not in ("node", "inner"):
                raise ReduceError(f"fine_bank: unexpected instance {line}")
            position = WIRE.match(nodes[1])
            if not position or nodes[2] != f"fb{position.group(1)}":
                raise ReduceError(f"fine_bank: unit {name} is not on its own code wires")
            sides[int(position.group(1))] = nodes[0]
        else:
            other.append(line)
    if sorted(sides) != list(range(len(sides))):
        raise ReduceError("fine_bank: unit positions are not contiguous")
    return sides, ports, other


def unit_devices():
    ports, body = read_subckt(SPICE / "fine_unit.spice", "fine_unit")
    return ports, body


def driver_devices():
    ports, body = read_subckt(SPICE / "code_driver.spice", "code_driver")
    return ports, body


def multiplied(body, ports, nodes, prefix, count):
    """Kit device lines of a leaf cell, its ports tied to nodes, each device at m = mult = count."""
    mapping = dict(zip(ports, nodes))
    lines = []
    for line in body:
        if line[0] not in "Xx":
            raise ReduceError(f"cannot merge a non-device line: {line}")
        name, pins, cell, params = instance(line)
        if not cell.startswith("sky130_fd_pr__"):
            raise ReduceError(f"cannot merge {cell}, only kit devices")
        pins = [mapped(pin, mapping, prefix) for pin in pins]
        lines.append(f"X{prefix}{name[1:]} {' '.join(pins)} {cell} {' '.join(params)} m={count} mult={count}")
    return lines


def bank_sides(bank_nodes):
    """Side of the bank that each code wire of one bank instance reaches."""
    sides, ports, _ = bank_layout()
    if len(bank_nodes) != len(ports):
        raise ReduceError(f"bank has {len(bank_nodes)} nodes, fine_bank {len(ports)}")
    mapping = dict(zip(ports, bank_nodes))
    wires = {}
    for position, side in sides.items():
        wire, bar = WIRE.match(mapping[f"f{position}"]), WIRE_BAR.match(mapping[f"fb{position}"])
        if not wire or not bar or wire.group(1) != bar.group(1):
            raise ReduceError(f"position {position} is on {mapping[f'f{position}']} and {mapping[f'fb{position}']}")
        wires[int(wire.group(1))] = side
    return wires


@functools.lru_cache(maxsize=None)
def wire_classes():
    """Class of each code wire, the same for wires that reach the same side of every bank.

    The banks are the line's own (the segments' with their rotation, and L0's) and an
    unrotated one, as on P0.
    """
    ports, body = read_subckt(SPICE / "line.spice", "line")
    segment_ports, segment_body = read_subckt(SPICE / "segment.spice", "segment")
    segment_bank = [instance(line)[1] for line in segment_body if line[0] in "Xx" and instance(line)[2] == "fine_bank"]
    if len(segment_bank) != 1:
        raise ReduceError("segment: expected one fine_bank")
    banks = [["node", "inner"] + [f"f{i}" for i in range(127)] + [f"fb{i}" for i in range(127)] + ["vdd", "vss"]]
    for line in body:
        if line[0] not in "Xx":
            continue
        _, nodes, cell, _ = instance(line)
        if cell == "fine_bank":
            banks.append(nodes)
        elif cell == "segment":
            mapping = dict(zip(segment_ports, nodes))
            banks.append([mapping.get(node, node) for node in segment_bank[0]])
    signatures = {}
    for nodes in banks:
        for wire, side in bank_sides(nodes).items():
            signatures.setdefault(wire, []).append(side)
    if sorted(signatures) != list(range(127)) or len({len(sides) for sides in signatures.values()}) != 1:
        raise ReduceError("the banks do not all reach every code wire")
    numbers = {}
    return {wire: numbers.setdefault(tuple(sides), len(numbers)) for wire, sides in sorted(signatures.items())}


def group(wire, low, high):
    """Merged wire of a code wire outside the window, None inside it."""
    if low <= wire < high:
        return None
    return f"{'on' if wire < low else 'off'}{wire_classes()[wire]}"


def reduced_bank(bank_nodes, prefix, low, high):
    """A bank instance, given as its node list, with the units outside the window merged."""
    bank_sides(bank_nodes)
    return grouped_bank(bank_nodes, prefix, window_labels(low, high))


def window_labels(low, high):
    return {wire: group(wire, low, high) for wire in range(127)}


def grouped_bank(bank_nodes, prefix, labels):
    """A bank instance with the units of each labelled wire merged by label and side.

    labels maps every code wire to its merged wire's label, or to None for a wire drawn one
    by one. The merged wire of a label is f_LABEL (fb_LABEL).
    """
    _, ports, other = bank_units()
    if len(bank_nodes) != len(ports):
        raise ReduceError(f"{prefix}: bank has {len(bank_nodes)} nodes, fine_bank {len(ports)}")
    mapping = dict(zip(ports, bank_nodes))
    unit_ports, unit_body = unit_devices()

    counts = {}
    lines = []
    for wire, (side, crossed, position) in sorted(unit_wires(bank_nodes).items()):
        label = labels[wire]
        if label is None:
            # A unit drawn one by one keeps the wire order of the bank's own netlist.
            controls = f"fb{wire} f{wire}" if crossed else f"f{wire} fb{wire}"
            lines.append(f"X{prefix}unit{position} {mapping[side]} {controls} "
                         f"{mapping['vdd']} {mapping['vss']} fine_unit")
        elif crossed:
            raise ReduceError(f"{prefix}: unit {position} is on crossed code wires and cannot be merged")
        else:
            counts[label, side] = counts.get((label, side), 0) + 1

    for (label, side), count in sorted(counts.items()):
        nodes = [mapping[side], f"f_{label}", f"fb_{label}", mapping["vdd"], mapping["vss"]]
        lines += multiplied(unit_body, unit_ports, nodes, f"{prefix}{label}_{side}_", count)
    for line in other:
        words = line.split()
        lines.append(" ".join([words[0][0] + prefix + words[0][1:]]
                              + [mapped(node, mapping, prefix) for node in words[1:3]] + words[3:]))
    return lines, counts


def reduced_segment(segment_nodes, prefix, low, high, last_cell):
    """A segment instance with its coarse cells up to last_cell and its bank reduced."""
    return grouped_segment(segment_nodes, prefix, window_labels(low, high), last_cell)


def grouped_segment(segment_nodes, prefix, labels, last_cell):
    """A segment instance with its coarse cells up to last_cell and its bank merged by labels."""
    ports, body = read_subckt(SPICE / "segment.spice", "segment")
    if len(segment_nodes) != len(ports):
        raise ReduceError(f"{prefix}: segment has {len(segment_nodes)} nodes, segment {len(ports)}")
    mapping = dict(zip(ports, segment_nodes))

    kept, capacitors, lines, counts = set(), [], [], {}
    for line in body:
        if line[0] in "Xx":
            name, nodes, cell, params = instance(line)
            if cell in ("coarse_cell", "entry_cell"):
                index = int(name[1:])
                if index > last_cell:
                    continue
                if index == last_cell:
                    # The last cell kept holds the turning cell's return input high, as the
                    # chain's end cell does, so its own return input is tied to the supply.
                    nodes = nodes[:2] + ["vpwr"] + nodes[3:]
                kept.update(nodes)
                lines.append(" ".join([f"X{prefix}{name[1:]}"] + [mapped(node, mapping, prefix) for node in nodes]
                                      + [cell] + params))
            elif cell == "fine_bank":
                bank_lines, counts = grouped_bank([mapped(node, mapping, prefix) for node in nodes],
                                                  f"{prefix}bank_", labels)
                lines += bank_lines
            else:
                kept.update(nodes)
                lines.append(" ".join([f"X{prefix}{name[1:]}"] + [mapped(node, mapping, prefix) for node in nodes]
                                      + [cell] + params))
        elif line[0] in "Cc":
            capacitors.append(line)
        else:
            raise ReduceError(f"segment: unexpected line {line}")
    for line in capacitors:
        words = line.split()
        if words[1] in kept:
            lines.append(" ".join([words[0][0] + prefix + words[0][1:]]
                                  + [mapped(node, mapping, prefix) for node in words[1:3]] + words[3:]))
    return lines, counts


def reduced_line(line_nodes, low, high, last_cell):
    """The line instance given as its node list, flattened, with reduced banks and segments."""
    if not 0 <= low < high <= 127:
        raise ReduceError(f"window {low} to {high} must lie in 0 to 127")
    return grouped_line(line_nodes, window_labels(low, high), last_cell)


def grouped_line(line_nodes, labels, last_cell):
    """The line instance flattened, its banks merged by labels and its segments cut after last_cell."""
    ports, body = read_subckt(SPICE / "line.spice", "line")
    if len(line_nodes) != len(ports):
        raise ReduceError(f"line has {len(line_nodes)} nodes, the line subckt {len(ports)}")
    mapping = dict(zip(ports, line_nodes))
    lines, counts = [], {}
    for line in body:
        if line[0] not in "Xx":
            raise ReduceError(f"line: unexpected line {line}")
        name, nodes, cell, params = instance(line)
        outer = [mapped(node, mapping, "line_") for node in nodes]
        if cell == "segment":
            segment_lines, counts[name] = grouped_segment(outer, f"{name[1:]}_", labels, last_cell)
            lines += segment_lines
        elif cell == "fine_bank":
            bank_lines, counts[name] = grouped_bank(outer, f"{name[1:]}_", labels)
            lines += bank_lines
        else:
            lines.append(" ".join([f"X{name[1:]}"] + outer + [cell] + params))
    return lines, counts


def merged_drivers(low, high):
    """One code driver for each merged wire, at the count of wires it stands for, with their load."""
    ports, body = driver_devices()
    counts = {}
    for wire in range(127):
        label = group(wire, low, high)
        if label is not None:
            counts[label] = counts.get(label, 0) + 1
    lines = []
    for label, count in sorted(counts.items()):
        level = "{vdd}" if label.startswith("on") else "0"
        lines.append(f"Vfine_{label} fine_{label} 0 {level}")
        lines += multiplied(body, ports, [f"fine_{label}", f"f_{label}", f"fb_{label}", "vpwr", "0"],
                            f"drive_{label}_", count)
        lines.append(f"Cwire_f_{label} f_{label} 0 {10 * count}f")
        lines.append(f"Cwire_fb_{label} fb_{label} 0 {10 * count}f")
    return lines


def window(start, width):
    """Low and high ends of the drawn codes around a starting fine code, so that a flip
    (fine, fine + 1) can lie from start - width / 2 + 1 to start + width / 2."""
    if width < 2 or width > 127:
        raise ReduceError(f"window width {width} is not within 2 to 127")
    low = min(max(start + 1 - width // 2, 0), 127 - width)
    return low, low + width


def bank_units():
    """Side of each bank position, and whether its unit takes fbK as ctl (crossed), its port
    list and its other lines. Unlike bank_layout, a unit on crossed wires is read, not refused."""
    ports, body = read_subckt(SPICE / "fine_bank.spice", "fine_bank")
    units, other = {}, []
    for line in body:
        if line[0] not in "Xx":
            other.append(line)
            continue
        name, nodes, cell, _ = instance(line)
        if cell != "fine_unit" or len(nodes) != 5 or nodes[0] not in ("node", "inner"):
            raise ReduceError(f"fine_bank: unexpected instance {line}")
        for crossed, (first, second) in ((False, (WIRE, WIRE_BAR)), (True, (WIRE_BAR, WIRE))):
            control, bar = first.match(nodes[1]), second.match(nodes[2])
            if control and bar and control.group(1) == bar.group(1):
                units[int(control.group(1))] = (nodes[0], crossed)
                break
        else:
            raise ReduceError(f"fine_bank: unit {name} is not on its own code wires")
    if sorted(units) != list(range(len(units))):
        raise ReduceError("fine_bank: unit positions are not contiguous")
    return units, ports, other


def unit_wires(bank_nodes):
    """(side, crossed, position) of the unit that each code wire of one bank instance reaches."""
    units, ports, _ = bank_units()
    if len(bank_nodes) != len(ports):
        raise ReduceError(f"bank has {len(bank_nodes)} nodes, fine_bank {len(ports)}")
    mapping = dict(zip(ports, bank_nodes))
    wires = {}
    for position, (side, crossed) in units.items():
        wire, bar = WIRE.match(mapping[f"f{position}"]), WIRE_BAR.match(mapping[f"fb{position}"])
        if not wire or not bar or wire.group(1) != bar.group(1):
            raise ReduceError(f"position {position} is on {mapping[f'f{position}']} and {mapping[f'fb{position}']}")
        wires[int(wire.group(1))] = (side, crossed, position)
    return wires


def bank_classes(banks):
    """Class of each code wire over the given banks (node lists), shared by the wires that
    reach the same side of every one of them."""
    signatures = {}
    for nodes in banks:
        for wire, (side, _, _) in unit_wires(nodes).items():
            signatures.setdefault(wire, []).append(side)
    if sorted(signatures) != list(range(127)) or len({len(sides) for sides in signatures.values()}) != 1:
        raise ReduceError("the banks do not all reach every code wire")
    numbers = {}
    return {wire: numbers.setdefault(tuple(sides), len(numbers)) for wire, sides in sorted(signatures.items())}


def segment_bank_nodes(segment_nodes):
    """Node list of the bank inside a segment instance, in the instance's own wires."""
    ports, body = read_subckt(SPICE / "segment.spice", "segment")
    if len(segment_nodes) != len(ports):
        raise ReduceError(f"segment has {len(segment_nodes)} nodes, segment {len(ports)}")
    mapping = dict(zip(ports, segment_nodes))
    banks = [instance(line)[1] for line in body if line[0] in "Xx" and instance(line)[2] == "fine_bank"]
    if len(banks) != 1:
        raise ReduceError("segment: expected one fine_bank")
    return [mapped(node, mapping, "") for node in banks[0]]


def waveform_labels(waveform, classes, drawn=()):
    """Merged wire label of each code wire, or None where it is drawn one by one.

    waveform(wire) gives any hashable record of the wire's levels over the deck. Wires of one
    class with the same record carry the same waveform on the same side of every bank, so they
    are merged and named after the lowest of them (g4 holds 4, 9, 14 and so on). A wire in
    drawn, or alone in its group, is drawn.
    """
    members = {}
    for wire in range(127):
        if wire not in drawn:
            members.setdefault((waveform(wire), classes[wire]), []).append(wire)
    labels = {wire: None for wire in range(127)}
    for wires in members.values():
        if len(wires) > 1:
            labels.update({wire: f"g{wires[0]}" for wire in wires})
    return labels


def label_members(labels):
    members = {}
    for wire, label in sorted(labels.items()):
        if label is not None:
            members.setdefault(label, []).append(wire)
    return members


def grouped_drivers(labels):
    """One code driver for each merged wire, at the count of wires it stands for, with their
    load. Its input fine_LABEL is left to the deck, which drives it as the lowest member."""
    ports, body = driver_devices()
    lines = []
    for label, wires in label_members(labels).items():
        count = len(wires)
        lines += multiplied(body, ports, [f"fine_{label}", f"f_{label}", f"fb_{label}", "vpwr", "0"],
                            f"drive_{label}_", count)
        lines.append(f"Cwire_f_{label} f_{label} 0 {10 * count}f")
        lines.append(f"Cwire_fb_{label} fb_{label} 0 {10 * count}f")
    return lines
