"""dll_core with the static fine units joined and the coarse cells past the turn left out."""

import re
from pathlib import Path

import quarter_reduce as reduce

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "dll_core.spice"

DRIVER = re.compile(r"^Xdrive_([cf])(\d+)$", re.IGNORECASE)
WIRE_CAP = re.compile(r"^Cwire_(c|f|fb)(\d+)$", re.IGNORECASE)

ReduceError = reduce.ReduceError


class Drawn:
    """The codes a reduced core draws: fine low to high and coarse 0 to top."""

    def __init__(self, low, high, last_cell):
        if not 0 <= low < high <= 127:
            raise ReduceError(f"fine window {low} to {high} must lie in 0 to 127")
        if not 1 <= last_cell <= 15:
            raise ReduceError(f"last coarse cell {last_cell} must lie in 1 to 15")
        self.low, self.high, self.last_cell = low, high, last_cell

    @property
    def top(self):
        # the cell past the turning one is kept as its load, so the turning cell is at most last_cell - 1
        return self.last_cell - 1

    def holds(self, coarse, fine):
        """Whether the code (coarse, fine) leaves every merged wire and every cell left out static."""
        return 0 <= coarse <= self.top and self.low <= fine <= self.high

    def __repr__(self):
        return f"coarse 0 to {self.top}, fine {self.low} to {self.high}"


def around(codes, width, margin=1):
    """The drawn codes for a run whose codes are expected among codes, with margin coarse codes
    above the highest of them."""
    if not codes:
        raise ReduceError("no codes to draw a window around")
    fines = [fine for _, fine in codes]
    low, high = reduce.window((min(fines) + max(fines)) // 2, width)
    if max(fines) - min(fines) > width - 2:
        raise ReduceError(f"fine codes {min(fines)} to {max(fines)} do not fit a window of {width}")
    return Drawn(low, high, min(max(coarse for coarse, _ in codes) + margin + 1, 15))


def reduced_core(drawn):
    """Text of the reduced dll_core subcircuit and its counts of merged units."""
    ports, body = reduce.read_subckt(CORE, "dll_core")
    lines, counts = [], {}
    for line in body:
        words = line.split()
        name = words[0]
        if name[0] in "Xx":
            _, nodes, cell, params = reduce.instance(line)
            if cell == "line":
                part, counts["line"] = reduce.reduced_line(nodes, drawn.low, drawn.high, drawn.last_cell)
                lines += part
                continue
            if cell == "fine_bank":
                part, counts[name] = reduce.reduced_bank(nodes, f"{name[1:]}_", drawn.low, drawn.high)
                lines += part
                continue
            driver = DRIVER.match(name)
            if driver and driver.group(1).lower() == "f" and not drawn.low <= int(driver.group(2)) < drawn.high:
                continue
        else:
            wire = WIRE_CAP.match(name)
            if wire and wire.group(1).lower() != "c" and not drawn.low <= int(wire.group(2)) < drawn.high:
                continue
        lines.append(line)

    # The merged drivers are tied to the global ground, which every deck also gives vgnd
    merged = reduce.merged_drivers(drawn.low, drawn.high)
    text = [f"* dll_core reduced: {drawn}",
            f".subckt dll_core {' '.join(ports)}"]
    text += lines + merged + [".ends dll_core"]
    return "\n".join(wrap(line) for line in text) + "\n", counts


def wrap(line, width=100):
    """A netlist line broken into continuation lines near width characters."""
    if len(line) <= width:
        return line
    words, out, current = line.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def write_core(path, drawn):
    text, counts = reduced_core(drawn)
    Path(path).write_text(text)
    return counts


def device_count(text):
    """Kit devices in a netlist text, each counted once whatever its m."""
    return sum(1 for line in text.splitlines() if line[:1] in "Xx" and "sky130_fd_pr__" in line)
