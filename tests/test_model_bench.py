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

def segment_delays(t0, tc, tf, bow, elements=None, gain=1.0):
    """Delays at every slot; `elements` gives the first steps, the rest share 15 tc, and the fine
    delay takes `gain` from coarse 1 up."""
    elements = list(elements or [tc] * bench.MEASURED_ELEMENTS)
    rest = (15 * tc - sum(elements)) / (15 - len(elements))
    steps = elements + [rest] * (15 - len(elements))
    delays = []
    for coarse, fine in bench.SLOTS:
        upper = max(fine - 32, 0)
        fine_ps = (fine - upper) * tf + upper * tf * (1 + bow)
        delays.append(t0 + sum(steps[:coarse]) + fine_ps * (gain if coarse else 1.0))
    return np.array(delays) * PS


def test_fit_returns_each_measured_element():
    fit = bench.fit_line(segment_delays(200, 95, 1.6, 0.1, (120, 90, 101)),
                         segment_delays(190, 97, 1.7, 0.0, (88, 110, 97)))
    assert [fit[f"element{k}_ps"] for k in range(3)] == pytest.approx([120, 90, 101])
    assert [fit[f"element{k}_fall_ps"] for k in range(3)] == pytest.approx([88, 110, 97])
    assert fit["tc_ps"] == pytest.approx(95)
    assert fit["tc_fall_ps"] == pytest.approx(97)


def test_fit_rejects_an_element_that_shrinks_the_line():
    with pytest.raises(bench.BenchError, match="rising step of coarse element 1"):
        bench.fit_line(segment_delays(200, 95, 1.6, 0.1, (120, -4, 101)),
                       segment_delays(190, 97, 1.7, 0.0))


def test_fit_rejects_a_short_list_of_delays():
    delays = segment_delays(200, 95, 1.6, 0.1)
    with pytest.raises(bench.BenchError, match="slots"):
        bench.fit_line(delays[:4], delays)


def test_element_slots_come_before_the_fine_slots_and_time_one_pulse_after_the_first():
    assert bench.SLOTS[:4] == ((0, 0), (1, 0), (2, 0), (3, 0))
    assert [bench.burst_cycles(slot) for slot in range(len(bench.SLOTS))] == [3, 2, 2, 2, 3, 3, 3, 3]


@pytest.mark.parametrize("deck", [0, 1])
def test_no_fine_unit_turns_off_inside_a_line_deck(deck):
    fines = [fine for _, fine in bench.LINE_DECKS[deck]]
    assert fines == sorted(fines)


@pytest.mark.parametrize("gain", [1.05, 0.97])
def test_fine_gain_is_the_fine_delay_above_coarse_0_over_that_at_coarse_0(gain):
    fit = bench.fit_line(segment_delays(200, 95, 1.6, 0.1, gain=gain),
                         segment_delays(190, 97, 1.7, 0.0, gain=2 - gain))
    assert fit["fine_gain"] == pytest.approx(gain)
    assert fit["fine_gain_fall"] == pytest.approx(2 - gain)
    assert fit["tf_ps"] == pytest.approx(1.6)
    assert fit["element0_ps"] == pytest.approx(95)


def test_fit_rejects_a_fine_delay_that_vanishes_above_coarse_0():
    with pytest.raises(bench.BenchError, match="rising fine delay at fine 32"):
        bench.fit_line(segment_delays(200, 95, 1.6, 0.1, gain=0.0),
                       segment_delays(190, 97, 1.7, 0.0))


def test_fit_returns_the_equations_it_was_built_from():
    fit = bench.fit_line(segment_delays(200, 95, 1.6, 0.12), segment_delays(190, 97, 1.7, -0.2))
    assert fit["t0_ps"] == pytest.approx(200)
    assert fit["tc_ps"] == pytest.approx(95)
    assert fit["tf_ps"] == pytest.approx(1.6)
    assert fit["bow"] == pytest.approx(0.12)
    assert fit["t0_fall_ps"] == pytest.approx(190)
    assert fit["tc_fall_ps"] == pytest.approx(97)
    assert fit["tf_fall_ps"] == pytest.approx(1.7)
    assert fit["bow_fall"] == pytest.approx(-0.2)


def test_fit_keeps_the_sign_of_the_bow():
    delays = segment_delays(200, 95, 1.6, -0.3)
    assert bench.fit_line(delays, delays)["bow"] == pytest.approx(-0.3)


