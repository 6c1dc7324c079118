import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import isf  # noqa: E402
import supply  # noqa: E402

HEIGHT = supply.PULSE_HEIGHT
PERIOD = 1.25e-9


# Scaling

def test_scaling_known_answer():
    # shifts in ps: the 100 mV row is 10% high at the first point, the 150 mV row exact
    reference = np.array([-2.0e-12, 1.0e-12])
    scaled = np.array([reference * 0.10 / HEIGHT * np.array([1.10, 1.0]),
                       reference * 0.15 / HEIGHT])
    assert supply.scaling_error_pct(scaled, reference, (0.10, 0.15)) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_scaling_takes_the_worst_row_in_either_order(order):
    reference = np.array([-2.0e-12, 1.0e-12])
    rows = [reference * 0.10 / HEIGHT * 1.04, reference * 0.15 / HEIGHT * 0.88]
    heights = [0.10, 0.15]
    error = supply.scaling_error_pct(np.array(rows[::order]), reference, heights[::order])
    assert error == pytest.approx(12.0)


def test_scaling_catches_unscaled_and_inverted_shifts():
    reference = np.array([-2.0e-12, 1.0e-12])
    # shifts that did not grow with the pulse are off by the height ratio
    unscaled = np.array([reference, reference])
    assert supply.scaling_error_pct(unscaled, reference, (0.10, 0.15)) == pytest.approx(100 * (1 - 1 / 3))
    inverted = -np.array([reference * 0.10 / HEIGHT, reference * 0.15 / HEIGHT])
    assert supply.scaling_error_pct(inverted, reference, (0.10, 0.15)) == pytest.approx(200.0)


# Superposition

def test_superposition_known_answer():
    reference = np.array([-4.0e-12, 2.0e-12, 1.0e-12])
    per_stage = np.array([[-1.0e-12, 1.0e-12, 0.2e-12],
                          [-2.0e-12, 0.5e-12, 0.3e-12],
                          [-0.5e-12, 0.3e-12, 0.2e-12],
                          [-0.5e-12, 0.3e-12, 0.2e-12]])
    # sums are -4.0, 2.1 and 0.9 ps
    assert supply.superposition_error_pct(per_stage, reference) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_superposition_worst_point_in_either_order(order):
    reference = np.array([1.0e-12, -3.0e-12])[::order]
    per_stage = np.array([[1.2e-12, -1.5e-12], [0.0, -1.5e-12]])[:, ::order]
    assert supply.superposition_error_pct(per_stage, reference) == pytest.approx(20.0)


def test_superposition_catches_a_stage_with_the_wrong_sign():
    reference = np.array([-3.0e-12])
    per_stage = np.array([[-1.0e-12], [-1.0e-12], [-0.5e-12], [0.5e-12]])
    assert supply.superposition_error_pct(per_stage, reference) == pytest.approx(100 / 3)


# Ripple

def test_ripple_spread_known_answer():
    anchors = PERIOD * np.arange(24)
    delays = 310e-12 + 3e-12 * np.sin(2 * math.pi * anchors / (12 * PERIOD))
    delays[:4] = 400e-12
    spread, keep = supply.ripple_spread(anchors, delays, 4 * PERIOD, 12, "ripple")
    assert spread == pytest.approx(6e-12, rel=0.01)
    assert np.count_nonzero(keep) == 20


def test_ripple_agreement_is_measured_against_the_transistors():
    # ripple_pp_ps and isf_error_pct take the worst run, so the order of the runs must not matter
    simulated, predicted = [6.0e-12, 4.0e-12, 8.0e-12], [6.6e-12, 4.2e-12, 7.0e-12]
    for order in (1, -1):
        errors = [isf.percent_error(s, p) for s, p in zip(simulated[::order], predicted[::order])]
        assert max(simulated[::order]) == 8.0e-12
        assert max(errors) == pytest.approx(12.5)
    assert isf.percent_error(8.0e-12, 7.0e-12) != pytest.approx(isf.percent_error(7.0e-12, 8.0e-12))


# Missing or garbled input

@pytest.mark.parametrize("scaled, reference, heights", [
    ([[1e-12, np.nan], [1e-12, 1e-12]], [1e-12, 1e-12], (0.10, 0.15)),
    ([[1e-12, 1e-12], [1e-12, 1e-12]], [1e-12, 0.0], (0.10, 0.15)),
    ([[1e-12, 1e-12]], [1e-12, 1e-12], (0.10, 0.15)),
    ([[1e-12], [1e-12]], [1e-12, 1e-12], (0.10, 0.15)),
    ([[]], [], (0.10,)),
])
def test_scaling_refuses_garbled_shifts(scaled, reference, heights):
    with pytest.raises(supply.BenchError):
        supply.scaling_error_pct(scaled, reference, heights)


