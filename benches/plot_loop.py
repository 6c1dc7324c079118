#!/usr/bin/env python3
"""Lock transient of one loop run: fine code, lock and the quarter-tap error of every edge."""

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
    parser.add_argument("run", help="run folder of the loop bench, with loop_trace.txt and loop_waves.txt")
    parser.add_argument("--fref-mhz", type=float, required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()

    run = Path(options.run)
    preset, release, _, cycles = loop_measure.read_trace(run / "loop_trace.txt")
    waves = loop_measure.read_waves(run / "loop_waves.txt")
    time = waves[next(iter(waves))]
    half = max(waves["v(clk_ref_out)"]) / 2
    ref = loop_measure.crossings(time, waves["v(clk_ref_out)"], half)
    quarter = loop_measure.crossings(time, waves["v(clk_q_out)"], half)
    period = 1e-6 / options.fref_mhz
    errors = loop_measure.quarter_errors(ref, quarter, period, release)
    edges = [edge for edge in quarter if edge >= release][:len(errors)]

    figure, (codes, error_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    times = [row["time"] * 1e9 for row in cycles]
    codes.step(times, [row["fine"] for row in cycles], where="post", label="fine code")
    locked = [row["time"] * 1e9 for row in cycles if row["lock"] == "1"]
    if locked:
        codes.axvspan(locked[0], times[-1], color="tab:green", alpha=0.15, label="lock high")
    codes.axvline(release * 1e9, color="grey", linestyle=":", label="override released")
    codes.text(release * 1e9, codes.get_ylim()[1], " verify trials", fontsize=7, va="top")
    coarse = sorted({row["coarse"] for row in cycles if row["time"] >= release})
    codes.set_ylabel(f"fine code (coarse {', '.join(map(str, coarse))})")
    shown = [row["fine"] for row in cycles if row["time"] >= release - 10e-9]
    codes.set_ylim(min(shown) - 10, max(shown) + 10)
    codes.set_xlim((release - 10e-9) * 1e9, times[-1])
    codes.legend(loc="lower right", fontsize=7)
    codes.set_title(options.title, fontsize=9)

    error_axis.plot([edge * 1e9 for edge in edges], [error * 1e12 for error in errors], ".", markersize=2)
    error_axis.set_ylabel("quarter error (ps)")
    error_axis.set_xlabel("time (ns)")
    error_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.out)


if __name__ == "__main__":
    main()