def test_fit_rejects_a_line_that_shrinks_with_coarse_code():
    good = segment_delays(200, 95, 1.6, 0.1)
    bad = good.copy()
    bad[0], bad[-1] = bad[-1], bad[0]
    with pytest.raises(bench.BenchError, match="falling"):
        bench.fit_line(good, bad)


def test_fit_rejects_a_non_monotonic_fine_range():
    with pytest.raises(bench.BenchError, match="rising"):
        bench.fit_line(segment_delays(200, 95, 1.6, -1.4), segment_delays(200, 95, 1.6, 0.1))


# Line waveforms

def line_waves(rise_ps, fall_ps, gate_ps, code_ps, period=1.25e-9, drop_l1_slot=None,
               slots=bench.SLOTS):
    """Bursts through a line whose segments take rise_ps and fall_ps at each slot."""
    schedule, stop = bench.line_schedule(period, slots)
    time = np.arange(0, stop + 1e-9, 2 * PS)
    refs, l0s, l1s = ([], []), ([], []), ([], [])
    for slot, (_, first, _) in enumerate(schedule):
        for cycle in range(bench.burst_cycles(slot, slots)):
            edges = (first + cycle * period + bench.EDGE / 2,
                     first + (cycle + 0.5) * period + bench.EDGE / 2)
            for index, (edge, segment) in enumerate(zip(edges, (rise_ps[slot], fall_ps[slot]))):
                refs[index].append(edge)
                l0s[index].append(edge + gate_ps[index] * PS)
                if slot != drop_l1_slot or cycle != 1:
                    l1s[index].append(edge + (gate_ps[index] + segment) * PS)
    clocks = [start for start, _, _ in schedule]
    if len(clocks) > 3:
        c0 = square(time, [clocks[1] + code_ps[0] * PS], [clocks[4] + code_ps[1] * PS])
        f0 = square(time, [clocks[4] + code_ps[2] * PS], [])
    else:
        f0 = c0 = np.zeros_like(time)
    clk = square(time, clocks, [clock + 1e-9 for clock in clocks])
    signals = [square(time, *refs), square(time, *l0s), square(time, *l1s), clk, f0, c0]
    return time, signals, schedule


RISE = [200, 310, 405, 498, 300, 392, 400, 1600]


def test_line_rise_and_fall_per_segment_and_gate():
    rise, fall = RISE, [190, 290, 402, 480, 310, 388, 380, 1580]
    time, signals, schedule = line_waves(rise, fall, (190, 170), (250, 270, 360))
    found = bench.line_figures(time, signals, schedule, VDD)
    assert found["segment_rise"] / PS == pytest.approx(rise, abs=0.05)
    assert found["segment_fall"] / PS == pytest.approx(fall, abs=0.05)
    assert found["gate_rise"] / PS == pytest.approx([190] * 8, abs=0.05)
    assert found["gate_fall"] / PS == pytest.approx([170] * 8, abs=0.05)
    assert found["code"] / PS == pytest.approx([250, 270, 360], abs=0.05)


@pytest.mark.parametrize("fall", [[190, 310, 405, 498, 250, 392, 430, 1580],
                                  [230, 310, 405, 498, 310, 392, 350, 1580]])
def test_line_high_time_is_the_least_over_slots(fall):
    # The pulse is 625 ps high at the gate, and the segment adds fall - rise to it
    rise = RISE
    time, signals, schedule = line_waves(rise, fall, (190, 190), (250, 270, 360))
    found = bench.line_figures(time, signals, schedule, VDD)
    change = np.array(fall) - np.array(rise)
    assert sorted(change)[0] == -50 and sorted(change)[-1] == 30
    assert found["l1_high_min"] / PS == pytest.approx(625 - 50, abs=0.05)
    assert found["l1_low_min"] / PS == pytest.approx(625 - 30, abs=0.05)


def test_line_decks_join_in_slot_order():
    rise, fall = RISE, [190, 290, 402, 480, 310, 388, 380, 1580]
    parts = []
    for slots in bench.LINE_DECKS:
        picked = [bench.SLOTS.index(code) for code in slots]
        time, signals, schedule = line_waves([rise[i] for i in picked], [fall[i] for i in picked],
                                             (190, 170), (250, 270, 360), slots=slots)
        parts.append(bench.line_figures(time, signals, schedule, VDD, slots))
    assert "code" in parts[0] and "code" not in parts[1]
    found = bench.joined_line_figures(parts)
    assert found["segment_rise"] / PS == pytest.approx(rise, abs=0.05)
    assert found["segment_fall"] / PS == pytest.approx(fall, abs=0.05)
    assert found["code"] / PS == pytest.approx([250, 270, 360], abs=0.05)
    assert found["l1_high_min"] == min(part["l1_high_min"] for part in parts)

    with pytest.raises(bench.BenchError, match="code wires"):
        bench.joined_line_figures(parts[1:])


