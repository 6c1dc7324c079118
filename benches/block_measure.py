#!/usr/bin/env python3
"""Figures of the block benches (rx, tap_buffer, step_flop, div8, pd) from the waveforms their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 1.25e-9


class MeasureError(Exception):
    pass


# Waveforms

def read_waves(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no wrdata header with time first")
    columns = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if any(len(row) != len(columns) for row in rows):
        raise MeasureError(f"{path}: a row without {len(columns)} fields")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: fewer than two rows or a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {"time": data[:, 0]}
    for name in names:
        waves[name] = data[:, columns.index(name.lower())]
    return waves


def crossings(time, wave, level, edge, start=None):
    """Times at which wave passes level, linearly interpolated, as ngspice's meas finds them.

    edge is rise, fall or cross. With start, crossings before it are dropped."""
    before, after = wave[:-1], wave[1:]
    if edge == "rise":
        found = (before < level) & (after >= level)
    elif edge == "fall":
        found = (before > level) & (after <= level)
    elif edge == "cross":
        found = ((before < level) & (after >= level)) | ((before > level) & (after <= level))
    else:
        raise MeasureError(f"unknown edge {edge}")
    index = np.nonzero(found)[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        times = times[times >= start]
    return times


def crossing(time, wave, level, edge, number=1, start=None, name="signal"):
    """The number-th crossing (1 is the first). Fewer crossings fail."""
    times = crossings(time, wave, level, edge, start)
    if len(times) < number:
        where = "" if start is None else f" after {start * 1e9:.4f} ns"
        raise MeasureError(f"{name}: {edge} {number} through {level:.4g} V not found{where}")
    return float(times[number - 1])


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e9:.4f} ns is outside the waveform")
    return float(np.interp(when, time, wave))


def integral(time, wave, start, stop):
    """Trapezoidal integral from start to stop, ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def average(time, wave, start, stop):
    return integral(time, wave, start, stop) / (stop - start)


# Receiver and tap buffer

def clock_figures(waves, vdd, input_name, output_name, current_name):
    """Delays and edges of the third cycle, and the input charge over its rising edge."""
    time, clock, out = waves["time"], waves[input_name], waves[output_name]
    middle, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd

    def at(wave, level, edge, name):
        return crossing(time, wave, level, edge, 3, name=name)

    rise_delay = at(out, middle, "rise", output_name) - at(clock, middle, "rise", input_name)
    fall_delay = at(out, middle, "fall", output_name) - at(clock, middle, "fall", input_name)
    rise_edge = at(out, high, "rise", output_name) - at(out, low, "rise", output_name)
    fall_edge = at(out, low, "fall", output_name) - at(out, high, "fall", output_name)
    edge_in = at(clock, middle, "rise", input_name)
    charge = integral(time, waves[current_name], edge_in - 100e-12, edge_in + 400e-12)
    return {
        "rise_delay": rise_delay, "fall_delay": fall_delay, "rise_edge": rise_edge,
        "fall_edge": fall_edge, "edge_in": edge_in, "charge": charge,
    }


def rx_figures(waves, vdd):
    base = clock_figures(waves, vdd, "v(clk_in)", "v(ref)", "i(vclk_sense)")
    time, ref = waves["time"], waves["v(ref)"]
    high_time = (crossing(time, ref, vdd / 2, "fall", 3, name="v(ref)")
                 - crossing(time, ref, vdd / 2, "rise", 3, name="v(ref)"))
    edge_in = base["edge_in"]
    ref_charge = integral(time, waves["i(vref_sense)"], edge_in - 100e-12, edge_in + 400e-12)
    supply = average(time, waves["i(vsupply)"], 1.75e-9, 4.25e-9)
    return {
        "tpd_rise_ps": base["rise_delay"] * 1e12,
        "tpd_fall_ps": base["fall_delay"] * 1e12,
        "tpd_ps": (base["rise_delay"] + base["fall_delay"]) / 2 * 1e12,
        "rise_ps": base["rise_edge"] * 1e12,
        "fall_ps": base["fall_edge"] * 1e12,
        "duty_pct": high_time / PERIOD * 100,
        "cin_ff": base["charge"] / vdd * 1e15,
        "ref_load_ff": ref_charge / vdd * 1e15,
        "power_uw": -supply * vdd * 1e6,
    }


