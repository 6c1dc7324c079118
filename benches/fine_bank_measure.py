"""Delay of one tap node against the fine code, from the fine_bank bench's waveforms."""

import os
import sys

import numpy as np

from gen_fine_bank import CODES

WINDOW_FROM = 16


def read_waves(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header[:3] != ["time", "v(in)", "v(node)"]:
            raise ValueError(f"{path}: expected columns time v(in) v(node), got {header}")
        rows = []
        repeats = 0
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected 3 columns, got {len(fields)}")
            row = [float(field) for field in fields]

            # ngspice can write a time point twice. We drop only an exact copy of the row
            # before, so a repeated time with other values still fails below.
            if rows and row == rows[-1]:
                repeats += 1
                continue
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no samples")
    if repeats:
        print(f"{path}: dropped {repeats} exact repeat(s) of a time point", file=sys.stderr)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delays(time, vin, vnode, level, rising):
    starts = crossings(time, vin, level, rising)
    ends = crossings(time, vnode, level, rising)
    kind = "rising" if rising else "falling"
    if len(starts) != len(CODES):
        raise ValueError(f"expected {len(CODES)} {kind} input edges, found {len(starts)}")
    if len(ends) != len(CODES):
        raise ValueError(f"expected {len(CODES)} {kind} node edges, found {len(ends)}")
    delays = ends - starts
    if np.any(delays <= 0) or np.any(ends[:-1] >= starts[1:]):
        raise ValueError("a node edge is not inside its own input cycle")
    return delays * 1e12


def single_steps(delays):
    codes = np.array(CODES)
    adjacent = np.diff(codes) == 1
    return np.diff(delays)[adjacent]


def mismatch_pct(rise, fall):
    """Largest difference of the rising and falling increments from code 0, signed, in percent."""
    late = np.array(CODES) >= WINDOW_FROM
    rise_gain = rise[late] - rise[0]
    fall_gain = fall[late] - fall[0]
    mean = (rise_gain + fall_gain) / 2
    if np.any(mean <= 0):
        raise ValueError("the bank adds no delay at a code past the window start")
    relative = (rise_gain - fall_gain) / mean * 100
    return float(relative[np.argmax(np.abs(relative))])


def figures(time, vin, vnode, vdd):
    level = vdd / 2
    rise = edge_delays(time, vin, vnode, level, True)
    fall = edge_delays(time, vin, vnode, level, False)
    rise_step = single_steps(rise)
    fall_step = single_steps(fall)
    return {
        "rise_delay_code0_ps": rise[0],
        "fall_delay_code0_ps": fall[0],
        "rise_step_min_ps": rise_step.min(),
        "rise_step_max_ps": rise_step.max(),
        "fall_step_min_ps": fall_step.min(),
        "fall_step_max_ps": fall_step.max(),
        "rise_range_ps": rise[-1] - rise[0],
        "fall_range_ps": fall[-1] - fall[0],
        "rise_fall_mismatch_pct": mismatch_pct(rise, fall),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    path = os.path.join(folder, "fine_bank_waves.txt")
    if not os.path.exists(path):
        sys.exit(f"{path} is missing: the deck did not write its waveforms")
    try:
        result = figures(*read_waves(path), float(vdd))
    except ValueError as error:
        sys.exit(f"fine_bank: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