def test_line_slot_with_a_lost_pulse_fails():
    time, signals, schedule = line_waves(RISE, RISE, (190, 190), (250, 270, 360), drop_l1_slot=4)
    with pytest.raises(bench.BenchError, match="slot 4"):
        bench.line_figures(time, signals, schedule, VDD)


def test_garbled_waveform_file_fails():
    with pytest.raises(bench.BenchError):
        bench.read_waves(CASES / "waves_garbled.txt", 2)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_waves(tmp_path / "absent.txt", 6)


# Divider and flops

def flop_waves(period, div_ps, launch_ps, flop_ps, ratio=8):
    time = np.arange(0, 24.5 * period, 2 * PS)
    start = 0.5e-9
    rises = [start + k * period for k in range(25)]
    falls = [rise + period / 2 for rise in rises]
    divided = [rises[k] + div_ps * PS for k in range(2, 25, ratio)]
    launch = [falls[k] + launch_ps * PS for k in range(1, 24, 8)]
    sample = [falls[k] + (launch_ps - 12) * PS for k in range(2, 24, 8)]
    release = start + 12.25 * period
    a_rise = rises[18] + flop_ps * PS
    b_rise = rises[19] + (flop_ps + 3) * PS
    signals = [square(time, rises, falls),
               square(time, divided, [edge + 4 * period for edge in divided]),
               square(time, launch, [edge + period for edge in launch]),
               square(time, sample, [edge + period for edge in sample]),
               square(time, [a_rise], []), square(time, [b_rise], []), square(time, [release], [])]
    return time, signals, release


def test_divider_and_flop_delays():
    period = 1.25e-9
    time, signals, release = flop_waves(period, 380, 230, 160)
    figures = bench.flop_figures(time, signals, period, release, VDD)
    assert figures["div_clk_ps"] == pytest.approx(380, abs=0.05)
    assert figures["div_launch_ps"] == pytest.approx(230, abs=0.05)
    assert figures["div_sample_ps"] == pytest.approx(218, abs=0.05)
    assert figures["flop_a_ps"] == pytest.approx(160, abs=0.05)
    assert figures["flop_b_ps"] == pytest.approx(163, abs=0.05)


