"""Tests of the model bench's waveform measurements, fit, area sum and model figures."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_bench"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
PS = 1e-12


def square(time, rises, falls, slope=40 * PS):
    """Logic waveform with linear edges centred on the given crossing times."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / slope + 0.5, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall) / slope + 0.5, 0, 1)
    return VDD * level


# Line fit

def segment_delays(t0, tc, tf, bow):
    delays = []
    for coarse, fine in bench.SLOTS:
        delays.append(t0 + coarse * tc + fine * tf * (1 + bow * (1 - fine / 127)))
    return np.array(delays) * PS


def test_fit_returns_the_equation_it_was_built_from():
    fit = bench.fit_line(segment_delays(200, 95, 1.6, 0.12))
    assert fit["t0_ps"] == pytest.approx(200)
    assert fit["tc_ps"] == pytest.approx(95)
    assert fit["tf_ps"] == pytest.approx(1.6)
    assert fit["bow"] == pytest.approx(0.12)


def test_fit_keeps_the_sign_of_the_bow():
    assert bench.fit_line(segment_delays(200, 95, 1.6, -0.3))["bow"] == pytest.approx(-0.3)


def test_fit_rejects_a_line_that_shrinks_with_coarse_code():
    delays = segment_delays(200, 95, 1.6, 0.1)
    delays[0], delays[3] = delays[3], delays[0]
    with pytest.raises(bench.BenchError):
        bench.fit_line(delays)


def test_fit_rejects_a_non_monotonic_fine_range():
    with pytest.raises(bench.BenchError):
        bench.fit_line(segment_delays(200, 95, 1.6, 1.4))


# Line waveforms

def line_waves(segment_ps, gate_ps, code_ps, drop_l4_slot=None):
    schedule, stop = bench.line_schedule()
    time = np.arange(0, stop + 1e-9, 2 * PS)
    ref_r = [rise for _, rise, _ in schedule]
    ref_f = [fall for _, _, fall in schedule]
    l0_r = [rise + gate_ps * PS for rise in ref_r]
    l0_f = [fall + gate_ps * PS for fall in ref_f]
    l4_r = [edge + 4 * delay * PS for edge, delay in zip(l0_r, segment_ps)]
    l4_f = [edge + 4 * delay * PS for edge, delay in zip(l0_f, segment_ps)]
    if drop_l4_slot is not None:
        del l4_r[drop_l4_slot], l4_f[drop_l4_slot]
    clocks = [start for start, _, _ in schedule]
    f0 = square(time, [clocks[1] + code_ps[0] * PS], [clocks[3] + code_ps[1] * PS])
    c0 = square(time, [clocks[3] + code_ps[2] * PS], [])
    clk = square(time, clocks, [clock + 1e-9 for clock in clocks])
    signals = [square(time, ref_r, ref_f), square(time, l0_r, l0_f), square(time, l4_r, l4_f),
               clk, f0, c0]
    return time, signals, schedule


def test_line_delays_per_segment_and_path():
    segment = [200, 300, 400, 1600]
    time, signals, schedule = line_waves(segment, 190, (250, 270, 360))
    found, gate, code = bench.line_figures(time, signals, schedule, VDD)
    assert found / PS == pytest.approx(segment, abs=0.05)
    assert gate / PS == pytest.approx([190] * 4, abs=0.05)
    assert code / PS == pytest.approx([250, 270, 360], abs=0.05)


def test_line_slot_without_an_l4_edge_fails():
    time, signals, schedule = line_waves([200, 300, 400, 1600], 190, (250, 270, 360),
                                         drop_l4_slot=2)
    with pytest.raises(bench.BenchError):
        bench.line_figures(time, signals, schedule, VDD)


def test_garbled_waveform_file_fails():
    with pytest.raises(bench.BenchError):
        bench.read_waves(CASES / "waves_garbled.txt", 2)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_waves(tmp_path / "absent.txt", 6)


# Divider and flops