def tap_buffer_figures(nominal, up, down, vdd, step=0.025):
    """Nominal figures, and the delay slope from runs at vdd + step and vdd - step on the buffer."""
    names = ("v(in)", "v(out)", "i(vin_sense)")
    base = clock_figures(nominal, vdd, *names)
    time = nominal["time"]
    supply = average(time, nominal["i(vsupply)"], 1.75e-9, 4.25e-9)

    # the input swings from the nominal supply in every run, so every level stays vdd/2
    def delays(waves):
        figures = clock_figures(waves, vdd, *names)
        return figures["rise_delay"], figures["fall_delay"]

    (rise_up, fall_up), (rise_down, fall_down) = delays(up), delays(down)
    return {
        "tpd_rise_ps": base["rise_delay"] * 1e12,
        "tpd_fall_ps": base["fall_delay"] * 1e12,
        "tpd_ps": (base["rise_delay"] + base["fall_delay"]) / 2 * 1e12,
        "rise_ps": base["rise_edge"] * 1e12,
        "fall_ps": base["fall_edge"] * 1e12,
        "cin_ff": base["charge"] / vdd * 1e15,
        "power_uw": -supply * vdd * 1e6,
        "slope_rise_ps_per_v": (rise_up - rise_down) / (2 * step) * 1e12,
        "slope_fall_ps_per_v": (fall_up - fall_down) / (2 * step) * 1e12,
    }


# Step flops

# (time in ns, level flop A must hold, level flop B must hold) after each event of the bench
STEP_FLOP_LEVELS = (
    (1.5, 0, 0), (3.6, 1, 0), (4.85, 0, 1), (6.1, 0, 0), (9.0, 1, 0),
    (9.65, 1, 1), (10.8, 0, 0), (12.3, 1, 0), (13.6, 0, 1),
)


def step_flop_figures(waves, vdd):
    time, qa, qb = waves["time"], waves["v(qa)"], waves["v(qb)"]
    middle, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd

    def at(name, level, edge, number=1):
        return crossing(time, waves[name], level, edge, number, name=name)

    # clock to output, edge 2 for A and edge 3 for B
    a_rise = at("v(qa)", middle, "rise") - at("v(clk)", middle, "rise", 3)
    b_rise = at("v(qb)", middle, "rise") - at("v(clk)", middle, "rise", 4)
    a_fall = at("v(qa)", middle, "fall") - at("v(clk)", middle, "rise", 4)
    b_fall = at("v(qb)", middle, "fall") - at("v(clk)", middle, "rise", 5)
    a_rise_edge = at("v(qa)", high, "rise") - at("v(qa)", low, "rise")
    a_fall_edge = at("v(qa)", low, "fall") - at("v(qa)", high, "fall")

    reset = at("v(reset_n)", middle, "fall")
    a_reset = at("v(qa)", middle, "fall", 2) - reset
    b_reset = at("v(qb)", middle, "fall", 2) - reset

    clock_edge = at("v(clk)", middle, "rise", 3)
    launch_edge = at("v(launch)", middle, "rise")
    q_clk = integral(time, waves["i(vclk_sense)"], clock_edge - 100e-12, clock_edge + 300e-12)
    q_launch = integral(time, waves["i(vlaunch_sense)"], launch_edge - 100e-12, launch_edge + 300e-12)

    errors = 0
    for when, level_a, level_b in STEP_FLOP_LEVELS:
        for wave, level in ((qa, level_a), (qb, level_b)):
            value = value_at(time, wave, when * 1e-9)
            errors += int(value > middle) if level == 0 else int(value < middle)

    return {
        "tcq_a_rise_ps": a_rise * 1e12,
        "tcq_b_rise_ps": b_rise * 1e12,
        "tcq_a_fall_ps": a_fall * 1e12,
        "tcq_b_fall_ps": b_fall * 1e12,
        "tcq_mismatch_ps": max(abs(a_rise - b_rise), abs(a_fall - b_fall)) * 1e12,
        "q_rise_ps": a_rise_edge * 1e12,
        "q_fall_ps": a_fall_edge * 1e12,
        "treset_a_ps": a_reset * 1e12,
        "treset_b_ps": b_reset * 1e12,
        "cin_clk_ff": q_clk / vdd * 1e15,
        "cin_d_ff": q_launch / vdd * 1e15,
        "level_errors": errors,
    }


