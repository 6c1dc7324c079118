"""Supply impulse sensitivity of the quarter-tap edge, its Fourier table and the ripple lookup."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class IsfError(ValueError):
    pass


# Waveform input

def read_columns(path, count):
    """Read an ngspice wrdata file as time plus `count` signals."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise IsfError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 2 * count:
        raise IsfError(f"{path}: expected {2 * count} columns, got shape {data.shape}")
    time = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], time):
            raise IsfError(f"{path}: signals are not on one time axis")
    signals = [data[:, column] for column in range(1, 2 * count, 2)]
    check_waveform(time, *signals)
    return time, signals


def check_waveform(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise IsfError("waveform needs at least three time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise IsfError("time axis is not finite and increasing")
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise IsfError("signal is missing points or holds non-numbers")


def rising_edges(time, signal, level):
    """Times at which `signal` rises through `level`, linearly interpolated."""
    check_waveform(time, signal)
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delays(anchors, reference_tap, quarter_tap, period, limit=0.5):
    """Quarter-tap minus reference-tap edge for each anchor (a quiet edge ahead of both).

    The reference tap is the first edge after its anchor and the quarter tap the first
    after that. Both must follow within `limit` periods, or an edge was lost or doubled."""
    anchors = np.asarray(anchors, dtype=float)
    reference_tap = np.asarray(reference_tap, dtype=float)
    quarter_tap = np.asarray(quarter_tap, dtype=float)
    if anchors.size == 0 or reference_tap.size == 0 or quarter_tap.size == 0:
        raise IsfError("no edges to pair")
    first = np.searchsorted(reference_tap, anchors, side="right")
    keep = first < reference_tap.size
    reference = reference_tap[first[keep]]
    second = np.searchsorted(quarter_tap, reference, side="right")
    keep2 = second < quarter_tap.size
    reference = reference[keep2]
    quarter = quarter_tap[second[keep2]]
    lag = reference - anchors[keep][keep2]
    delays = quarter - reference
    if np.any(lag >= limit * period) or np.any(delays >= limit * period):
        raise IsfError("tap edge not found in time after its anchor")
    return anchors[keep][keep2], delays


def periodic_grid(edges, period):
    """Fit edges that are nominally one period apart onto an exact grid."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise IsfError("too few edges for a grid")
    count = np.rint((edges - edges[0]) / period)
    if np.any(np.abs(edges - edges[0] - count * period) > 0.05 * period) or np.any(np.diff(count) != 1):
        raise IsfError("edges are not one period apart")
    start = np.mean(edges - count * period)
    return start + count * period


# ISF from pulses

def baseline(anchors, delays, start, stop, least):
    """Mean delay of the quiet edges whose anchors lie in [start, stop)."""
    anchors = np.asarray(anchors, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if anchors.size != delays.size:
        raise IsfError("edge and delay lists do not match")
    quiet = delays[(anchors >= start) & (anchors < stop)]
    if quiet.size < least:
        raise IsfError(f"only {quiet.size} quiet edges for the baseline, {least} needed")
    return float(np.mean(quiet)), float(np.ptp(quiet))


def pulse_shifts(anchors, delays, pulses, reference, spacing=2):
    """Offset tau of each pulse from the last anchor edge n at or before it, and the shifts
    of edges n and n+1 against the quiet delay `reference`.

    With the default spacing of two cycles, edge n+1 carries this pulse alone. With one
    cycle, edge n also carries the term of the pulse before from a cycle earlier."""
    anchors = np.asarray(anchors, dtype=float)
    delays = np.asarray(delays, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if anchors.size != delays.size or anchors.size < 3:
        raise IsfError("edge and delay lists do not match")
    cycles = np.searchsorted(anchors, pulses, side="right") - 1
    if np.any(cycles < 0) or np.any(cycles + 1 >= anchors.size):
        raise IsfError("a pulse has no edge before it or none after it")
    if spacing < 1 or np.any(np.diff(cycles) < spacing):
        raise IsfError(f"pulses less than {spacing} cycles apart")
    taus = pulses - anchors[cycles]
    shifts = np.column_stack([delays[cycles], delays[cycles + 1]]) - reference
    return taus, shifts


def interleave(first, second):
    """Merge two lists so that the items of each are spread evenly through the result."""
    keys = [(number + 0.5) / len(first) for number in range(len(first))]
    keys += [(number + 0.5) / len(second) for number in range(len(second))]
    items = list(first) + list(second)
    order = sorted(range(len(items)), key=lambda index: (keys[index], index >= len(first)))
    return [items[index] for index in order]


def drift_from_idle(shifts, idle, window=9):
    """Take out a slow drift along a pulse train, estimated from its idle pulses.

    An idle pulse lands after the measured crossing, so its own edge moves only by the
    drift and by the small term of the pulse before. A running median over `window`
    idle pulses is interpolated along the train and removed. Returns the corrected
    shifts and the drift."""
    shifts = np.asarray(shifts, dtype=float)
    idle = np.asarray(idle, dtype=bool)
    if shifts.ndim != 1 or idle.shape != shifts.shape:
        raise IsfError("one idle flag is needed for every pulse")
    positions = np.flatnonzero(idle)
    if positions.size < window:
        raise IsfError(f"need at least {window} idle pulses to estimate drift")
    half = window // 2
    padded = np.pad(shifts[positions], half, mode="edge")
    median = np.array([np.median(padded[index:index + window]) for index in range(positions.size)])
    drift = np.interp(np.arange(shifts.size), positions, median)
    return shifts - drift, drift


def one_cycle_isf(taus, shifts, area):
    """ISF in 1/V on [0, T) from the own-edge shift of each pulse, sorted by tau."""
    taus = np.asarray(taus, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if area <= 0:
        raise IsfError("pulse area must be positive")
    if shifts.shape != taus.shape or taus.ndim != 1:
        raise IsfError("one shift is needed for every pulse")
    order = np.argsort(taus)
    return taus[order], shifts[order] / area


# Fourier table and ripple lookup

def transfer(tau, isf, frequencies):
    """G(f) = sum h(tau) exp(j 2 pi f tau) dtau, so a ripple A sin(2 pi f t + p)
    shifts edge n by A |G| sin(2 pi f t_n + p + arg G)."""
    tau = np.asarray(tau, dtype=float)
    isf = np.asarray(isf, dtype=float)
    if tau.size != isf.size or tau.size < 2:
        raise IsfError("ISF and its time grid do not match")
    step = np.median(np.diff(tau))
    if step <= 0 or np.any(np.abs(np.diff(tau) - step) > 1e-3 * step):
        raise IsfError("ISF grid must be uniform")
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    phase = np.exp(2j * np.pi * np.outer(frequencies, tau))
    return phase @ isf * step


def sequence_pp(gain, frequency, amplitude, period, edges=2000, phases=16):
    """Worst peak-to-peak of the edge sequence over the ripple phase."""
    magnitude = amplitude * abs(gain)
    count = np.arange(edges)
    offsets = np.linspace(0, math.pi, phases, endpoint=False)
    angle = 2 * math.pi * frequency * period * count
    swing = np.sin(angle[None, :] + offsets[:, None])
    return float(magnitude * np.max(np.ptp(swing, axis=1)))


def worst_jitter(tau, isf, amplitude, period, frequencies, edges=2000):
    """Worst edge-sequence peak-to-peak over a frequency grid: (pp, frequency)."""
    gains = transfer(tau, isf, frequencies)
    values = [sequence_pp(gain, frequency, amplitude, period, edges)
              for gain, frequency in zip(gains, frequencies)]
    index = pick_worst(values)
    return values[index], float(np.atleast_1d(frequencies)[index])


def pick_worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise IsfError("no finite values to pick the worst from")
    return int(np.argmax(values))


def predicted_shifts(tau, isf, edge_times, ripple):
    """Shift of each edge for a known supply disturbance ripple(t), by direct convolution."""
    tau = np.asarray(tau, dtype=float)
    step = np.median(np.diff(tau))
    edge_times = np.asarray(edge_times, dtype=float)
    return np.array([np.sum(isf * ripple(edge + tau)) * step for edge in edge_times])


def percent_error(measured, predicted):
    if not math.isfinite(measured) or not math.isfinite(predicted) or measured <= 0:
        raise IsfError("cannot compare against a zero or missing measurement")
    return 100.0 * abs(predicted - measured) / measured



# Plot of a run

def read_isf(path):
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise IsfError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise IsfError(f"{path}: expected a tau column and at least one ISF column")
    return data


def plot(run, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    together = read_isf(Path(run) / "isf_together.csv")
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.step(together[:, 0] * 1e12, together[:, 1], where="mid", color="black", label="together")
    stages = Path(run) / "isf_stages.csv"
    if stages.exists():
        data = read_isf(stages)
        names = stages.read_text().splitlines()[0].split(",")[1:]
        for column, name in enumerate(names, start=1):
            axes.plot(data[:, 0] * 1e12, data[:, column], linewidth=0.9, label=name)
    axes.set_xlabel("pulse centre after the ref net edge (ps)")
    axes.set_ylabel("ISF (1/V)")
    axes.set_xlim(0, together[-1, 0] * 1e12 + 5)
    axes.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", metavar="RUNDIR", required=True, help="run folder of the supply bench")
    parser.add_argument("--output", default="doc/supply_isf_tt.png")
    arguments = parser.parse_args()
    try:
        plot(arguments.plot, arguments.output)
    except IsfError as error:
        print(f"isf: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