def flop_waves(period, div_ps, launch_ps, flop_ps, gate_ps, ratio=8):
    time = np.arange(0, 24.5 * period, 2 * PS)
    start = 0.5e-9
    rises = [start + k * period for k in range(25)]
    falls = [rise + period / 2 for rise in rises]
    divided = [rises[k] + div_ps * PS for k in range(2, 25, ratio)]
    launch = [falls[k] + launch_ps * PS for k in range(1, 24, 8)]
    sample = [falls[k] + launch_ps * PS for k in range(2, 24, 8)]
    release = start + 12.25 * period
    a_rise = rises[18] + flop_ps * PS
    b_rise = rises[19] + (flop_ps + 3) * PS
    signals = [square(time, rises, falls),
               square(time, divided, [edge + 4 * period for edge in divided]),
               square(time, launch, [edge + period for edge in launch]),
               square(time, sample, [edge + period for edge in sample]),
               square(time, [a_rise], []), square(time, [b_rise], []),
               square(time, [b_rise + gate_ps * PS], []), square(time, [release], [])]
    return time, signals, release


def test_divider_and_flop_delays():
    period = 1.25e-9
    time, signals, release = flop_waves(period, 380, 230, 160, 200)
    figures = bench.flop_figures(time, signals, period, release, VDD)
    assert figures["div_out_ps"] == pytest.approx(380, abs=0.05)
    assert figures["div_launch_ps"] == pytest.approx(230, abs=0.05)
    assert figures["div_sample_ps"] == pytest.approx(230, abs=0.05)
    assert figures["flop_a_ps"] == pytest.approx(160, abs=0.05)
    assert figures["flop_b_ps"] == pytest.approx(163, abs=0.05)
    assert figures["gate_trial_ps"] == pytest.approx(200, abs=0.05)


def test_divider_with_the_wrong_ratio_fails():
    period = 1.25e-9
    time, signals, release = flop_waves(period, 380, 230, 160, 200, ratio=4)
    with pytest.raises(bench.BenchError):
        bench.flop_figures(time, signals, period, release, VDD)


# Detector

def test_threshold_of_a_clean_sweep():
    skews = np.arange(-10, 10.1, 2.5) * PS
    decisions = (skews > 3 * PS).astype(int)
    offset, aperture = bench.pd_threshold(skews, decisions, 2.5 * PS)
    assert offset / PS == pytest.approx(3.75)
    assert aperture / PS == pytest.approx(2.5)


def test_threshold_spans_a_mixed_region_in_either_order():
    skews = np.arange(-10, 10.1, 2.5) * PS
    decisions = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1])
    forward = bench.pd_threshold(skews, decisions, 2.5 * PS)
    backward = bench.pd_threshold(skews[::-1], decisions[::-1], 2.5 * PS)
    assert forward[0] / PS == pytest.approx(-1.25)
    assert forward[1] / PS == pytest.approx(5.0)
    assert backward == pytest.approx(forward)


def test_threshold_with_swapped_sense_fails():
    skews = np.arange(-10, 10.1, 2.5) * PS
    with pytest.raises(bench.BenchError):
        bench.pd_threshold(skews, (skews < 0).astype(int), 2.5 * PS)


def test_threshold_without_a_flip_fails():
    skews = np.arange(-10, 10.1, 2.5) * PS
    with pytest.raises(bench.BenchError):
        bench.pd_threshold(skews, np.ones(skews.size, dtype=int), 2.5 * PS)


def test_detector_figures_take_the_slowest_flip():
    wide = len(bench.PD_WIDE_SKEWS)
    skews = np.concatenate([bench.PD_WIDE_SKEWS, bench.PD_SWEEP])
    decisions = np.concatenate([[1, 0, 1, 0], (bench.PD_SWEEP > 4 * PS).astype(int)])
    delays = np.full(skews.size, np.nan)
    delays[1:wide] = np.array([220, 260, 240]) * PS
    figures = bench.pd_figures(skews, decisions, delays)
    assert figures["pd_ps"] == pytest.approx(260)
    assert figures["pd_offset_ps"] == pytest.approx(3.75)
    assert figures["pd_aperture_ps"] == pytest.approx(2.5)


def test_detector_misreading_a_wide_skew_fails():
    skews = np.concatenate([bench.PD_WIDE_SKEWS, bench.PD_SWEEP])
    decisions = np.concatenate([[0, 1, 1, 0], (bench.PD_SWEEP > 0).astype(int)])
    delays = np.full(skews.size, 200 * PS)
    with pytest.raises(bench.BenchError):
        bench.pd_figures(skews, decisions, delays)


# Area