# Divider

def worse(value, worst, target):
    """The value further from target, the earlier one on a tie, sign kept."""
    return value if abs(value - target) > abs(worst - target) else worst


def strobe(time, wave, level, start, period, name):
    """Rise, fall, and index of the reference edge that a strobe from start spans."""
    rise = crossing(time, wave, level, "rise", 1, start, name)
    fall = crossing(time, wave, level, "fall", 1, rise, name)
    index = math.ceil((rise - start) / period)
    edge = start + index * period
    if edge + period < fall or edge > fall:
        raise MeasureError(f"{name} from {rise * 1e9:.4f} to {fall * 1e9:.4f} ns does not span "
                           f"the reference edge at {edge * 1e9:.4f} ns")
    return rise, fall, index, edge


def div8_figures(runs, vdd):
    """Worst over both power-up states and two divider cycles of each."""
    half = vdd / 2
    ratio_worst, launch_worst, sample_worst, flop_worst = 8, 2, 3, 2
    launch_setup = launch_hold = sample_setup = sample_hold = math.inf
    width_error = clk_to_out_max = power_max = cin_max = 0.0
    for waves in runs:
        time = waves["time"]

        def rise(name, number, start=None):
            return crossing(time, waves[name], half, "rise", number, start, name)

        # reference period from the clk net itself
        first, last = rise("v(ref)", 4), rise("v(ref)", 12)
        period = (last - first) / 8
        charge = integral(time, waves["i(vimc)"], last - 200e-12, last + 300e-12)
        cin_max = max(cin_max, charge / vdd)

        # two divider cycles after start-up
        for cycle in (3, 4):
            start, stop = rise("v(clk_div)", cycle), rise("v(clk_div)", cycle + 1)
            ratio_worst = worse((stop - start) / period, ratio_worst, 8)

            # index 0 is the last rising clk edge before clk_div rises
            zero = first + math.floor((start - first) / period) * period
            clk_to_out = start - zero
            if clk_to_out > period:
                raise MeasureError(f"clk_div rises {clk_to_out * 1e12:.1f} ps after its clk edge, "
                                   "more than a period")
            clk_to_out_max = max(clk_to_out_max, clk_to_out)

            rise_time, fall_time, index, edge = strobe(time, waves["v(launch)"], half, zero, period,
                                                      "v(launch)")
            launch_worst = worse(index, launch_worst, 2)
            launch_setup = min(launch_setup, edge - rise_time)
            launch_hold = min(launch_hold, fall_time - edge)
            width_error = max(width_error, abs(fall_time - rise_time - period))

            rise_time, fall_time, index, edge = strobe(time, waves["v(sample)"], half, zero, period,
                                                      "v(sample)")
            sample_worst = worse(index, sample_worst, 3)
            sample_setup = min(sample_setup, edge - rise_time)
            sample_hold = min(sample_hold, fall_time - edge)
            width_error = max(width_error, abs(fall_time - rise_time - period))

            # step flop A fires on the edge that launch spans
            flop = rise("v(flop_a)", 1, zero)
            flop_worst = worse(math.floor((flop - zero) / period), flop_worst, 2)

            power = -average(time, waves["i(vdiv)"], start, stop) * vdd
            power_max = max(power_max, power)

    return {
        "divide_ratio": ratio_worst,
        "launch_edge_index": launch_worst,
        "sample_edge_index": sample_worst,
        "step_flop_edge_index": flop_worst,
        "launch_setup_ps": launch_setup * 1e12,
        "launch_hold_ps": launch_hold * 1e12,
        "sample_setup_ps": sample_setup * 1e12,
        "sample_hold_ps": sample_hold * 1e12,
        "strobe_width_error_ps": width_error * 1e12,
        "clk_to_out_ps": clk_to_out_max * 1e12,
        "div8_power_uw": power_max * 1e6,
        "cin_clk_ff": cin_max * 1e15,
    }


