import bisect
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402
import line_deck  # noqa: E402
import line_measure  # noqa: E402
import line_segment  # noqa: E402
from line_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
GATE = 0.2e-9
WIRE_DELAY = 0.1e-9
RAMP_STEP = 3e-12
RAMP_POINTS = 4
CODES = line_deck.SIGNOFF_FINE_CODES
PLAN = line_deck.Plan(CODES, True, "tt")
SEGMENT = line_segment.SegmentPlan("tt")
# the copy passes the fourth rising reference edge of every eight
SAMPLED = 3


def fine_rise(code):
    return 1.0e-9 + 6e-12 * code


def fine_fall(code):
    return 1.02e-9 + 7e-12 * code


def coarse_rise(code):
    return 0.7e-9 + (0.45e-9 if code else 0) + 0.36e-9 * max(code - 1, 0)


def coarse_fall(code):
    return 0.72e-9 + (0.46e-9 if code else 0) + 0.35e-9 * max(code - 1, 0)


def segment_rise(code):
    return 0.18e-9 + (0.1125e-9 if code else 0) + 0.09e-9 * max(code - 1, 0)


def segment_fall(code):
    return 0.185e-9 + (0.115e-9 if code else 0) + 0.0875e-9 * max(code - 1, 0)


def ramp(edges, start_high=False):
    points = [(0.0, VDD if start_high else 0.0)]
    for time, rising in sorted(edges):
        for step in range(-RAMP_POINTS, RAMP_POINTS + 1):
            share = (1 - math.cos(math.pi * (step + RAMP_POINTS) / (2 * RAMP_POINTS))) / 2
            points.append((time + step * RAMP_STEP, VDD * (share if rising else 1 - share)))
    return points


def sample(points, time):
    times = [point[0] for point in points]
    index = bisect.bisect_right(times, time)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def wire(changes, on):
    level, flips = on(changes[0][1]), []
    for time, code in changes[1:]:
        if on(code) != level:
            level = on(code)
            flips.append((time + WIRE_DELAY, level))
    return ramp(flips, on(changes[0][1]))


def fine_code_at(time, plan):
    for code, start, stop in plan.spans():
        if start <= time < stop:
            return code
    return None