def test_flop_reset_is_the_controller_level():
    # step_rst_n low holds the step flops in reset until the release
    _, reset, release, _ = bench.flop_sources(1.25e-9, VDD)
    numbers = [float(value) for value in reset.removeprefix("pwl(").rstrip(")").split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert levels[0] == 0 and levels[-1] == VDD
    assert times[-2] == pytest.approx(release)


def test_line_codes_are_the_controller_levels():
    schedule, _ = bench.line_schedule(1.25e-9)
    lines = bench.line_codes(schedule, VDD)[0].replace("\n+ ", " ").splitlines()
    drivers = {line.split()[0]: line.split() for line in lines if line.startswith("Xdrive_")}
    assert drivers["Xdrive_f0"][1:4] == ["fine0", "f0", "fb0"]
    assert drivers["Xdrive_c3"][1:4] == ["coarse3", "c3", "c3_b"]

    # fine 40 sits below the slot code only in slot 6 (0, 64), coarse 1 in slots 2, 3 and 7
    label = bench.fine_label(40, bench.SLOTS)
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    fine = [float(value) for value in sources[f"Vfine_{label}"].split("pwl(")[1].rstrip(")").split()]
    assert fine[1::2] == [0, 0, VDD, VDD, 0]
    coarse = [float(value) for value in sources["Vc1"].split("pwl(")[1].rstrip(")").split()]
    assert coarse[1::2] == [0, 0, VDD, VDD, 0, 0, VDD]

    # the joined driver stands for every wire of its group
    count = len(bench.fine_groups(bench.SLOTS)[label][2])
    assert count > 1
    assert all(line.endswith(f"m={count} mult={count}") for line in lines
               if line.startswith(f"Xdrive_{label}_"))
    assert f"Cwire_f_{label} f_{label} 0 {10 * count}f" in lines


def test_joined_wires_share_their_levels_and_side():
    groups = bench.fine_groups(bench.SLOTS)
    wires = sorted(wire for _, _, members in groups.values() for wire in members)
    assert wires == list(range(1, 127))
    for side, levels, members in groups.values():
        for wire in members:
            assert bench.fine_levels(wire, bench.SLOTS) == levels
            assert (wire % 5 == 2) == (side == "inner")
    # 40 and 41 change together on the tap node, 42 sits on the inner node, 64 never turns on
    assert bench.fine_label(40, bench.SLOTS) == bench.fine_label(41, bench.SLOTS)
    assert bench.fine_label(42, bench.SLOTS) != bench.fine_label(41, bench.SLOTS)
    assert bench.fine_label(64, bench.SLOTS) != bench.fine_label(63, bench.SLOTS)
    assert bench.fine_label(0, bench.SLOTS) is None


def unit_count(cells, bank):
    """Fine units of one bank in a line deck, counting m."""
    count = 0
    for line in cells.splitlines():
        words = line.split()
        if words[0].startswith(f"X{bank}unit"):
            count += 1
        elif words[0].startswith(f"X{bank}joined") and words[0].endswith("_SN"):
            count += int(words[-1].split("=")[1])
    return count


@pytest.mark.parametrize("deck", [0, 1])
def test_joined_banks_keep_every_unit(deck):
    cells = bench.line_cells(bench.LINE_DECKS[deck])
    assert unit_count(cells, "seg_bank_") == 127
    assert unit_count(cells, "bank_l0_") == 127


def test_first_line_deck_stops_one_cell_past_the_highest_turn():
    low, top = (bench.line_cells(slots).splitlines() for slots in bench.LINE_DECKS)
    names = {line.split()[0]: line.split() for line in low}
    assert "Xseg_4" in names and "Xseg_5" not in names
    assert names["Xseg_4"][3] == "vpwr"
    assert not any(line.startswith("Cseg_r5 ") for line in low)
    assert any(line.startswith("Xseg_15 ") for line in top)

    schedule, _ = bench.line_schedule(1.25e-9, bench.LINE_DECKS[0])
    codes = bench.line_codes(schedule, VDD, bench.LINE_DECKS[0])[0]
    assert "Xdrive_c4 " in codes and "Xdrive_c5 " not in codes


def test_divider_with_the_wrong_ratio_fails():
    period = 1.25e-9
    time, signals, release = flop_waves(period, 380, 230, 160, ratio=4)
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


def detector_sweep(up_ps, down_ps=None, order=(220, 260, 240)):
    """Coarse run whose upward sweep flips above up_ps and downward sweep below down_ps, with
    every measured skew 1.5 ps later than planned."""
    down_ps = up_ps if down_ps is None else down_ps
    planned = bench.coarse_skews()
    skews = planned + 1.5 * PS
    wide, count = len(bench.PD_WIDE_SKEWS), bench.PD_COARSE_SWEEP.size
    up, down = skews[wide:wide + count], skews[wide + count:]
    decisions = np.concatenate([[1, 0, 1, 0], (up > up_ps * PS).astype(int),
                                (down > down_ps * PS).astype(int)])
    delays = np.full(skews.size, np.nan)
    delays[1:wide] = np.array(order) * PS
    return skews, decisions, delays, planned


@pytest.mark.parametrize("order", [(220, 260, 240), (260, 240, 220), (220, 240, 260)])
def test_detector_takes_the_slowest_flip(order):
    figures, _ = bench.pd_coarse_figures(*detector_sweep(4, order=order))
    assert figures["pd_ps"] == pytest.approx(260)


def test_coarse_sweeps_centre_the_fine_sweeps_on_the_planned_skew():
    # Upwards the flip lies between measured 1.5 and 11.5 ps, downwards between -8.5 and 1.5
    _, centres = bench.pd_coarse_figures(*detector_sweep(4, -3))
    assert centres[0] / PS == pytest.approx(5.0)
    assert centres[1] / PS == pytest.approx(-5.0)


def test_coarse_sweep_finds_a_large_offset():
    _, centres = bench.pd_coarse_figures(*detector_sweep(-96))
    assert centres[0] / PS == pytest.approx(-95.0)
    assert centres[1] / PS == pytest.approx(-95.0)


def test_detector_misreading_a_wide_skew_fails():
    skews, decisions, delays, planned = detector_sweep(4)
    decisions[:4] = [0, 1, 1, 0]
    with pytest.raises(bench.BenchError):
        bench.pd_coarse_figures(skews, decisions, delays, planned)


def test_detector_run_with_a_missing_fire_fails():
    skews, decisions, delays, planned = detector_sweep(4)
    with pytest.raises(bench.BenchError, match="fired"):
        bench.pd_coarse_figures(skews[:-1], decisions[:-1], delays[:-1], planned)


def test_detector_clock_period_is_not_rounded():
    period = 1e-6 / 667
    data, _, _ = bench.pd_sources(period, bench.coarse_skews(), VDD)
    written = float(data.rstrip(")").split()[-1])
    assert written * 200 == pytest.approx(period * 200, abs=0.01 * PS)


def fine_decisions(planned, up_ps, down_ps):
    """Answers of the fine run whose upward sweep flips above up_ps, downward below down_ps."""
    count = bench.PD_FINE_SWEEP.size
    up, down = planned[1:1 + count], planned[2 + count:]
    return np.concatenate([[0], (up > up_ps * PS).astype(int), [1],
                           (down > down_ps * PS).astype(int)])


def test_fine_sweep_gives_offset_and_aperture_on_its_grid():
    planned = bench.fine_skews((3 * PS, 3 * PS))
    figures = bench.pd_fine_figures(planned, fine_decisions(planned, 3.2, 3.2), planned)
    assert figures["pd_offset_ps"] == pytest.approx(3.25)
    assert figures["pd_aperture_ps"] == pytest.approx(0.5)


def test_fine_sweep_spans_the_band_that_keeps_the_last_answer():
    # Late up to 4.0 ps going up, early down to -2.0 ps going down
    planned = bench.fine_skews((4 * PS, -2 * PS))
    figures = bench.pd_fine_figures(planned, fine_decisions(planned, 4.2, -2.2), planned)
    assert figures["pd_offset_ps"] == pytest.approx(1.0)
    assert figures["pd_aperture_ps"] == pytest.approx(6.5)


def test_fine_sweep_with_a_misread_wide_skew_fails():
    planned = bench.fine_skews((3 * PS, 3 * PS))
    decisions = fine_decisions(planned, 3.2, 3.2)
    decisions[0] = 1
    with pytest.raises(bench.BenchError, match="wide"):
        bench.pd_fine_figures(planned, decisions, planned)


def test_fine_sweep_that_misses_the_downward_flip_fails():
    planned = bench.fine_skews((3 * PS, 3 * PS))
    with pytest.raises(bench.BenchError, match="downward"):
        bench.pd_fine_figures(planned, fine_decisions(planned, 3.2, -20), planned)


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



def test_area_without_the_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench.BenchError, match="PDK_ROOT"):
        bench.area_estimate(CASES / "area_cells.spice")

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
    other = bench.run_logic.Case(8, "fine_end", "tt_027C_1v80", 800, {"end": "low"})
    results = [(lock, outcome(lock_cycles=300)), (up, outcome(lock_cycles=310, relock_cycles=120)),
               (down, outcome(lock_cycles=290, relock_cycles=210, checks_failed=1)),
               (other, outcome(checks_failed=2))]
    for ordered in (results, results[::-1]):
        figures = bench.loop_figures(ordered)
        assert figures == {"lock_cycles": 310, "relock_cycles": 210, "scenario_failures": 3,
                           "listed_misses": 0, "cases_run": 4}