# Detector

# the deck sweeps one skew step a controller cycle over 81 cycles
PD_CYCLES = 81


def extreme(time, wave, start, stop, pick):
    """Largest (pick=max) or smallest sample between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns outside the waveform")
    inside = (time >= start) & (time <= stop)
    return float(pick(wave[inside]))


def pd_decision(high, low, half, supply):
    """Decision, lost hold and droop of one controller cycle, from early's extremes over it."""
    if high > half and low > half:
        return 1, 0, supply - low
    return 0, int(high > half and low < half), high


def pd_offset(skews, decisions, late):
    """Offset, window and step of a sweep of skews that must read 0 and then 1.

    The offset is the mid-point between the last 0 and the first 1. An SA still
    unresolved when clk falls is precharged and leaves the latch with its old value,
    so the window spans every decision that resolves after the clk pulse or lies out
    of order, plus one step."""
    count = len(skews)
    if count < 2 or len(decisions) != count or len(late) != count:
        raise MeasureError("a sweep needs two or more skews with one decision and one late flag each")
    highs = [index for index, decision in enumerate(decisions) if decision == 1]
    lows = [index for index, decision in enumerate(decisions) if decision == 0]
    first_high = highs[0] if highs else count
    last_low = lows[-1] if lows else -1
    if first_high < 1 or first_high > count - 1 or last_low < 0:
        raise MeasureError(f"the sweep does not go from 0 to 1: {list(decisions)}")
    step = (skews[-1] - skews[0]) / (count - 1)
    spanned = [skews[index] for index in range(count)
               if first_high <= index <= last_low or late[index]]
    window = max(spanned) - min(spanned) + step if spanned else step
    return (skews[first_high] + skews[first_high - 1]) / 2, window, step


