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
    sides, ports, other = bank_layout()
    if len(bank_nodes) != len(ports):
        raise ReduceError(f"{prefix}: bank has {len(bank_nodes)} nodes, fine_bank {len(ports)}")
    mapping = dict(zip(ports, bank_nodes))
    unit_ports, unit_body = unit_devices()

    counts = {}
    lines = []
    for wire, side in sorted(bank_sides(bank_nodes).items()):
        label = group(wire, low, high)
        if label is None:
            position = [p for p in sides if mapping[f"f{p}"] == f"f{wire}"][0]
            lines.append(f"X{prefix}unit{position} {mapping[side]} f{wire} fb{wire} "
                         f"{mapping['vdd']} {mapping['vss']} fine_unit")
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
                bank_lines, counts = reduced_bank([mapped(node, mapping, prefix) for node in nodes],
                                                  f"{prefix}bank_", low, high)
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
            segment_lines, counts[name] = reduced_segment(outer, f"{name[1:]}_", low, high, last_cell)
            lines += segment_lines
        elif cell == "fine_bank":
            bank_lines, counts[name] = reduced_bank(outer, f"{name[1:]}_", low, high)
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