def build_waves(plan=PLAN, rise=fine_rise, fall=fine_fall, coarse=(coarse_rise, coarse_fall),
                p0_high=0.6e-9, drop_l4_slot=None, sweep=0):
    """Waveforms of an ideal line that follows the bench plan with known delays."""
    taps, p0 = [[] for _ in range(5)], []
    for index, edge in enumerate(plan.edges[:plan.fine_edges]):
        rising = index % 2 == 0
        entered = edge + GATE
        delay = (rise if rising else fall)(fine_code_at(entered, plan))
        for tap, found in enumerate(taps):
            found.append((entered + delay * tap / 4, rising))
        if rising and (index // 2) % 8 == SAMPLED:
            p0 += [(entered, True), (entered + p0_high, False)]
    for code, _, _, slot_edges, first_rising in plan.slots:
        for index, edge in enumerate(slot_edges):
            rising = first_rising == (index % 2 == 0)
            delay = coarse[0 if rising else 1](code)
            for tap, found in enumerate(taps):
                if tap < 4 or code != drop_l4_slot:
                    found.append((edge + GATE + delay * tap / 4, rising))

    nodes = {f"v(l{tap})": ramp(found) for tap, found in enumerate(taps)}
    nodes.update({"v(p0)": ramp(p0), "v(vpwr)": [(0.0, VDD)]})
    coarse_changes = [(time, sweep if code is None else code) for time, code in plan.coarse_changes()]
    for bit in range(line_measure.COARSE_BITS):
        nodes[f"v(c{bit})"] = wire(coarse_changes, lambda code: code > bit)
    for unit in line_deck.saved_fine_wires(plan.fine_codes):
        nodes[f"v(f{unit})"] = wire(plan.fine_changes(), lambda code: code > unit)
    stop = plan.stop + 0.5e-9
    times = sorted({0.0, stop} | {round(time, 15) for points in nodes.values() for time, _ in points if 0 <= time <= stop})
    waves = {"time": times}
    for name, points in nodes.items():
        waves[name] = [sample(points, time) for time in times]
    return waves


def build_segment(plan=SEGMENT, rise=segment_rise, fall=segment_fall, drop_l1_slot=None, shift_slot=None):
    """Waveforms of an ideal segment deck that follows the segment plan with known delays."""
    taps = [[], []]
    for code, _, _, slot_edges, first_rising in plan.slots:
        for index, edge in enumerate(slot_edges):
            rising = first_rising == (index % 2 == 0)
            entered = edge + GATE + (0.5e-9 if code == shift_slot else 0.0)
            taps[0].append((entered, rising))
            if code != drop_l1_slot:
                taps[1].append((entered + (rise if rising else fall)(code), rising))
    nodes = {"v(l0)": ramp(taps[0]), "v(l1)": ramp(taps[1]), "v(vpwr)": [(0.0, VDD)], "v(f0)": [(0.0, 0.0)]}
    changes = [(time, code[0]) for time, code in plan.changes()]
    for bit in range(line_measure.COARSE_BITS):
        nodes[f"v(c{bit})"] = wire(changes, lambda code: code > bit)
    stop = plan.stop + 0.5e-9
    times = sorted({0.0, stop} | {round(time, 15) for points in nodes.values() for time, _ in points if 0 <= time <= stop})
    waves = {"time": times}
    for name, points in nodes.items():
        waves[name] = [sample(points, time) for time in times]
    return waves


def measure(waves, codes=CODES, coarse=True, segment=None):
    figures = line_measure.measure(waves, codes, coarse)[0]
    if not coarse:
        return figures
    rise, fall = line_measure.measure_segment(build_segment() if segment is None else segment, "tt")
    return line_measure.compose(figures, rise, fall)[0]


def write_waves(path, waves):
    lines = [" ".join(waves)]
    for row in zip(*waves.values()):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def known():
    return measure(build_waves())


def test_known_line(known):
    assert known["delay_min_ps"] == pytest.approx(700.0, abs=0.05)
    assert known["delay_max_ps"] == pytest.approx(700 + 450 + 14 * 360, abs=0.05)
    assert known["coarse_step_max_ps"] == pytest.approx(450.0, abs=0.05)
    assert known["coarse_step_min_ps"] == pytest.approx(360.0, abs=0.05)
    assert known["coarse_fall_step_max_ps"] == pytest.approx(460.0, abs=0.05)
    assert known["coarse_fall_step_min_ps"] == pytest.approx(350.0, abs=0.05)
    # rising: 450 against a mean of 366; falling: 460 against 359.33
    assert known["element_step_spread_pct"] == pytest.approx((460 - 5360 / 15) / (5360 / 15) * 100, abs=0.01)
    assert known["fine_sweep_coarse_code"] == 0
    # single steps are 6 ps rising and 7 ps falling
    assert known["fine_step_max_ps"] == pytest.approx(7.0, abs=0.02)
    assert known["fine_step_min_ps"] == pytest.approx(6.0, abs=0.02)
    assert known["fine_range_ps"] == pytest.approx(6.0 * 127, abs=0.05)
    assert known["fine_range_coarse_steps"] == pytest.approx(6.0 * 127 / 450, abs=1e-4)
    assert known["codes_per_coarse_step"] == pytest.approx((450 + 14 * 360) / 15 / 6.0, abs=1e-3)


def test_known_phases(known):
    # L4 low time at fine 127: 625 ps less the falling edge's extra 20 + 127 ps
    assert known["low_time_l4_min_pct"] == pytest.approx((625 - 147) / 1250 * 100, abs=0.01)
    assert known["high_time_l4_min_pct"] == pytest.approx((625 + 20) / 1250 * 100, abs=0.01)
    assert known["high_time_p0_min_pct"] == pytest.approx(48.0, abs=0.01)
    assert "low_time_p0_min_pct" not in known
    assert known["high_time_min_pct"] == pytest.approx(48.0, abs=0.01)
    assert known["low_time_min_pct"] == pytest.approx(38.24, abs=0.01)
    assert known["phase_min_pct"] == pytest.approx(38.24, abs=0.01)


def test_phase_min_from_either_phase():
    narrow_high = measure(build_waves(p0_high=0.4e-9))
    assert narrow_high["phase_min_pct"] == pytest.approx(32.0, abs=0.01)
    assert narrow_high["low_time_min_pct"] == pytest.approx(38.24, abs=0.01)


def test_fine_steps_worst_of_either_edge():
    rising_wider = measure(build_waves(rise=lambda code: 1.0e-9 + 8e-12 * code))
    assert rising_wider["fine_step_max_ps"] == pytest.approx(8.0, abs=0.02)
    assert rising_wider["fine_step_min_ps"] == pytest.approx(7.0, abs=0.02)
    dip_late = measure(build_waves(fall=lambda code: fine_fall(code) - (12e-12 if code >= 126 else 0)))
    assert dip_late["fine_step_min_ps"] == pytest.approx(-5.0, abs=0.02)
    assert dip_late["fine_step_max_ps"] == pytest.approx(7.0, abs=0.02)


def test_element_spread_in_either_order():
    # element 7 short on the rising edge, larger than the falling edge's element 0
    rising = lambda code: segment_rise(code) - (37.5e-12 if code >= 8 else 0)  # noqa: E731
    figures = measure(build_waves(), segment=build_segment(rise=rising))
    mean = (450 + 14 * 360 - 150) / 15
    assert figures["element_step_spread_pct"] == pytest.approx((210 - mean) / mean * 100, abs=0.01)
    assert figures["coarse_step_min_ps"] == pytest.approx(210.0, abs=0.05)


def test_phase_rule_skips_code_jumps():
    found = [(9.0e-9, True), (9.6e-9, False), (10.05e-9, True), (10.9e-9, False), (11.5e-9, True),
             (12.1e-9, False), (12.6e-9, True)]
    launched = [8.0e-9, 8.6e-9, 9.2e-9, 9.9e-9, 10.5e-9, 11.1e-9, 11.7e-9]
    # the 0.45 ns low phase has edges launched at code 3 and leaving at code 62
    jump = [(3, 0.0, 10e-9), (62, 10e-9, 20e-9)]
    assert line_measure.phase_widths(found, launched, jump) == pytest.approx((0.6e-9, 0.5e-9))
    step = [(3, 0.0, 10e-9), (4, 10e-9, 20e-9)]
    assert line_measure.phase_widths(found, launched, step) == pytest.approx((0.6e-9, 0.45e-9))


def test_code_that_does_not_span_the_period_fails():
    with pytest.raises(MeasureError, match="does not span"):
        measure(build_waves(rise=lambda code: 0.9e-9 + 2e-12 * code, fall=lambda code: 0.9e-9 + 2e-12 * code))


def test_sweep_deck_prints_fine_figures_only():
    codes = line_deck.SWEEP_DECKS[1]
    plan = line_deck.Plan(codes, False, "tt")
    figures, table = line_measure.measure(build_waves(plan), codes, False)
    assert "delay_min_ps" not in figures and "fine_range_coarse_steps" not in figures
    assert figures["fine_step_max_ps"] == pytest.approx(7.0, abs=0.02)
    assert [code for code, _, _ in table["steps"]] == list(range(32, 64))


def test_swapped_taps_fail():
    waves = build_waves()
    waves["v(l0)"], waves["v(l4)"] = waves["v(l4)"], waves["v(l0)"]
    with pytest.raises(MeasureError):
        measure(waves)


def test_inverted_output_fails():
    waves = build_waves()
    waves["v(l4)"] = [VDD - value for value in waves["v(l4)"]]
    with pytest.raises(MeasureError):
        measure(waves)


def test_missing_slot_edge_fails():
    with pytest.raises(MeasureError, match="edges"):
        measure(build_waves(drop_l4_slot=0))
    with pytest.raises(MeasureError, match="edges"):
        measure(build_waves(), segment=build_segment(drop_l1_slot=2))


def test_missing_column_fails():
    waves = build_waves()
    del waves["v(p0)"]
    with pytest.raises(MeasureError):
        measure(waves)


def test_inverted_fine_code_fails():
    waves = build_waves()
    waves["v(f63)"] = [VDD - value for value in waves["v(f63)"]]
    with pytest.raises(MeasureError, match="fine unit 63"):
        measure(waves)


def test_coarse_code_of_fine_part_checked():
    waves = build_waves()
    waves["v(c1)"] = [VDD] * len(waves["time"])
    with pytest.raises(MeasureError, match="coarse"):
        measure(waves)


def test_schedule_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(line_deck.deck())
    assert line_measure.schedule_of(deck) == (CODES, True)
    deck.write_text(line_deck.deck(line_deck.SWEEP_DECKS[3], False))
    assert line_measure.schedule_of(deck) == (list(range(96, 128)), False)
    deck.write_text("* a deck without its schedule\n.end\n")
    with pytest.raises(MeasureError):
        line_measure.schedule_of(deck)


def test_deck_sources_follow_the_controller():
    deck = line_deck.deck()
    source = [word for word in deck.split("Vf62 fn62 0 pwl(")[1].split(")")[0].split() if word != "+"]
    # unit 62 is off up to fine 62 and on from 63
    assert source[1] == "0" and source[-1] == "0" and "{vdd}" in source
    assert ".param fine_sweep_coarse={vdd<1.755?0:vdd<1.845?1:2}" in deck


def test_main_prints_figures(tmp_path, monkeypatch, capsys, known):
    (tmp_path / "run.sp").write_text(line_deck.deck())
    write_waves(tmp_path / line_measure.WAVES, build_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_measure.main([str(tmp_path / "run.sp")]) == 0
    out = capsys.readouterr().out
    assert "delay_min_ps = 700.0000" in out
    assert "fine step 124 to 125: rising 6.000 ps, falling 7.000 ps" in out
    assert "lock_fine_code" not in out


@pytest.mark.parametrize("waves", ["line_waves_garbled.txt", "no_such_file.txt"])
def test_bad_waveform_file_fails(tmp_path, monkeypatch, capsys, waves):
    (tmp_path / "run.sp").write_text(line_deck.deck())
    if (CASES / waves).exists():
        (tmp_path / line_measure.WAVES).write_text((CASES / waves).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_measure.main([str(tmp_path / "run.sp")]) != 0
    assert " = " not in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert line_measure.main(["benches/line.sp"]) != 0


def test_coarse_change_before_the_edge_has_passed_fails():
    # slot 5's edges enter L0 0.5 ns late, so c5 rises while the last one is in element 5
    waves = build_segment(shift_slot=5)
    with pytest.raises(MeasureError, match="coarse control 5"):
        line_measure.measure_segment(waves, "tt")


def test_known_segment():
    rise, fall = line_measure.measure_segment(build_segment(), "tt")
    assert sorted(rise) == list(range(16))
    for code in range(16):
        assert rise[code] == pytest.approx(segment_rise(code), abs=0.05e-12)
        assert fall[code] == pytest.approx(segment_fall(code), abs=0.05e-12)


def test_segment_swapped_taps_fail():
    waves = build_segment()
    waves["v(l0)"], waves["v(l1)"] = waves["v(l1)"], waves["v(l0)"]
    with pytest.raises(MeasureError):
        line_measure.measure_segment(waves, "tt")


def test_segment_short_transient_fails():
    waves = build_segment()
    keep = [index for index, time in enumerate(waves["time"]) if time < SEGMENT.stop - 2e-9]
    waves = {name: [values[index] for index in keep] for name, values in waves.items()}
    with pytest.raises(MeasureError, match="end"):
        line_measure.measure_segment(waves, "tt")


def test_compose_needs_every_code_and_the_least_delay():
    rise, fall = line_measure.measure_segment(build_segment(), "tt")
    figures = line_measure.measure(build_waves(), CODES, True)[0]
    del rise[15]
    with pytest.raises(MeasureError, match="compose"):
        line_measure.compose(figures, rise, fall)
    rise, _ = line_measure.measure_segment(build_segment(), "tt")
    del figures["delay_min_ps"]
    with pytest.raises(MeasureError, match="compose"):
        line_measure.compose(figures, rise, fall)


def test_copy_passing_every_pulse_fails():
    waves = build_waves()
    waves["v(p0)"] = list(waves["v(l0)"])
    with pytest.raises(MeasureError, match="P0"):
        measure(waves)


def test_missing_sample_pulse_fails():
    # blank the second passed pulse
    waves = build_waves()
    second = PLAN.edges[2 * (8 + SAMPLED)] + GATE
    waves["v(p0)"] = [0.0 if second - 0.1e-9 < time < second + 0.8e-9 else value
                      for time, value in zip(waves["time"], waves["v(p0)"])]
    with pytest.raises(MeasureError, match="not one in 8"):
        measure(waves)


def test_deck_for_one_process():
    deck = line_deck.deck(corner="ff")
    assert ".param fine_sweep_coarse=2" in deck and "vdd<" not in deck
    assert "Xrun_sample sample run 0 0 vpwr vpwr run_sample sky130_fd_sc_hd__and2_1" in deck
    assert "Xcopy ref step run_sample trial" in deck
    # every select comes through a driver, never straight from a source
    assert "Vrun run 0" not in deck and "Xdrive_run gate_run run run_b vpwr 0 code_driver" in deck
    segment = line_segment.deck("ss")
    assert "vdd<" not in segment and "Vrun run 0" not in segment


def test_segment_plan_needs_a_known_process():
    with pytest.raises(ValueError):
        line_segment.SegmentPlan("sf")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["line.py"])
    assert line.main() != 0
    assert " = " not in capsys.readouterr().out


def test_bench_refuses_an_unknown_process(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    with pytest.raises(line.BenchError, match="process sf"):
        line.environment()


def test_garbled_segment_waves_fail(tmp_path):
    (tmp_path / "waves.txt").write_text((CASES / "line_waves_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        line.read(tmp_path / "waves.txt", line_segment.NODES)


def test_deck_saves_every_tap():
    deck = line_deck.deck()
    assert all(tap in deck.split("\nsave")[1].split("\ntran")[0] for tap in line_deck.TAPS)
