import bisect
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line_deck  # noqa: E402
import line_measure  # noqa: E402
from loop_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
EDGE = 50e-12
RAMP_STEP = 3e-12
RAMP_POINTS = 4
GATE = 0.2e-9
PLAN = line_deck.Plan(fine_codes=6, low_codes=3, high_codes=1, hold=5)
SWEEP_COARSE = 1
COARSE_RISE = {0: 1.0e-9, 1: 1.4e-9, 2: 1.85e-9, 15: 7.05e-9}
COARSE_FALL = {0: 0.95e-9, 1: 1.3e-9, 2: 1.7e-9, 15: 6.9e-9}


def fine_rise(code):
    return 1.2e-9 + 20e-12 * code


def fine_fall(code):
    return 1.15e-9 + 10e-12 * code


def ramp_wave(edges, start_high=False):
    """Samples of a wave with a raised-cosine ramp centred on each (time, rising) edge."""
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


def code_at(time, plan=PLAN):
    return max(code for code, start, _ in plan.windows if start <= time or code == plan.windows[0][0])


def build_waves(fine_rise=fine_rise, fine_fall=fine_fall, coarse_rise=COARSE_RISE,
                p0_high=0.6e-9, drop_l4_slot=None, plan=PLAN):
    """Waveforms of an ideal line that follows the bench plan with known delays."""
    period = plan.period
    l0, l4, p0 = [], [], []
    for edge in plan.rising:
        up, down = edge + GATE, edge + GATE + period / 2
        rise_code, fall_code = code_at(edge, plan), code_at(edge + period / 2, plan)
        l0 += [(up, True), (down, False)]
        l4 += [(up + fine_rise(rise_code), True), (down + fine_fall(fall_code), False)]
        p0 += [(up, True), (up + p0_high, False)]
    for code, _, _, slot_edges, first_rising in plan.slots:
        for index, edge in enumerate(slot_edges):
            rising_edge = first_rising == (index % 2 == 0)
            delay = coarse_rise[code] if rising_edge else COARSE_FALL[code]
            l0.append((edge + GATE, rising_edge))
            if code != drop_l4_slot:
                l4.append((edge + GATE + delay, rising_edge))

    nodes = {"v(l0)": ramp_wave(l0), "v(l4)": ramp_wave(l4), "v(p0)": ramp_wave(p0)}
    nodes["v(vpwr)"] = [(0.0, VDD)]
    for bit in range(line_measure.COARSE_BITS):
        def level(code):
            code = SWEEP_COARSE if code == line_deck.SWEEP else code
            return VDD if bit < code else 0.0
        nodes[f"v(c{bit})"] = line_deck.steps_of(plan.coarse_changes, level)
    nodes["v(f0)"] = line_deck.steps_of(plan.fine_changes, lambda code: VDD if code > 0 else 0.0)
    nodes["v(f126)"] = [(0.0, 0.0)]

    stop = plan.stop + 1e-9
    times = sorted({0.0, stop} | {time for points in nodes.values() for time, _ in points if 0 <= time <= stop})
    waves = {"time": times}
    for name, points in nodes.items():
        waves[name] = [sample(points, time) for time in times]
    return waves


def measure(waves):
    return line_measure.measure(waves, PLAN)[0]


