#!/usr/bin/env python3
"""The reference cycles of the loop's transistor run: both quarter-tap errors and the fine code."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="start folder of a loop run, with loop_trace.txt and loop_waves.txt")
    parser.add_argument("--fref-mhz", type=float, required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()

    run = Path(options.run)
    _, release, _, cycles, moves = loop_measure.read_trace(run / "loop_trace.txt", with_moves=True)
    waves = loop_measure.read_waves(run / "loop_waves.txt")
    time = waves[next(iter(waves))]
    ref_wave, quarter_wave = waves["v(clk_ref_out)"], waves["v(clk_q_out)"]
    half = max(ref_wave) / 2
    period = 1e-6 / options.fref_mhz

    # each quarter edge against the reference edge before it, both senses
    errors = {}
    for rising in (True, False):
        ref = loop_measure.crossings(time, ref_wave, half, rising=rising)
        quarter = [edge for edge in loop_measure.crossings(time, quarter_wave, half, rising=rising)
                   if ref and edge > ref[0]]
        errors[rising] = (quarter, loop_measure.quarter_errors(ref, quarter, period, 0.0))
    if not errors[True][1] or not errors[False][1]:
        sys.exit("plot_start: no quarter edges in the run")

    figure, (codes, error_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    steps = [(release, cycles[0]["fine"])] + [(move["time"], move["fine"]) for move in moves]
    steps.append((time[-1], steps[-1][1]))
    codes.step([moment * 1e9 for moment, _ in steps], [fine for _, fine in steps], where="post")
    codes.set_ylabel(f"fine code (coarse {cycles[0]['coarse']})")
    codes.set_ylim(min(fine for _, fine in steps) - 2, max(fine for _, fine in steps) + 2)
    codes.set_title(options.title, fontsize=9)

    for rising, marker, label in ((True, "o", "rising"), (False, "s", "falling")):
        edges, values = errors[rising]
        error_axis.plot([edge * 1e9 for edge in edges[:len(values)]], [value * 1e12 for value in values],
                        marker, markersize=3, label=label)
    error_axis.axhspan(-20, 20, color="tab:green", alpha=0.1, label="within 20 ps")
    error_axis.set_ylabel("quarter error (ps)")
    error_axis.set_xlabel("time (ns)")
    error_axis.legend(loc="lower right", fontsize=7)
    error_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.out)


if __name__ == "__main__":
    main()