@pytest.mark.parametrize("per_stage, reference", [
    ([[1e-12, 1e-12]], [1e-12]),
    ([[1e-12], [np.inf]], [1e-12]),
    ([1e-12, 1e-12], [1e-12, 1e-12]),
])
def test_superposition_refuses_garbled_shifts(per_stage, reference):
    with pytest.raises(supply.BenchError):
        supply.superposition_error_pct(per_stage, reference)


def test_ripple_spread_refuses_short_or_garbled_runs():
    anchors = PERIOD * np.arange(10)
    with pytest.raises(supply.BenchError):
        supply.ripple_spread(anchors, np.full(10, 300e-12), 4 * PERIOD, 12, "ripple")
    delays = np.full(10, 300e-12)
    delays[6] = np.nan
    with pytest.raises(supply.BenchError):
        supply.ripple_spread(anchors, delays, 0.0, 8, "ripple")
    with pytest.raises(supply.BenchError):
        supply.ripple_spread(anchors, np.full(9, 300e-12), 0.0, 8, "ripple")


# Joined fine banks

BANK = (ROOT / "spice" / "fine_bank.spice").read_text()
UNIT = (ROOT / "spice" / "fine_unit.spice").read_text()
DRIVER = (ROOT / "spice" / "code_driver.spice").read_text()


def group_lines(lines):
    return [line.split() for line in lines if line.startswith("Xgroup")]


def test_joined_bank_known_answer(monkeypatch):
    monkeypatch.setattr(supply, "VDD", 1.8, raising=False)
    # fine 11: units 2 and 7 are the inner units switched on
    lines, sizes = supply.joined_bank(BANK, supply.fixed_codes(1, 11))
    assert sizes == [2, 9, 23, 93]
    groups = {(fields[1], fields[2]): fields[-1] for fields in group_lines(lines)}
    assert groups == {("node", "f0"): "fine_unit_9", ("inner", "f2"): "fine_unit_2",
                      ("node", "f11"): "fine_unit_93", ("inner", "f12"): "fine_unit_23"}
    assert "Cwire node vss 20f" in lines and "Cwire_inner inner vss 5f" in lines
    assert lines[0].startswith(".subckt fine_bank node inner f0") and lines[-2] == ".ends"


@pytest.mark.parametrize("fine, expected", [(0, [25, 102]), (127, [25, 102]), (3, [1, 2, 24, 100])])
def test_joined_bank_keeps_every_unit(monkeypatch, fine, expected):
    monkeypatch.setattr(supply, "VDD", 1.8, raising=False)
    lines, sizes = supply.joined_bank(BANK, supply.fixed_codes(0, fine))
    assert sizes == expected
    counts = [1 if fields[-1] == "fine_unit" else int(fields[-1].split("_")[-1])
              for fields in group_lines(lines)]
    assert sum(counts) == 127


def test_joined_bank_follows_code_levels():
    codes = {f"f{index}": "dc 1.8" if index % 2 else "dc 0" for index in range(127)}
    lines, sizes = supply.joined_bank(BANK, codes)
    # odd units on: inner units are 2, 7, 12, ..., so 12 of the 25 are odd
    assert sizes == [12, 13, 51]
    assert [fields[1:3] for fields in group_lines(lines)] == [
        ["node", "f0"], ["node", "f1"], ["inner", "f2"], ["inner", "f7"]]


def test_joined_cell_multiplies_each_kit_device():
    lines = supply.joined_cell(UNIT, "fine_unit", 9)
    assert lines[0] == ".subckt fine_unit_9 node ctl ctl_b vdd vss"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 3 and all(line.endswith(" m=9") for line in devices)
    assert all("$" not in line for line in devices)
    assert supply.joined_cell(UNIT, "fine_unit", 1) == []
    driver = supply.joined_cell(DRIVER, "code_driver", 25)
    assert driver[0] == ".subckt code_driver_25 in out out_b vdd vss"
    assert len([line for line in driver if line.endswith(" m=25")]) == 4


def test_code_groups_in_order_of_first_index(monkeypatch):
    monkeypatch.setattr(supply, "VDD", 1.8, raising=False)
    codes = supply.fixed_codes(2, 5)
    assert supply.code_groups(codes, "f", 127) == [list(range(5)), list(range(5, 127))]
    assert supply.code_groups(codes, "c", 15) == [[0, 1], list(range(2, 15))]
    assert supply.code_groups(supply.fixed_codes(0, 0), "f", 127) == [list(range(127))]
    del codes["f40"]
    with pytest.raises(supply.BenchError):
        supply.code_groups(codes, "f", 127)


