"""Tests of the supply ISF extraction, Fourier table and ripple lookup."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import isf  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.25e-9
RIPPLE = 0.02


def rectangle(height, start, width, step=10e-12):
    tau = np.arange(-PERIOD, PERIOD, step) + step / 2
    values = np.where((tau >= start) & (tau < start + width), height, 0.0)
    return tau, values


def rectangle_gain(height, width, frequency):
    return abs(height * math.sin(math.pi * frequency * width) / (math.pi * frequency))


# Waveforms and edges

def test_tap_file_gives_known_delays():
    time, (ref, reference_tap, quarter_tap) = isf.read_columns(CASES / "isf_taps.txt", 3)
    anchors = isf.periodic_grid(isf.rising_edges(time, ref, 0.9), PERIOD)
    edges, delays = isf.edge_delays(anchors, isf.rising_edges(time, reference_tap, 0.9),
                                    isf.rising_edges(time, quarter_tap, 0.9), PERIOD)
    assert np.allclose(edges, 125e-12 + PERIOD * np.arange(3), atol=1e-15)
    assert np.allclose(delays, 300e-12, atol=1e-15)


def test_swapped_taps_are_refused():
    time, (ref, reference_tap, quarter_tap) = isf.read_columns(CASES / "isf_taps.txt", 3)
    anchors = isf.periodic_grid(isf.rising_edges(time, ref, 0.9), PERIOD)
    with pytest.raises(isf.IsfError):
        isf.edge_delays(anchors, isf.rising_edges(time, quarter_tap, 0.9),
                        isf.rising_edges(time, reference_tap, 0.9), PERIOD)


def test_falling_edges_are_not_counted():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([1.8, 0.0, 1.8, 0.0, 1.8])
    assert np.allclose(isf.rising_edges(time, signal, 0.9), [1.5, 3.5])


@pytest.mark.parametrize("name", ["isf_taps_garbled.txt", "isf_taps_two_signals.txt", "no_such_file.txt"])
def test_bad_files_fail(name):
    with pytest.raises(isf.IsfError):
        isf.read_columns(CASES / name, 3)


def test_non_numbers_fail():
    with pytest.raises(isf.IsfError):
        isf.rising_edges([0.0, 1.0, 2.0], [0.0, float("nan"), 1.8], 0.9)
    with pytest.raises(isf.IsfError):
        isf.rising_edges([0.0, 2.0, 1.0], [0.0, 1.0, 1.8], 0.9)


def test_irregular_anchors_fail():
    with pytest.raises(isf.IsfError):
        isf.periodic_grid([0.0, PERIOD, 2.6 * PERIOD], PERIOD)


# Pulses to ISF

def test_pulse_shift_sign_and_placement():
    anchors = PERIOD * np.arange(8)
    delays = np.full(8, 300e-12)
    delays[3] += 0.5e-12
    delays[4] -= 0.1e-12
    taus, shifts = isf.pulse_shifts(anchors, delays, [3 * PERIOD + 200e-12], 300e-12)
    assert np.allclose(taus, [200e-12])
    assert np.allclose(shifts, [[0.5e-12, -0.1e-12]])
    grid, values = isf.one_cycle_isf(taus, shifts[:, 0], 0.05 * 20e-12)
    assert np.allclose(grid, [200e-12])
    assert np.allclose(values, [0.5])


def test_one_cycle_isf_sorts_by_tau():
    grid, values = isf.one_cycle_isf([300e-12, 100e-12], [-2e-12, 1e-12], 1e-12)
    assert np.allclose(grid, [100e-12, 300e-12])
    assert np.allclose(values, [1.0, -2.0])
    with pytest.raises(isf.IsfError):
        isf.one_cycle_isf([100e-12, 200e-12], [1e-12], 1e-12)


def test_pulses_too_close_fail():
    anchors = PERIOD * np.arange(8)
    with pytest.raises(isf.IsfError):
        isf.pulse_shifts(anchors, np.zeros(8), [2 * PERIOD + 1e-12, 3 * PERIOD + 1e-12], 0.0)
    with pytest.raises(isf.IsfError):
        isf.pulse_shifts(anchors, np.zeros(8), [2 * PERIOD + 1e-12, 2 * PERIOD + 9e-12], 0.0,
                         spacing=1)


def test_one_cycle_spacing_keeps_each_edge():
    anchors = PERIOD * np.arange(8)
    delays = 1e-12 * np.arange(8)
    taus, shifts = isf.pulse_shifts(anchors, delays, [2 * PERIOD + 5e-12, 3 * PERIOD + 15e-12],
                                    0.0, spacing=1)
    assert np.allclose(taus, [5e-12, 15e-12])
    assert np.allclose(shifts[:, 0], [2e-12, 3e-12])


def test_interleave_spreads_both_lists():
    merged = isf.interleave(["a1", "a2", "a3", "a4"], ["b1", "b2"])
    assert merged == ["a1", "b1", "a2", "a3", "b2", "a4"]
    assert isf.interleave(["b1", "b2"], ["a1", "a2", "a3", "a4"]) == ["a1", "b1", "a2", "a3", "b2", "a4"]


def test_drift_from_idle_pulses():
    count = 60
    drift = np.linspace(0.0, 8e-15, count)
    idle = np.arange(count) % 3 == 2
    own = np.where(idle, 0.0, -1.2e-12)
    corrected, estimate = isf.drift_from_idle(own + drift, idle)
    assert np.allclose(estimate, drift, atol=4e-16)
    assert np.allclose(corrected, own, atol=4e-16)


def test_drift_needs_enough_idle_pulses():
    with pytest.raises(isf.IsfError):
        isf.drift_from_idle(np.zeros(20), np.arange(20) < 4)
    with pytest.raises(isf.IsfError):
        isf.drift_from_idle(np.zeros(20), np.ones(19, dtype=bool))


def test_baseline_needs_quiet_edges():
    anchors = PERIOD * np.arange(8)
    with pytest.raises(isf.IsfError):
        isf.baseline(anchors, np.zeros(8), 0.0, 1.5 * PERIOD, 4)
    value, spread = isf.baseline(anchors, np.array([1, 3, 5, 7, 0, 0, 0, 0.0]), 0.0, 4 * PERIOD, 4)
    assert value == 4.0 and spread == 6.0


# Fourier table and jitter

def test_rectangle_gain_matches_closed_form():
    tau, values = rectangle(-0.5, 250e-12, 600e-12)
    for frequency in (10e6, 333e6, 1e9):
        gain = isf.transfer(tau, values, [frequency])[0]
        assert abs(gain) == pytest.approx(rectangle_gain(0.5, 600e-12, frequency), rel=1e-3)


def test_rectangle_jitter_at_low_frequency():
    # -0.5 /V over 600 ps is -300 ps/V, so 20 mV peak gives 12 ps peak to peak
    tau, values = rectangle(-0.5, 250e-12, 600e-12)
    pp, frequency = isf.worst_jitter(tau, values, RIPPLE, PERIOD, [10e6, 500e6, 1e9])
    assert pp == pytest.approx(12e-12, rel=0.01)
    assert frequency == 10e6


def test_sequence_aliases_against_reference():
    gain = 300e-12
    assert isf.sequence_pp(gain, 800e6, RIPPLE, PERIOD) == pytest.approx(0.0, abs=1e-18)
    assert isf.sequence_pp(gain, 400e6, RIPPLE, PERIOD) == pytest.approx(12e-12, rel=1e-3)
    assert isf.sequence_pp(gain, 1e9, RIPPLE, PERIOD) == pytest.approx(12e-12, rel=1e-3)


def test_lookup_agrees_with_convolution():
    tau, values = rectangle(-0.5, 250e-12, 600e-12)
    frequency = 130e6
    edges = PERIOD * np.arange(400)
    shifts = isf.predicted_shifts(tau, values, edges,
                                  lambda time: RIPPLE * np.sin(2 * math.pi * frequency * time))
    gain = isf.transfer(tau, values, [frequency])[0]
    assert np.ptp(shifts) == pytest.approx(isf.sequence_pp(gain, frequency, RIPPLE, PERIOD, 400), rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_frequency_in_both_orders(order):
    # the wider rectangle has its first null near 1.67 GHz, so 10 MHz is worst
    tau, values = rectangle(-0.5, 250e-12, 600e-12)
    frequencies = [10e6, 900e6][::order]
    pp, frequency = isf.worst_jitter(tau, values, RIPPLE, PERIOD, frequencies)
    assert frequency == 10e6
    assert pp == pytest.approx(12e-12, rel=0.01)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_pick_worst_both_orders(values):
    assert values[isf.pick_worst(values)] == 3.0


def test_pick_worst_refuses_missing_values():
    with pytest.raises(isf.IsfError):
        isf.pick_worst([])
    with pytest.raises(isf.IsfError):
        isf.pick_worst([1.0, float("nan")])


def test_non_uniform_isf_grid_fails():
    with pytest.raises(isf.IsfError):
        isf.transfer([0.0, 10e-12, 25e-12], [1.0, 1.0, 1.0], [1e8])


def test_percent_error_refuses_zero_measurement():
    assert isf.percent_error(10e-12, 11e-12) == pytest.approx(10.0)
    with pytest.raises(isf.IsfError):
        isf.percent_error(0.0, 1e-12)


# Plot input

def test_plot_refuses_garbled_run(tmp_path):
    (tmp_path / "isf_together.csv").write_text("tau_s,isf_per_volt\n5e-12,zero\n")
    with pytest.raises(isf.IsfError):
        isf.plot(tmp_path, tmp_path / "isf.png")
    with pytest.raises(isf.IsfError):
        isf.plot(tmp_path / "missing", tmp_path / "isf.png")
