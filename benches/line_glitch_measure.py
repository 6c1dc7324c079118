#!/usr/bin/env python3
"""Extra edges and runts at the line taps, from the glitch bench's waveforms."""

import math
import os
import sys
from pathlib import Path

import wrdata

WAVES = "line_glitch_waves.txt"
TAPS = ("v(l0)", "v(l1)", "v(l4)")
LOW = 0.3
HIGH = 0.7


class MeasureError(Exception):
    pass


# Waveforms

def read_waves(path):
    """Columns of the glitch bench's wrdata file, by name."""
    try:
        return wrdata.read_columns(path, TAPS)
    except wrdata.WaveError as error:
        raise MeasureError(str(error)) from None


# Edge counting

def count_edges(wave, vdd, name="signal"):
    """Rising edges and runts of one node, read with hysteresis between 30% and 70% of vdd.

    A rising edge goes from below 30% to above 70%. A runt crosses one threshold and
    returns without reaching the other, from either level."""
    low, high = LOW * vdd, HIGH * vdd
    if wave[0] > high:
        state = 1
    elif wave[0] < low:
        state = 0
    else:
        raise MeasureError(f"{name} starts at {wave[0]:.4g} V, between the thresholds")

    rises = runts = 0
    away = False
    for value in wave:
        if state == 0:
            if value > high:
                rises += 1
                state = 1
                away = False
            elif value > low:
                away = True
            elif away:
                runts += 1
                away = False
        else:
            if value < low:
                state = 0
                away = False
            elif value < high:
                away = True
            elif away:
                runts += 1
                away = False
    return rises, runts


def glitch_figures(waves, vdd):
    counts = {name: count_edges(waves[name], vdd, name) for name in TAPS}
    reference, _ = counts["v(l0)"]
    if reference == 0:
        raise MeasureError("no rising edge at l0")
    return {
        "edges_l0": reference,
        "extra_edges_l1": counts["v(l1)"][0] - reference,
        "extra_edges_l4": counts["v(l4)"][0] - reference,
        "runts": counts["v(l1)"][1] + counts["v(l4)"][1],
    }


# Post script

def supply():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None
    if not vdd > 0 or not math.isfinite(vdd):
        raise MeasureError(f"SIGNOFF_VDD is {vdd}, not a supply")
    return vdd


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    figures = glitch_figures(read_waves(Path(folder) / WAVES), supply())
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"line glitch measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