def test_lock_code_per_corner():
    assert supply.lock_code("tt_027C_1v80") == (0, 102)
    assert supply.lock_code("ff_n40C_1v89") == (1, 79)
    with pytest.raises(supply.BenchError):
        supply.lock_code("nokit_tt")


def test_circuit_drives_every_wire_once(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    flop = (f".subckt {supply.FLOP} CLK D VGND VNB VPB VPWR Q\n"
            "X0 Q CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n")
    cells.write_text(UNIT + DRIVER + flop)
    for name, value in (("VDD", 1.8), ("HEADER", "header.spice"), ("NETLIST", str(cells)), ("ROOT", ROOT)):
        monkeypatch.setattr(supply, name, value, raising=False)
    lines = supply.circuit(supply.fixed_codes(1, 102), supply.quiet())
    text = "\n".join(lines).replace("\n+ ", " ")
    for bank, stage in supply.BANKS:
        drivers = [line.split() for line in text.splitlines() if line.startswith(f"Xdrive_{bank}_")]
        assert {fields[4] for fields in drivers} == {f"vdd_{stage}"}
        assert sorted(fields[-1] for fields in drivers) == ["code_driver_102", "code_driver_25"]
    coarse = [line.split() for line in text.splitlines() if line.startswith("Vcode_c")]
    assert [fields[-1] for fields in coarse] == ["1.8"] + ["0"] * 14
    segment = next(line.split() for line in text.splitlines() if line.startswith("Xsegment"))
    assert segment[18:20] == ["l1_f0", "l1_f0"] and segment[120] == "l1_f1"
    assert segment[-3:] == ["vdd_segment", "0", "segment"]
    flops = [line.split() for line in text.splitlines() if line.startswith("Xcapture")]
    assert [fields[1] for fields in flops] == ["clk_ref_out", "clk_q_out"]
    assert {fields[-1] for fields in flops} == {f"{supply.FLOP}_8"}


@pytest.mark.parametrize("text", [
    UNIT.replace("XC vdd mid", "RC vdd mid 1k\nXC vdd mid"),
    UNIT.replace("l=0.55", "l=0.55 m=2"),
    UNIT.replace(".ends", ""),
    UNIT.replace("fine_unit", "fine_cell"),
    UNIT + UNIT,
])
def test_joined_cell_refuses_garbled_cells(text):
    with pytest.raises(supply.BenchError):
        supply.joined_cell(text, "fine_unit", 4)


@pytest.mark.parametrize("text", [
    BANK.replace("X126 node f126 fb126 vdd vss fine_unit\n", ""),
    BANK.replace("X5 node f5 fb5 vdd vss", "X5 node f5 fb6 vdd vss"),
    BANK.replace("X5 node f5 fb5 vdd vss", "X5 node f5 fb5 vss"),
    BANK.replace("X5 node f5 fb5", "X5 node f500 fb500"),
    BANK.replace(".ends", ""),
])
def test_joined_bank_refuses_garbled_banks(monkeypatch, text):
    monkeypatch.setattr(supply, "VDD", 1.8, raising=False)
    with pytest.raises(supply.BenchError):
        supply.joined_bank(text, supply.fixed_codes(0, 11))


def test_joined_cell_takes_a_kit_standard_cell():
    flop = (".subckt flop CLK D VGND VNB VPB VPWR Q\n"
            "X18 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
            "X19 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n"
            ".ends flop\n")
    lines = supply.joined_cell(flop, "flop", 8)
    assert lines[0] == ".subckt flop_8 CLK D VGND VNB VPB VPWR Q"
    assert lines[1:3] == [
        "X18 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=8",
        "X19 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u m=8"]


# Quiet run

def quiet_edges(count=10, lead=104e-12, delay=297e-12, lag=280e-12):
    anchors = supply.first_edge(np.arange(count)) + lead
    return anchors, np.full(count, delay), np.full(count, lag)


def test_quiet_timing_known_answer():
    anchors, delays, lags = quiet_edges()
    # the settling edges differ, and only edges 4 to 7 make the baseline
    delays[:4] = 350e-12
    delays[8:] = 250e-12
    lead, delay, crossing = supply.quiet_timing(anchors, delays, lags)
    assert lead == pytest.approx(104e-12)
    assert delay == pytest.approx(297e-12)
    assert crossing == pytest.approx(577e-12)


def test_quiet_timing_refuses_short_or_garbled_runs():
    anchors, delays, lags = quiet_edges(count=6)
    with pytest.raises(isf.IsfError):
        supply.quiet_timing(anchors, delays, lags)
    anchors, delays, lags = quiet_edges()
    delays[5] = np.nan
    with pytest.raises(supply.BenchError):
        supply.quiet_timing(anchors, delays, lags)
    with pytest.raises(supply.BenchError):
        supply.quiet_timing(anchors, delays[:-1], lags)