def test_carry_jump_is_the_worst_drift_case_in_either_order():
    lock = bench.run_logic.Case(1, "lock", "tt_027C_1v80", 667)
    relock = bench.run_logic.Case(5, "relock", "tt_027C_1v80", 667, {"period_factor": 1.05})
    small = bench.run_logic.Case(7, "drift", "tt_027C_1v80", 667, {"max_cycles": 1})
    large = bench.run_logic.Case(7, "drift", "ff_n40C_1v89", 667, {"max_cycles": 1})
    results = [(lock, outcome(lock_cycles=300)), (relock, outcome(lock_cycles=300, relock_cycles=90)),
               (small, outcome(carry_jump_ps=6.5)), (large, outcome(carry_jump_ps=27.25))]
    for ordered in (results, results[::-1]):
        assert bench.loop_figures(ordered)["carry_jump_ps"] == 27.25


def test_drift_case_without_a_jump_gives_no_figure():
    lock = bench.run_logic.Case(1, "lock", "tt_027C_1v80", 667)
    relock = bench.run_logic.Case(5, "relock", "tt_027C_1v80", 667, {"period_factor": 1.05})
    drift = bench.run_logic.Case(7, "drift", "tt_027C_1v80", 667, {"max_cycles": 1})
    figures = bench.loop_figures([(lock, outcome(lock_cycles=300)),
                                  (relock, outcome(lock_cycles=300, relock_cycles=90)),
                                  (drift, outcome(checks_failed=3))])
    assert "carry_jump_ps" not in figures


