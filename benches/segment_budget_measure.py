"""Stage delays of one segment at coarse 0 and fine 0, from the segment budget decks' waveforms."""

import os
import sys

import numpy as np

import wrdata
from gen_segment_budget import CYCLES, NODES, WAVES

STAGES = ["turn_nand", "return_nand", "first_inverter", "second_inverter"]

# sense of each node's edge against the L0 edge (the turn NAND and the first inverter invert)
SENSE = [1, -1, 1, -1, 1]


class MeasureError(Exception):
    pass


def read_waves(path):
    """Time and one row a node of NODES, from the budget bench's wrdata file."""
    try:
        columns = wrdata.read_columns(path, NODES, exact=True)
    except wrdata.WaveError as error:
        raise MeasureError(str(error)) from None
    return np.array(columns["time"]), np.array([columns[node] for node in NODES])


def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def l0_edges(time, l0, level):
    """(time, rising) of every L0 edge, checked to alternate from a rising one."""
    rises = crossings(time, l0, level, True)
    falls = crossings(time, l0, level, False)
    if len(rises) != CYCLES or len(falls) != CYCLES:
        raise MeasureError(f"L0 has {len(rises)} rising and {len(falls)} falling edges, "
                           f"expected {CYCLES} of each")
    edges = sorted([(edge, True) for edge in rises] + [(edge, False) for edge in falls])
    if any(rising != (index % 2 == 0) for index, (_, rising) in enumerate(edges)):
        raise MeasureError("the L0 edges do not alternate from a rising one")
    return edges


def edge_chains(time, waves, level):
    """Crossing times of every node for each L0 edge, as {True: rising rows, False: falling rows}.

    A node's edge belongs to the L0 edge whose window holds it, from halfway back to the L0
    edge before up to the next L0 edge, and each window must hold exactly one."""
    edges = l0_edges(time, waves[0], level)
    chains = {True: [], False: []}
    for index, (start, rising) in enumerate(edges):
        low = time[0] if index == 0 else (edges[index - 1][0] + start) / 2
        high = time[-1] if index == len(edges) - 1 else edges[index + 1][0]
        chain = [start]
        for node, wave, sense in zip(NODES[1:], waves[1:], SENSE[1:]):
            node_rising = rising if sense > 0 else not rising
            found = crossings(time, wave, level, node_rising)
            found = found[(found >= low) & (found < high)]
            if len(found) != 1:
                raise MeasureError(f"{node}: {len(found)} {'rising' if node_rising else 'falling'} "
                                   f"edges for the L0 {'rising' if rising else 'falling'} edge "
                                   f"at {start * 1e9:.3f} ns, expected 1")
            chain.append(found[0])
        chains[rising].append(chain)
    return {rising: np.array(rows) for rising, rows in chains.items()}


def figures(time, waves, vdd):
    """Mean stage delays in ps of every cycle but the first, for both L0 edges."""
    chains = edge_chains(time, waves, vdd / 2)
    result = {}
    spread = 0.0
    for rising, edge in ((True, "rise"), (False, "fall")):
        timed = chains[rising][1:]
        stages = np.diff(timed, axis=1) * 1e12
        total = (timed[:, -1] - timed[:, 0]) * 1e12
        for name, value in zip(STAGES, stages.mean(axis=0)):
            result[f"{edge}_{name}_ps"] = float(value)
        result[f"{edge}_segment_ps"] = float(total.mean())
        spread = max(spread, float(np.ptp(total)))
    result["segment_spread_ps"] = spread
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        result = figures(*read_waves(os.path.join(folder, WAVES)), float(vdd))
    except MeasureError as error:
        print(f"segment budget: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
