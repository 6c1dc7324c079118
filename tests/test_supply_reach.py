"""Tests of the supply bench's ISF grid, ripple frequencies and worst figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import supply  # noqa: E402


@pytest.fixture
def reference_800():
    supply.use_reference(800)
    yield
    supply.use_reference(800)


# ISF on the whole cycle

def test_whole_cycle_places_shifts_and_zeros(reference_800):
    offsets = (np.arange(125) + 0.5) * supply.PULSE_STEP
    measured = offsets[[3, 40, 7]]
    taus = measured + 1e-12
    shifts = np.array([2e-15, -3e-15, 5e-15])
    tau, values = supply.whole_cycle(offsets, measured, taus, shifts)
    assert tau == pytest.approx(offsets + 1e-12, abs=1e-18)
    assert values[3] == pytest.approx(2e-15 / supply.PULSE_AREA)
    assert values[7] == pytest.approx(5e-15 / supply.PULSE_AREA)
    assert values[40] == pytest.approx(-3e-15 / supply.PULSE_AREA)
    assert np.count_nonzero(values) == 3


@pytest.mark.parametrize("measured", [[35e-12, 35e-12], [1255e-12]])
def test_whole_cycle_refuses_offsets_off_the_grid(reference_800, measured):
    offsets = (np.arange(125) + 0.5) * supply.PULSE_STEP
    with pytest.raises(supply.BenchError):
        supply.whole_cycle(offsets, measured, measured, np.zeros(len(measured)))


def test_spread_evenly_keeps_both_ends():
    values = np.arange(30)
    chosen = supply.spread_evenly(values, 4)
    assert chosen.tolist() == [0, 10, 19, 29]
    with pytest.raises(supply.BenchError):
        supply.spread_evenly(values, 31)


# Ripple frequencies

def two_lobes(separation):
    """A positive and a negative lobe, so that the gain peaks at 1 / (2 separation)."""
    tau = (np.arange(125) + 0.5) * 10e-12
    values = np.zeros(tau.size)
    values[20] = 1.0
    values[20 + round(separation / 10e-12)] = -0.5
    return tau, values


def test_middle_frequency_at_the_gain_peak(reference_800):
    tau, values = two_lobes(1e-9)
    low, middle, high = supply.ripple_frequencies(tau, values)
    assert (low, high) == (10e6, 1000e6)
    assert middle == pytest.approx(500e6, abs=2e6)


def test_middle_frequency_keeps_a_short_window(reference_800):
    # gain peaks at 800 MHz, where the edge sequence aliases to a slow drift
    tau, values = two_lobes(0.625e-9)
    _, middle, _ = supply.ripple_frequencies(tau, values)
    assert supply.ripple_window(middle) <= supply.MIDDLE_WINDOW_LIMIT
    assert 770e6 < middle < 830e6
    assert abs(middle - 800e6) > 9e6


def test_ripple_window_follows_the_reference():
    supply.use_reference(667)
    assert supply.ripple_window(10e6) == math.ceil(0.5 / (10e6 * supply.PERIOD)) + 4
    supply.use_reference(800)
    assert supply.ripple_window(10e6) == 44
    assert supply.ripple_window(1000e6) == supply.RIPPLE_MIN_CYCLES


# Judged figures

@pytest.mark.parametrize("order", [(667, 800), (800, 667)])
def test_worst_figures_take_the_larger_in_both_orders(order):
    given = {667: {"jitter_pp_ps": 12e-12, "isf_error_pct": 3.0},
             800: {"jitter_pp_ps": 10e-12, "isf_error_pct": 7.5}}
    figures = {mhz: given[mhz] for mhz in order}
    worst = supply.worst_figures(figures)
    assert worst["jitter_pp_ps"] == pytest.approx(12e-12)
    assert worst["isf_error_pct"] == pytest.approx(7.5)


@pytest.mark.parametrize("figures", [
    {},
    {667: {"jitter_pp_ps": 1e-12}, 800: {"ripple_pp_ps": 1e-12}},
    {667: {"jitter_pp_ps": float("nan")}, 800: {"jitter_pp_ps": 1e-12}},
])
def test_worst_figures_refuse_missing_values(figures):
    with pytest.raises((supply.BenchError, supply.isf.IsfError)):
        supply.worst_figures(figures)


# Code drivers

CASES = Path(__file__).resolve().parent / "cases" / "supply"


def test_inverted_levels():
    supply.VDD = 1.8
    assert supply.inverted("dc 1.8") == "dc 0.0"
    assert supply.inverted("dc 0") == "dc 1.8"
    assert supply.inverted("pwl(0.0 0 1e-9 0 1.05e-9 1.8)") == "pwl(0.0 1.8 1e-9 1.8 1.05e-9 0.0)"


def test_code_groups_follow_the_levels():
    supply.VDD = 1.8
    codes = supply.fixed_codes(3, 40)
    fine = supply.code_groups(codes, "f", 127)
    assert [len(members) for _, members in fine] == [40, 87]
    assert fine[0][0] == "dc 1.8" and fine[0][1][-1] == 39
    coarse = supply.code_groups(codes, "c", 15)
    assert [len(members) for _, members in coarse] == [3, 12]


def test_widened_scales_every_device():
    lines = supply.widened(CASES / "code_driver.spice", "code_driver", 40)
    assert lines[0] == ".subckt code_driver_40 in out out_b vdd vss"
    assert lines[-1] == ".ends code_driver_40"
    pfet = lines[1].split()
    assert "w=40" in pfet and "ad=11.6" in pfet and "pd=103.2" in pfet and "nf=40" in pfet
    assert "l=0.15" in pfet
    assert "w=26" in lines[2].split()
    assert len(lines) == 4


@pytest.mark.parametrize("name", ["code_driver_garbled.spice", "missing.spice"])
def test_widened_refuses_bad_netlists(name):
    with pytest.raises(supply.BenchError):
        supply.widened(CASES / name, "code_driver", 2)


def bank(path, units=127, pair=lambda index: (f"f{index}", f"fb{index}")):
    ports = " ".join([f"f{index}" for index in range(127)] + [f"fb{index}" for index in range(127)])
    lines = [f".subckt fine_bank node {ports} vdd vss"]
    lines += [f"X{index} node {' '.join(pair(index))} vdd vss fine_unit" for index in range(units)]
    lines += ["Cwire node vss 25f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lumped_bank_has_one_unit_a_group(tmp_path):
    supply.VDD = 1.8
    groups = supply.code_groups(supply.fixed_codes(0, 40), "f", 127)
    lines = supply.lumped_bank(bank(tmp_path / "bank.spice"), groups)
    assert lines[1] == "X0 node f0 fb0 vdd vss fine_unit_40"
    assert lines[2] == "X1 node f40 fb40 vdd vss fine_unit_87"
    assert lines[3] == "Cwire node vss 25f"
    assert len(lines) == 5


@pytest.mark.parametrize("units, pair", [
    (126, lambda index: (f"f{index}", f"fb{index}")),
    (127, lambda index: (f"f{index}", f"fb{(index + 1) % 127}")),
])
def test_lumped_bank_refuses_other_banks(tmp_path, units, pair):
    supply.VDD = 1.8
    groups = supply.code_groups(supply.fixed_codes(0, 40), "f", 127)
    with pytest.raises(supply.BenchError):
        supply.lumped_bank(bank(tmp_path / "bank.spice", units, pair), groups)