def test_listed_miss_is_not_a_scenario_failure():
    lock = bench.run_logic.Case(1, "lock", "ss_125C_1v71", 800)
    relock = bench.run_logic.Case(5, "relock", "ss_125C_1v71", 800, {"period_factor": 1.05})
    miss = bench.run_logic.Case(4, "range", "tt_027C_1v80", 2200)
    figures = bench.loop_figures([(lock, outcome(lock_cycles=300)),
                                  (relock, outcome(lock_cycles=300, relock_cycles=90)),
                                  (miss, outcome(checks_failed=4))])
    assert figures["scenario_failures"] == 0
    assert figures["listed_misses"] == 1


def test_relock_case_without_its_figure_fails():
    lock = bench.run_logic.Case(1, "lock", "tt_027C_1v80", 800)
    relock = bench.run_logic.Case(5, "relock", "tt_027C_1v80", 800, {"period_factor": 1.05})
    with pytest.raises(bench.BenchError):
        bench.loop_figures([(lock, outcome(lock_cycles=300)),
                            (relock, outcome(lock_cycles=300, checks_failed=1))])


def test_listed_relock_case_gives_no_figure(monkeypatch):
    key = (5, "relock", "tt_027C_1v80", 800, (("end", "high"),))
    monkeypatch.setitem(bench.run_logic.LISTED_MISSES, key, "a note")
    lock = bench.run_logic.Case(1, "lock", "tt_027C_1v80", 800)
    low = bench.run_logic.Case(5, "relock", "tt_027C_1v80", 800, {"end": "low", "period_factor": 1.05})
    high = bench.run_logic.Case(5, "relock", "tt_027C_1v80", 800, {"end": "high", "period_factor": 1.05})
    results = [(lock, outcome(lock_cycles=300)), (low, outcome(lock_cycles=300, relock_cycles=250)),
               (high, outcome(lock_cycles=390, checks_failed=2))]
    for ordered in (results, results[::-1]):
        figures = bench.loop_figures(ordered)
        assert figures["lock_cycles"] == 300 and figures["relock_cycles"] == 250
        assert figures["scenario_failures"] == 0 and figures["listed_misses"] == 1


# Parameters from the deck figures

def deck_figures(code_ps=(250, 270, 360)):
    line = {"segment_rise": segment_delays(200, 95, 1.6, 0.1),
            "segment_fall": segment_delays(195, 96, 1.62, 0.05),
            "gate_rise": np.array([300, 305, 308, 309, 310, 315, 320, 330]) * PS,
            "gate_fall": np.array([280, 283, 285, 287, 290, 295, 300, 305]) * PS,
            "code": np.array(code_ps) * PS}
    flops = {"flop_a_ps": 160.0, "flop_b_ps": 163.0, "div_clk_ps": 380.0, "div_launch_ps": 230.0,
             "div_sample_ps": 220.0}
    detector = {"pd_ps": 224.0, "pd_offset_ps": 1.25, "pd_aperture_ps": 0.5}
    return line, flops, detector


@pytest.mark.parametrize("code_ps", [(250, 270, 360), (360, 270, 250), (270, 360, 250)])
def test_code_delay_is_the_slowest_wire(code_ps):
    parameters = bench.model_parameters(*deck_figures(code_ps))
    assert parameters["code_ps"] == pytest.approx(360)


def test_parameters_keep_each_block_apart():
    parameters = bench.model_parameters(*deck_figures())
    assert list(parameters) == list(bench.run_logic.CORNER_KEYS)
    assert parameters["gate_ps"] == pytest.approx(320)
    assert parameters["gate_fall_ps"] == pytest.approx(300)
    assert parameters["flop_a_ps"] == 160.0
    assert parameters["flop_b_ps"] == 163.0
    assert parameters["div_clk_ps"] == 380.0
    assert parameters["div_launch_ps"] == 230.0
    assert parameters["div_sample_ps"] == 220.0
    assert parameters["tf_ps"] == pytest.approx(1.6)
    assert parameters["tf_fall_ps"] == pytest.approx(1.62)