def pd_figures(sweep, toggle, vdd):
    """Sweep figures, and clk-to-early from the run where early toggles on every decision."""
    time, p0, l4, early = sweep["time"], sweep["v(p0)"], sweep["v(l4)"], sweep["v(early)"]
    half = vdd / 2
    separation = np.abs(sweep["v(xdut.outp)"] - sweep["v(xdut.outn)"])

    # input capacitance, from the charge of one rising edge
    clock_edge = crossing(time, p0, half, "rise", 1, name="v(p0)")
    q_clk = integral(time, sweep["i(vimc)"], clock_edge - 200e-12, clock_edge + 300e-12)
    data_edge = crossing(time, l4, half, "rise", 1, clock_edge + 5 * PERIOD, "v(l4)")
    q_data = integral(time, sweep["i(vimd)"], data_edge - 200e-12, data_edge + 300e-12)

    # tap edge and supply
    tap_rise = (crossing(time, l4, 0.9 * vdd, "rise", 2, name="v(l4)")
                - crossing(time, l4, 0.1 * vdd, "rise", 2, name="v(l4)"))
    detector = average(time, sweep["i(vpd)"], clock_edge + 10e-9, clock_edge + 50e-9)
    dummy = average(time, sweep["i(vdummy)"], clock_edge + 10e-9, clock_edge + 50e-9)

    # one decision per controller cycle
    skews, decisions, late = [], [], []
    resolve_max = hold_droop = 0.0
    hold_errors = 0
    for cycle in range(PD_CYCLES):
        clock_rise = crossing(time, p0, half, "rise", cycle + 1, name="v(p0)")
        clock_fall = crossing(time, p0, half, "fall", 1, clock_rise, "v(p0)")
        data_rise = crossing(time, l4, half, "rise", 1, clock_rise - 600e-12, "v(l4)")
        high = extreme(time, early, clock_rise + 1e-9, clock_rise + 9e-9, np.max)
        low = extreme(time, early, clock_rise + 1e-9, clock_rise + 9e-9, np.min)
        resolved = crossing(time, separation, half, "rise", 1, clock_rise, "output separation")
        skews.append(clock_rise - data_rise)
        resolve_max = max(resolve_max, resolved - clock_rise)
        late.append(resolved > clock_fall)
        decision, lost, droop = pd_decision(high, low, half, vdd)
        decisions.append(decision)
        hold_errors += lost
        hold_droop = max(hold_droop, droop)
    offset, window, _ = pd_offset(skews, decisions, late)

    # clk-to-early, rising and falling early in turn
    time, p0, early = toggle["time"], toggle["v(p0)"], toggle["v(early)"]
    rise_max = fall_max = 0.0
    for edge in range(2, 8):
        clock_rise = crossing(time, p0, half, "rise", edge, name="v(p0)")
        switch = crossing(time, early, half, "cross", 1, clock_rise, "v(early)")
        delay = switch - clock_rise
        if value_at(time, early, switch + 200e-12) > half:
            rise_max = max(rise_max, delay)
        else:
            fall_max = max(fall_max, delay)
    if rise_max == 0 or fall_max == 0:
        raise MeasureError("early did not both rise and fall in the clk-to-early run")

    return {
        "offset_ps": offset * 1e12,
        "window_ps": window * 1e12,
        "skew_min_ps": skews[0] * 1e12,
        "skew_max_ps": skews[-1] * 1e12,
        "resolve_max_ps": resolve_max * 1e12,
        "hold_errors": hold_errors,
        "hold_droop_mv": hold_droop * 1e3,
        "cin_clk_ff": q_clk / vdd * 1e15,
        "cin_d_ff": q_data / vdd * 1e15,
        "tap_rise_ps": tap_rise * 1e12,
        "pd_power_uw": -detector * vdd * 1e6,
        "pd_power_every_cycle_uw": -dummy * vdd * 1e6,
        "clk_to_early_rise_ps": rise_max * 1e12,
        "clk_to_early_fall_ps": fall_max * 1e12,
    }


# Post script

def show(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.8g}")


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None

    if bench == "rx":
        waves = read_waves(folder / "rx_waves.txt",
                           ["v(clk_in)", "v(ref)", "i(vclk_sense)", "i(vref_sense)", "i(vsupply)"])
        show(rx_figures(waves, vdd))
    elif bench == "tap_buffer":
        names = ["v(in)", "v(out)", "i(vin_sense)", "i(vsupply)"]
        runs = [read_waves(folder / f"tap_buffer_{run}.txt", names) for run in ("nominal", "up", "down")]
        show(tap_buffer_figures(*runs, vdd))
    elif bench == "step_flop":
        waves = read_waves(folder / "step_flop_waves.txt",
                           ["v(clk)", "v(qa)", "v(qb)", "v(reset_n)", "v(launch)",
                            "i(vclk_sense)", "i(vlaunch_sense)"])
        show(step_flop_figures(waves, vdd))
    elif bench == "div8":
        names = ["v(ref)", "v(clk_div)", "v(launch)", "v(sample)", "v(flop_a)", "i(vimc)", "i(vdiv)"]
        show(div8_figures([read_waves(folder / f"div8_state{state}.txt", names) for state in (0, 1)], vdd))
    elif bench == "pd":
        sweep = read_waves(folder / "pd_sweep.txt",
                           ["v(p0)", "v(l4)", "v(early)", "v(xdut.outp)", "v(xdut.outn)",
                            "i(vimc)", "i(vimd)", "i(vpd)", "i(vdummy)"])
        toggle = read_waves(folder / "pd_toggle.txt", ["v(p0)", "v(early)"])
        show(pd_figures(sweep, toggle, vdd))
    else:
        raise MeasureError(f"unknown bench {bench}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise MeasureError("usage: block_measure.py BENCH")
        main(sys.argv[1])
    except MeasureError as error:
        print(f"block measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
