import functools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import block_measure  # noqa: E402
from block_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "block"
VDD = 1.8
PERIOD = 1.25e-9
STEP = 1e-12


def grid(stop):
    return np.arange(0.0, stop + STEP / 2, STEP)


def clock(time, first_rise, rise_delay=0.0, fall_delay=0.0, rise_ramp=50e-12, fall_ramp=50e-12):
    """Clock whose rising mid-points fall at first_rise + k T + rise_delay, high for 625 ps."""
    points = [(0.0, 0.0)]
    cycle = 0
    while first_rise + cycle * PERIOD < time[-1]:
        rise = first_rise + cycle * PERIOD + rise_delay
        fall = first_rise + cycle * PERIOD + 625e-12 + fall_delay
        points += [(rise - rise_ramp / 2, 0.0), (rise + rise_ramp / 2, VDD),
                   (fall - fall_ramp / 2, VDD), (fall + fall_ramp / 2, 0.0)]
        cycle += 1
    return pwl(time, points)


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def pulses(time, spans):
    """Sum of rectangles (start, stop, amps)."""
    wave = np.zeros_like(time)
    for start, stop, amps in spans:
        wave[(time >= start) & (time < stop)] += amps
    return wave


# Waveform reader and primitives

@pytest.mark.parametrize("name", ["waves_nan.txt", "waves_garbled.txt", "waves_short_row.txt",
                                  "waves_backwards.txt", "waves_no_ref.txt", "waves_no_header.txt",
                                  "no_such_file.txt"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(MeasureError):
        block_measure.read_waves(CASES / name, ["v(clk_in)", "v(ref)"])


def test_crossings_by_edge_and_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.8, 0.0, 1.8, 0.0])
    assert block_measure.crossings(time, wave, 0.9, "rise") == pytest.approx([0.5, 2.5])
    assert block_measure.crossings(time, wave, 0.9, "fall") == pytest.approx([1.5, 3.5])
    assert block_measure.crossings(time, wave, 0.9, "cross") == pytest.approx([0.5, 1.5, 2.5, 3.5])
    assert block_measure.crossing(time, wave, 0.9, "fall", 1, start=2.0) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        block_measure.crossing(time, wave, 0.9, "rise", 3)


