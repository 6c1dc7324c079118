import bisect
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line_deck  # noqa: E402
import line_measure  # noqa: E402
from line_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
GATE = 0.2e-9
WIRE_DELAY = 0.1e-9
RAMP_STEP = 3e-12
RAMP_POINTS = 4
CODES = line_deck.SIGNOFF_FINE_CODES
PLAN = line_deck.Plan(CODES, True, "tt")


def fine_rise(code):
    return 1.0e-9 + 6e-12 * code


def fine_fall(code):
    return 1.02e-9 + 7e-12 * code


def coarse_rise(code):
    return 0.7e-9 + (0.45e-9 if code else 0) + 0.36e-9 * max(code - 1, 0)


def coarse_fall(code):
    return 0.72e-9 + (0.46e-9 if code else 0) + 0.35e-9 * max(code - 1, 0)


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
        p0.append((entered if rising else entered - plan.period / 2 + p0_high, rising))
    for code, _, _, slot_edges, first_rising in plan.slots:
        for index, edge in enumerate(slot_edges):
            rising = first_rising == (index % 2 == 0)
            p0.append((edge + GATE, rising))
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


def measure(waves, codes=CODES, coarse=True):
    return line_measure.measure(waves, codes, coarse)[0]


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
    assert known["low_time_p0_min_pct"] == pytest.approx(52.0, abs=0.01)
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
    rising = lambda code: coarse_rise(code) - (150e-12 if code >= 8 else 0)  # noqa: E731
    figures = measure(build_waves(coarse=(rising, coarse_fall)))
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
        measure(build_waves(drop_l4_slot=2))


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
    # slot 5's edges reach L3 after the change to coarse 6
    slow = lambda code: coarse_rise(code) * (1.4 if code == 5 else 1.0)  # noqa: E731
    slow_fall = lambda code: coarse_fall(code) * (1.4 if code == 5 else 1.0)  # noqa: E731
    with pytest.raises(MeasureError, match="coarse control 5"):
        measure(build_waves(coarse=(slow, slow_fall)))


def test_deck_saves_every_tap():
    deck = line_deck.deck()
    assert all(tap in deck.split("\nsave")[1].split("\ntran")[0] for tap in line_deck.TAPS)