def test_area_sums_devices_through_the_hierarchy():
    circuits = bench.read_subcircuits((CASES / "area_cells.spice").read_text())
    assert bench.gate_area(circuits, "inverter") == pytest.approx(0.2475)
    assert bench.gate_area(circuits, "buffer") == pytest.approx(0.495)
    assert bench.gate_area(circuits, "kit_style") == pytest.approx(0.2475)


def test_area_follows_subcircuit_parameters():
    circuits = bench.read_subcircuits((CASES / "area_cells.spice").read_text())
    assert bench.gate_area(circuits, "sized") == pytest.approx(0.15 * (0.84 + 0.42))
    assert bench.gate_area(circuits, "sized_pair") == pytest.approx(0.15 * 1.26 + 0.15 * 2.52)


def test_area_of_a_device_without_width_fails():
    with pytest.raises(bench.BenchError):
        bench.read_subcircuits((CASES / "area_no_width.spice").read_text())


def test_area_of_a_missing_subcircuit_fails():
    circuits = bench.read_subcircuits((CASES / "area_cells.spice").read_text())
    circuits["top"] = {"params": {}, "devices": [], "children": [("buffer", {}), ("absent", {})]}
    with pytest.raises(bench.BenchError):
        bench.gate_area(circuits, "top")


# Parameter file and model figures

def test_parameter_file_reads_back(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(bench.run_logic.CORNER_KEYS)}
    values["bow"] = -0.05
    values["pd_offset_ps"] = -3.2
    bench.write_parameters(tmp_path / "corner.txt", values, "test corner")
    assert bench.run_logic.read_corner(tmp_path / "corner.txt") == pytest.approx(values)


def outcome(**figures):
    figures.setdefault("checks_failed", 0.0)
    return bench.run_logic.Outcome(figures["checks_failed"] == 0, int(figures["checks_failed"]),
                                   [], figures)


def test_model_figures_take_the_worst_in_either_order():
    lock = bench.run_logic.Case(1, "lock", "tt_027C_1v80", 800)
    up = bench.run_logic.Case(5, "relock", "tt_027C_1v80", 800, {"period_factor": 1.05})
    down = bench.run_logic.Case(5, "relock", "tt_027C_1v80", 800, {"period_factor": 0.95})
    results = [(lock, outcome(lock_cycles=300)), (up, outcome(lock_cycles=310, relock_cycles=120)),
               (down, outcome(lock_cycles=290, relock_cycles=210, checks_failed=1))]
    for ordered in (results, results[::-1]):
        figures = bench.loop_figures(ordered)
        assert figures == {"lock_cycles": 310, "relock_cycles": 210, "model_failures": 1}


def test_relock_case_without_its_figure_fails():
    lock = bench.run_logic.Case(1, "lock", "tt_027C_1v80", 800)
    relock = bench.run_logic.Case(5, "relock", "tt_027C_1v80", 800, {"period_factor": 1.05})
    with pytest.raises(bench.BenchError):
        bench.loop_figures([(lock, outcome(lock_cycles=300)),
                            (relock, outcome(lock_cycles=300, checks_failed=1))])


def test_corner_files_come_from_the_800_mhz_runs(tmp_path, monkeypatch):
    corners = tmp_path / "corners"
    corners.mkdir()
    monkeypatch.setattr(bench.run_logic, "CORNERS", corners)
    values = {name: 2.0 for name in bench.run_logic.CORNER_KEYS}
    for folder, names in (("first", ("tt_027C_1v80",)), ("second", ("ss_125C_1v71", "ff_n40C_1v89"))):
        for corner in names:
            for fref, t0 in (("667", 111.0), ("800", 222.0)):
                run = tmp_path / folder / "spec" / "model" / f"{corner}_fref_mhz_{fref}"
                run.mkdir(parents=True)
                bench.write_parameters(run / "parameters.txt", dict(values, t0_ps=t0), corner)
    bench.write_corners([tmp_path / "first", tmp_path / "second"])
    for corner in ("tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"):
        text = (corners / f"{corner}.txt").read_text()
        assert text.startswith(f"# {corner}: generated by")
        assert bench.run_logic.read_corner(corners / f"{corner}.txt")["t0_ps"] == 222.0


def test_corner_files_need_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.run_logic, "CORNERS", tmp_path)
    with pytest.raises(bench.BenchError):
        bench.write_corners([tmp_path / "empty"])