def test_integral_and_average_interpolate_their_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0])
    assert block_measure.integral(time, wave, 0.5, 2.5) == pytest.approx(0.75 + 2.0 + 0.75)
    assert block_measure.average(time, wave, 1.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        block_measure.integral(time, wave, 1.0, 4.0)


# Receiver

def rx_waves():
    time = grid(5e-9)
    edge = 0.525e-9 + 2 * PERIOD
    return {
        "time": time,
        "v(clk_in)": clock(time, 0.525e-9),
        "v(ref)": clock(time, 0.525e-9, rise_delay=100e-12, fall_delay=90e-12,
                        rise_ramp=60e-12, fall_ramp=50e-12),
        # charge outside the window around the third edge must not count
        "i(vclk_sense)": pulses(time, [(edge - 50e-12, edge + 150e-12, 10e-6),
                                       (edge - PERIOD, edge - PERIOD + 100e-12, 50e-6),
                                       (edge + 500e-12, edge + 600e-12, 50e-6)]),
        "i(vref_sense)": pulses(time, [(edge - 50e-12, edge + 150e-12, 20e-6)]),
        "i(vsupply)": pulses(time, [(0.0, 5e-9, -100e-6), (0.0, 1e-9, -1e-3)]),
    }


def test_rx_known_answer():
    figures = block_measure.rx_figures(rx_waves(), VDD)
    assert figures["tpd_rise_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["tpd_fall_ps"] == pytest.approx(90.0, abs=0.01)
    assert figures["tpd_ps"] == pytest.approx(95.0, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(36.0, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(615 / 1250 * 100, abs=0.01)
    assert figures["cin_ff"] == pytest.approx(2e-15 / VDD * 1e15, rel=0.01)
    assert figures["ref_load_ff"] == pytest.approx(4e-15 / VDD * 1e15, rel=0.01)
    assert figures["power_uw"] == pytest.approx(180.0, rel=0.001)


def test_rx_needs_a_third_edge():
    waves = rx_waves()
    short = {name: wave[waves["time"] < 2.9e-9] for name, wave in waves.items()}
    with pytest.raises(MeasureError):
        block_measure.rx_figures(short, VDD)


# Tap buffer

def tap_waves(rise_delay, fall_delay):
    time = grid(5e-9)
    edge = 0.525e-9 + 2 * PERIOD
    return {
        "time": time,
        "v(in)": clock(time, 0.525e-9),
        "v(out)": clock(time, 0.525e-9, rise_delay=rise_delay, fall_delay=fall_delay,
                        rise_ramp=80e-12, fall_ramp=70e-12),
        "i(vin_sense)": pulses(time, [(edge - 50e-12, edge + 50e-12, 18e-6)]),
        "i(vsupply)": pulses(time, [(0.0, 5e-9, -50e-6)]),
    }


def test_tap_buffer_known_answer():
    figures = block_measure.tap_buffer_figures(tap_waves(130e-12, 134e-12), tap_waves(128e-12, 129e-12),
                                               tap_waves(132e-12, 139e-12), VDD)
    assert figures["tpd_rise_ps"] == pytest.approx(130.0, abs=0.01)
    assert figures["tpd_fall_ps"] == pytest.approx(134.0, abs=0.01)
    assert figures["tpd_ps"] == pytest.approx(132.0, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(48.0, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(42.0, abs=0.01)
    assert figures["cin_ff"] == pytest.approx(1.0, rel=0.01)
    assert figures["power_uw"] == pytest.approx(90.0, rel=0.001)
    # up less down over 50 mV
    assert figures["slope_rise_ps_per_v"] == pytest.approx(-80.0, abs=0.1)
    assert figures["slope_fall_ps_per_v"] == pytest.approx(-200.0, abs=0.1)


def test_tap_buffer_slope_sign_follows_the_runs():
    figures = block_measure.tap_buffer_figures(tap_waves(130e-12, 134e-12), tap_waves(132e-12, 139e-12),
                                               tap_waves(128e-12, 129e-12), VDD)
    assert figures["slope_rise_ps_per_v"] == pytest.approx(80.0, abs=0.1)
    assert figures["slope_fall_ps_per_v"] == pytest.approx(200.0, abs=0.1)


# Step flops

def step_flop_waves(a_rise=190e-12, b_rise=190.5e-12, a_fall=220e-12, b_fall=221e-12, qb_late_rise=12.8e-9):
    time = grid(14e-9)
    rise = [0.525e-9 + k * PERIOD for k in range(12)]

    def flop(edges, ramps=(80e-12, 70e-12)):
        points, level = [(0.0, 0.0)], 0.0
        for edge in edges:
            ramp = ramps[0] if level == 0.0 else ramps[1]
            points += [(edge - ramp / 2, level), (edge + ramp / 2, VDD - level)]
            level = VDD - level
        return pwl(time, points)

    # A: capture, clear, load before 9 ns, reset at 9.74 ns, load, clear
    qa = flop([rise[2] + a_rise, rise[3] + a_fall, 8.0e-9, 9.74e-9 + 210e-12, 11.5e-9, 13.0e-9])
    qb = flop([rise[3] + b_rise, rise[4] + b_fall, 9.3e-9, 9.74e-9 + 200e-12, qb_late_rise])
    clock_edge, launch_edge = rise[2], 2.44e-9
    return {
        "time": time,
        "v(clk)": clock(time, 0.525e-9),
        "v(qa)": qa,
        "v(qb)": qb,
        "v(reset_n)": pwl(time, [(0.0, 0.0), (1.0e-9, 0.0), (1.1e-9, VDD), (9.7e-9, VDD), (9.78e-9, 0.0),
                                 (10.9e-9, 0.0), (10.98e-9, VDD)]),
        "v(launch)": pwl(time, [(0.0, 0.0), (2.4e-9, 0.0), (2.48e-9, VDD)]),
        "i(vclk_sense)": pulses(time, [(clock_edge - 50e-12, clock_edge + 50e-12, 5e-6)]),
        "i(vlaunch_sense)": pulses(time, [(launch_edge, launch_edge + 100e-12, 10e-6)]),
    }


def test_step_flop_known_answer():
    figures = block_measure.step_flop_figures(step_flop_waves(), VDD)
    assert figures["tcq_a_rise_ps"] == pytest.approx(190.0, abs=0.01)
    assert figures["tcq_b_rise_ps"] == pytest.approx(190.5, abs=0.01)
    assert figures["tcq_a_fall_ps"] == pytest.approx(220.0, abs=0.01)
    assert figures["tcq_b_fall_ps"] == pytest.approx(221.0, abs=0.01)
    assert figures["tcq_mismatch_ps"] == pytest.approx(1.0, abs=0.01)
    assert figures["q_rise_ps"] == pytest.approx(48.0, abs=0.01)
    assert figures["q_fall_ps"] == pytest.approx(42.0, abs=0.01)
    assert figures["treset_a_ps"] == pytest.approx(210.0, abs=0.01)
    assert figures["treset_b_ps"] == pytest.approx(200.0, abs=0.01)
    assert figures["cin_clk_ff"] == pytest.approx(0.5e-15 / VDD * 1e15, rel=0.01)
    assert figures["cin_d_ff"] == pytest.approx(1e-15 / VDD * 1e15, rel=0.01)
    assert figures["level_errors"] == 0


@pytest.mark.parametrize("timing, worst", [
    (dict(a_rise=190e-12, b_rise=191.5e-12, a_fall=220e-12, b_fall=220.2e-12), 1.5),
    (dict(a_rise=190e-12, b_rise=190.2e-12, a_fall=221.5e-12, b_fall=220e-12), 1.5),
    (dict(a_rise=191e-12, b_rise=190e-12, a_fall=220e-12, b_fall=220.5e-12), 1.0),
])
def test_step_flop_mismatch_is_the_larger_magnitude(timing, worst):
    figures = block_measure.step_flop_figures(step_flop_waves(**timing), VDD)
    assert figures["tcq_mismatch_ps"] == pytest.approx(worst, abs=0.01)


def test_step_flop_counts_a_wrong_level():
    # B misses its last load, so it is low at 13.6 ns
    figures = block_measure.step_flop_figures(step_flop_waves(qb_late_rise=13.9e-9), VDD)
    assert figures["level_errors"] == 1


# Post script

def write_waves(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments=" ")


def test_post_script_prints_figures(tmp_path):
    waves = rx_waves()
    waves = {name: waves[name] for name in ["time", "v(clk_in)", "v(ref)", "i(vclk_sense)",
                                            "i(vref_sense)", "i(vsupply)"]}
    write_waves(tmp_path / "rx_waves.txt", waves)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "block_measure.py"), "rx"],
                          capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "tpd_rise_ps = 100" in done.stdout
    assert "power_uw = 180" in done.stdout


@pytest.mark.parametrize("bench", ["rx", "tap_buffer", "step_flop", "div8", "pd", "no_such_bench"])
def test_post_script_fails_without_its_waves(tmp_path, bench):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "block_measure.py"), bench],
                          capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "block measurement failed" in done.stderr


# Divider

def div8_waves(divider_edges, launch=(1.6, 2.55), sample=(2.7, 3.72), power=-50e-6):
    """Waves with clk_div rising 300 ps after the given reference edges, strobes in periods after them."""
    time = grid(80e-9)
    first_rise = 0.3e-9

    def edge(index):
        return first_rise + index * PERIOD

    def pulse_train(starts, stops, ramp=50e-12):
        points = [(0.0, 0.0)]
        for start, stop in zip(starts, stops):
            points += [(start - ramp / 2, 0.0), (start + ramp / 2, VDD),
                       (stop - ramp / 2, VDD), (stop + ramp / 2, 0.0)]
        return pwl(time, points)

    zeros = [edge(index) for index in divider_edges]
    last = edge(11)
    return {
        "time": time,
        "v(ref)": clock(time, first_rise),
        "v(clk_div)": pulse_train([zero + 300e-12 for zero in zeros], [zero + 300e-12 + 4 * PERIOD for zero in zeros]),
        "v(launch)": pulse_train([zero + launch[0] * PERIOD for zero in zeros],
                                 [zero + launch[1] * PERIOD for zero in zeros]),
        "v(sample)": pulse_train([zero + sample[0] * PERIOD for zero in zeros],
                                 [zero + sample[1] * PERIOD for zero in zeros]),
        "v(flop_a)": pulse_train([zero + 2 * PERIOD + 200e-12 for zero in zeros],
                                 [zero + 4 * PERIOD for zero in zeros]),
        "i(vimc)": pulses(time, [(last - 50e-12, last + 50e-12, 10e-6)]),
        "i(vdiv)": pulses(time, [(0.0, 80e-9, power)]),
    }


EVEN = [2, 10, 18, 26, 34, 42]


def test_div8_known_answer():
    figures = block_measure.div8_figures([div8_waves(EVEN), div8_waves(EVEN)], VDD)
    assert figures["divide_ratio"] == pytest.approx(8.0, abs=1e-6)
    assert figures["launch_edge_index"] == 2
    assert figures["sample_edge_index"] == 3
    assert figures["step_flop_edge_index"] == 2
    assert figures["launch_setup_ps"] == pytest.approx(0.4 * 1250, abs=0.01)
    assert figures["launch_hold_ps"] == pytest.approx(0.55 * 1250, abs=0.01)
    assert figures["sample_setup_ps"] == pytest.approx(0.3 * 1250, abs=0.01)
    assert figures["sample_hold_ps"] == pytest.approx(0.72 * 1250, abs=0.01)
    assert figures["strobe_width_error_ps"] == pytest.approx(0.05 * 1250, abs=0.01)
    assert figures["clk_to_out_ps"] == pytest.approx(300.0, abs=0.01)
    assert figures["div8_power_uw"] == pytest.approx(90.0, rel=0.001)
    assert figures["cin_clk_ff"] == pytest.approx(1e-15 / VDD * 1e15, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_div8_worst_ratio_and_index_in_either_state(order):
    # one state divides by 9 once, and its launch strobe spans edge 3
    odd = div8_waves([2, 10, 18, 27, 35, 43], launch=(2.7, 3.55), sample=(2.7, 3.72))
    runs = [div8_waves(EVEN), odd][::order]
    figures = block_measure.div8_figures(runs, VDD)
    assert figures["divide_ratio"] == pytest.approx(9.0, abs=1e-6)
    assert figures["launch_edge_index"] == 3
    assert figures["sample_edge_index"] == 3
    assert figures["launch_setup_ps"] == pytest.approx(0.3 * 1250, abs=0.01)
    assert figures["launch_hold_ps"] == pytest.approx(0.55 * 1250, abs=0.01)
    assert figures["strobe_width_error_ps"] == pytest.approx(0.15 * 1250, abs=0.01)


@pytest.mark.parametrize("values, expected", [([8.05, 7.9], 7.9), ([7.9, 8.05], 7.9), ([8.2, 7.9], 8.2)])
def test_worse_keeps_the_sign(values, expected):
    worst = 8
    for value in values:
        worst = block_measure.worse(value, worst, 8)
    assert worst == expected


def test_div8_strobe_that_spans_no_edge_fails():
    with pytest.raises(MeasureError):
        block_measure.div8_figures([div8_waves(EVEN, launch=(1.2, 1.9)), div8_waves(EVEN)], VDD)


def test_div8_without_enough_divider_edges_fails():
    with pytest.raises(MeasureError):
        block_measure.div8_figures([div8_waves([2, 10, 18]), div8_waves(EVEN)], VDD)


# Detector

PD_STEP = 5e-12


def on_grid(when):
    """Half a step before a grid point, so a rectangle from here holds an exact count of samples."""
    return round(when / PD_STEP) * PD_STEP - PD_STEP / 2


def edges(time, rises, high_time, ramp=40e-12, high=VDD, low=0.0):
    points = [(0.0, low)]
    for rise in rises:
        points += [(rise - ramp / 2, low), (rise + ramp / 2, high),
                   (rise + high_time - ramp / 2, high), (rise + high_time + ramp / 2, low)]
    return pwl(time, points)


@functools.lru_cache
def pd_sweep(threshold_ps=3, late_cycles=(42, 43)):
    """81 cycles with skew -40 to +40 ps; early reads 1 from threshold_ps on."""
    time = np.arange(0.0, 830e-9, PD_STEP)
    data = [10e-9 + cycle * 10e-9 for cycle in range(81)]
    skews = [(-40 + cycle) * 1e-12 for cycle in range(81)]
    clocks = [rise + skew for rise, skew in zip(data, skews)]

    # early holds each decision from 200 ps after its clock edge until the next one
    points = [(0.0, 0.003)]
    for clock_rise, skew in zip(clocks, skews):
        level = 1.79 if skew >= threshold_ps * 1e-12 - 1e-15 else 0.003
        points += [(clock_rise + 180e-12, points[-1][1]), (clock_rise + 220e-12, level)]
    early = pwl(time, points)

    separation = np.zeros_like(time)
    for cycle, clock_rise in enumerate(clocks):
        resolve = 700e-12 if cycle in late_cycles else 300e-12
        separation += edges(time, [clock_rise + resolve], 4e-9, ramp=50e-12)
    first_clock, second_data = on_grid(clocks[0]), on_grid(data[1])
    return {
        "time": time,
        "v(p0)": edges(time, clocks, 600e-12, ramp=50e-12),
        "v(l4)": edges(time, data, 625e-12),
        "v(early)": early,
        "v(xdut.outp)": separation,
        "v(xdut.outn)": np.zeros_like(time),
        "i(vimc)": pulses(time, [(first_clock, first_clock + 100e-12, 10e-6),
                                 (first_clock + 1e-9, first_clock + 1.1e-9, 50e-6)]),
        "i(vimd)": pulses(time, [(second_data, second_data + 100e-12, 5e-6)]),
        "i(vpd)": pulses(time, [(0.0, 830e-9, -20e-6)]),
        "i(vdummy)": pulses(time, [(0.0, 830e-9, -40e-6)]),
    }


def pd_toggle(delays=(220, 240, 230, 250, 225, 245), first="rise"):
    """early switching after clk edges 2 to 7, rising first or falling first."""
    time = np.arange(0.0, 90e-9, PD_STEP)
    clocks = [10e-9 + cycle * 10e-9 for cycle in range(8)]
    levels = [VDD, 0.0] if first == "rise" else [0.0, VDD]
    points = [(0.0, VDD - levels[0])]
    for number, delay in enumerate(delays):
        switch = clocks[number + 1] + delay * 1e-12
        points += [(switch - 20e-12, points[-1][1]), (switch + 20e-12, levels[number % 2])]
    return {"time": time, "v(p0)": edges(time, clocks, 600e-12, ramp=50e-12), "v(early)": pwl(time, points)}


def test_pd_known_answer():
    figures = block_measure.pd_figures(pd_sweep(), pd_toggle(), VDD)
    assert figures["offset_ps"] == pytest.approx(2.5, abs=0.01)
    assert figures["window_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["skew_min_ps"] == pytest.approx(-40.0, abs=0.01)
    assert figures["skew_max_ps"] == pytest.approx(40.0, abs=0.01)
    assert figures["resolve_max_ps"] == pytest.approx(700.0, abs=0.01)
    assert figures["hold_errors"] == 0
    assert figures["hold_droop_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["cin_clk_ff"] == pytest.approx(1e-15 / VDD * 1e15, rel=0.01)
    assert figures["cin_d_ff"] == pytest.approx(0.5e-15 / VDD * 1e15, rel=0.01)
    assert figures["tap_rise_ps"] == pytest.approx(32.0, abs=0.01)
    assert figures["pd_power_uw"] == pytest.approx(36.0, rel=0.001)
    assert figures["pd_power_every_cycle_uw"] == pytest.approx(72.0, rel=0.001)
    assert figures["clk_to_early_rise_ps"] == pytest.approx(230.0, abs=0.01)
    assert figures["clk_to_early_fall_ps"] == pytest.approx(250.0, abs=0.01)


def test_pd_offset_follows_the_threshold():
    figures = block_measure.pd_figures(pd_sweep(threshold_ps=-10, late_cycles=()), pd_toggle(), VDD)
    assert figures["offset_ps"] == pytest.approx(-10.5, abs=0.01)
    assert figures["window_ps"] == pytest.approx(1.0, abs=0.01)
    assert figures["resolve_max_ps"] == pytest.approx(300.0, abs=0.01)


def test_pd_clk_to_early_by_direction():
    figures = block_measure.pd_figures(pd_sweep(), pd_toggle(delays=(260, 200, 255, 210, 250, 205),
                                                             first="fall"), VDD)
    assert figures["clk_to_early_rise_ps"] == pytest.approx(210.0, abs=0.01)
    assert figures["clk_to_early_fall_ps"] == pytest.approx(260.0, abs=0.01)


def test_pd_toggle_in_one_direction_fails():
    toggle = pd_toggle()
    toggle["v(early)"] = np.where(toggle["time"] > 20.1e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        block_measure.pd_figures(pd_sweep(), toggle, VDD)


@pytest.mark.parametrize("high, low, expected", [
    (1.79, 1.70, (1, 0, pytest.approx(0.10))),
    (0.05, 0.01, (0, 0, pytest.approx(0.05))),
    (1.79, 0.01, (0, 1, pytest.approx(1.79))),
])
def test_pd_decision_and_lost_hold(high, low, expected):
    assert block_measure.pd_decision(high, low, 0.9, 1.8) == expected


def test_pd_window_spans_decisions_out_of_order():
    skews = [-2e-12, -1e-12, 0.0, 1e-12, 2e-12, 3e-12]
    offset, window, step = block_measure.pd_offset(skews, [0, 0, 1, 0, 1, 1], [False] * 6)
    assert offset == pytest.approx(-0.5e-12)
    assert window == pytest.approx(2e-12)
    assert step == pytest.approx(1e-12)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 0, 0]])
def test_pd_sweep_without_a_flip_fails(decisions):
    with pytest.raises(MeasureError):
        block_measure.pd_offset([0.0, 1e-12, 2e-12, 3e-12], decisions, [False] * 4)