def write_waves(path, waves):
    names = list(waves)
    lines = [" ".join(names)]
    for row in zip(*waves.values()):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_known_line():
    figures = measure(build_waves())
    assert figures["delay_min_ps"] == pytest.approx(1000.0, abs=0.05)
    assert figures["delay_max_ps"] == pytest.approx(7050.0, abs=0.05)
    # 2 to 15 is taken as thirteen equal steps of 400 ps
    assert figures["coarse_step_max_ps"] == pytest.approx(450.0, abs=0.05)
    assert figures["coarse_step_min_ps"] == pytest.approx(400.0, abs=0.05)
    assert figures["fine_sweep_coarse_code"] == SWEEP_COARSE
    assert figures["fine_step_max_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["fine_step_min_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["fine_fall_step_max_ps"] == pytest.approx(10.0, abs=0.05)
    # six codes of 20 ps, taken over the 127 codes of the line
    assert figures["fine_range_coarse_steps"] == pytest.approx(20.0 * 127 / 450.0, abs=1e-4)
    assert figures["codes_per_coarse_step"] == pytest.approx((400.0 + 450.0 + 400.0) / 3 / 20.0, abs=1e-3)
    # L4 loses 50 ps plus 10 ps a code of its 625 ps high time
    assert figures["high_time_l4_min_pct"] == pytest.approx(525.0 / 1250.0 * 100, abs=1e-3)
    assert figures["high_time_p0_min_pct"] == pytest.approx(48.0, abs=1e-3)
    assert figures["high_time_min_pct"] == pytest.approx(42.0, abs=1e-3)
    assert figures["lock_fine_code"] == 3


def test_sparse_slow_plan_gives_range_only():
    plan = line_deck.Plan(fine_codes=[0, 1, 4, 5], low_codes=3, high_codes=1, hold=5, period=3.2e-9)
    figures = line_measure.measure(build_waves(plan=plan), plan)[0]
    # 100 ps over codes 0 to 5, taken over the 127 codes of the line
    assert figures["fine_range_coarse_steps"] == pytest.approx(20.0 * 127 / 450.0, abs=1e-4)
    assert figures["delay_min_ps"] == pytest.approx(1000.0, abs=0.05)
    assert "fine_step_max_ps" not in figures and "fine_step_min_ps" not in figures
    assert "high_time_min_pct" not in figures


def test_steps_in_either_order():
    bump_early = measure(build_waves(fine_rise=lambda code: fine_rise(code) + (15e-12 if code >= 2 else 0)))
    assert bump_early["fine_step_max_ps"] == pytest.approx(35.0, abs=0.05)
    dip_late = measure(build_waves(fine_rise=lambda code: fine_rise(code) - (30e-12 if code >= 4 else 0)))
    assert dip_late["fine_step_min_ps"] == pytest.approx(-10.0, abs=0.05)
    assert dip_late["fine_step_max_ps"] == pytest.approx(20.0, abs=0.05)


def test_high_time_least_of_either_node():
    wide_p0 = measure(build_waves(p0_high=0.6e-9))
    narrow_p0 = measure(build_waves(p0_high=0.45e-9))
    assert wide_p0["high_time_min_pct"] == pytest.approx(42.0, abs=1e-3)
    assert narrow_p0["high_time_min_pct"] == pytest.approx(36.0, abs=1e-3)


def test_coarse_steps_in_either_order():
    figures = measure(build_waves(coarse_rise={0: 1.0e-9, 1: 1.5e-9, 2: 1.85e-9, 15: 7.05e-9}))
    assert figures["coarse_step_max_ps"] == pytest.approx(500.0, abs=0.05)
    assert figures["coarse_step_min_ps"] == pytest.approx(350.0, abs=0.05)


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
    with pytest.raises(MeasureError, match="slot"):
        measure(build_waves(drop_l4_slot=2))


def test_missing_column_fails():
    waves = build_waves()
    del waves["v(p0)"]
    with pytest.raises(MeasureError):
        measure(waves)


def test_no_lock_code_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text(line_deck.deck(PLAN))
    write_waves(tmp_path / line_measure.WAVES, build_waves(fine_rise=lambda code: 0.9e-9 + 20e-12 * code))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_measure.main([str(tmp_path / "run.sp")]) != 0
    output = capsys.readouterr()
    assert " = " not in output.out and "lock delay" in output.err


def test_schedule_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(line_deck.deck(PLAN))
    plan = line_measure.schedule_of(deck)
    assert (plan.fine_codes, plan.low_codes, plan.high_codes, plan.hold) == (list(range(6)), 3, 1, 5)
    assert plan.period == pytest.approx(line_deck.PERIOD)
    deck.write_text("* a deck without its schedule\n.end\n")
    with pytest.raises(MeasureError):
        line_measure.schedule_of(deck)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text(line_deck.deck(PLAN))
    write_waves(tmp_path / line_measure.WAVES, build_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_measure.main([str(tmp_path / "run.sp")]) == 0
    assert "delay_min_ps = 1000.0000" in capsys.readouterr().out


@pytest.mark.parametrize("waves", ["line_waves_garbled.txt", "no_such_file.txt"])
def test_bad_waveform_file_fails(tmp_path, monkeypatch, capsys, waves):
    (tmp_path / "run.sp").write_text(line_deck.deck(PLAN))
    if (CASES / waves).exists():
        (tmp_path / line_measure.WAVES).write_text((CASES / waves).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_measure.main([str(tmp_path / "run.sp")]) != 0
    assert " = " not in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert line_measure.main(["benches/line.sp"]) != 0


def test_inverted_fine_code_fails():
    waves = build_waves()
    waves["v(f0)"] = [VDD - value for value in waves["v(f0)"]]
    with pytest.raises(MeasureError, match="fine unit 0"):
        measure(waves)


def test_coarse_code_of_slot_checked():
    waves = build_waves()
    waves["v(c0)"] = [VDD] * len(waves["time"])
    with pytest.raises(MeasureError, match="coarse"):
        measure(waves)
