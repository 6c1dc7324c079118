import bisect
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fine_bank_measure as measure  # noqa: E402
import gen_fine_bank  # noqa: E402
from line_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
LAG = 0.3e-9
WIRE_DELAY = 0.1e-9
RAMP_STEP = 3e-12
RAMP_POINTS = 4
PLAN = gen_fine_bank.Plan("fine_bank")
LOCK = gen_fine_bank.Plan("segment_lock")


def rise_ps(coarse, fine):
    return 250 + 120 * coarse + 1.5 * fine


def fall_ps(coarse, fine):
    return 260 + 120 * coarse + 1.8 * fine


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


def code_at(time, plan=PLAN):
    for coarse, fine, start, stop in plan.spans():
        if start <= time < stop:
            return coarse, fine
    return plan.codes[-1]


def wire(changes, on, shift=0.0):
    level, flips = on(changes[0][1]), []
    for time, code in changes[1:]:
        if on(code) != level:
            level = on(code)
            flips.append((time + shift, level))
    return ramp(flips, on(changes[0][1]))


def build_waves(rise=rise_ps, fall=fall_ps, drop_l1_edges=(), coarse_shift=0.0, plan=PLAN):
    """Waveforms of an ideal segment that follows the bench plan with known delays."""
    l0, l1 = [], []
    for index, edge in enumerate(plan.edges):
        rising = index % 2 == 0
        entered = edge + LAG
        delay = (rise if rising else fall)(*code_at(entered, plan)) * 1e-12
        l0.append((entered, rising))
        if index not in drop_l1_edges:
            l1.append((entered + delay, rising))
    nodes = {"v(l0)": ramp(l0), "v(l1)": ramp(l1), "v(vpwr)": [(0.0, VDD)]}
    changes = [(start + WIRE_DELAY, code) for start, code in plan.changes()]
    for bit in range(measure.COARSE_SAVED):
        nodes[f"v(c{bit})"] = wire(changes, lambda code: code[0] > bit, coarse_shift)
    for unit in gen_fine_bank.saved_fine_wires(plan.codes):
        nodes[f"v(f{unit})"] = wire(changes, lambda code: code[1] > unit)
    stop = plan.stop + 0.5e-9
    times = sorted({0.0, stop} | {round(time, 15) for points in nodes.values() for time, _ in points if 0 <= time <= stop})
    waves = {"time": times}
    for name, points in nodes.items():
        waves[name] = [sample(points, time) for time in times]
    return waves


def write_waves(path, waves):
    lines = [" ".join(waves)]
    for row in zip(*waves.values()):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def known():
    return measure.figures(build_waves(), PLAN)[0]


def test_known_segment(known):
    assert known["rise_delay_code0_ps"] == pytest.approx(250.0, abs=0.05)
    assert known["fall_delay_code0_ps"] == pytest.approx(260.0, abs=0.05)
    assert known["rise_step_min_ps"] == pytest.approx(1.5, abs=0.02)
    assert known["fall_step_min_ps"] == pytest.approx(1.8, abs=0.02)
    # the falling edge gains 1.8 ps a code against 1.5, so the mismatch is negative
    assert known["rise_fall_mismatch_pct"] == pytest.approx(-0.3 / 1.65 * 100, abs=0.05)
    # 10 ps at fine 0, 10 + 0.3 * 127 at fine 127; coarse adds the same to both edges
    assert known["fall_less_rise_max_ps"] == pytest.approx(10 + 0.3 * 127, abs=0.05)
    assert known["fall_less_rise_min_ps"] == pytest.approx(10.0, abs=0.05)


def test_every_code_timed():
    _, rise, fall = measure.figures(build_waves(), PLAN)
    assert sorted(rise) == sorted(gen_fine_bank.DECKS["fine_bank"])
    assert rise[(0, 108)] == pytest.approx(rise_ps(0, 108) * 1e-12, abs=0.05e-12)
    _, rise, fall = measure.figures(build_waves(plan=LOCK), LOCK)
    assert sorted(rise) == sorted(gen_fine_bank.DECKS["segment_lock"])
    assert rise[(2, 108)] == pytest.approx(rise_ps(2, 108) * 1e-12, abs=0.05e-12)
    assert fall[(1, 20)] == pytest.approx(fall_ps(1, 20) * 1e-12, abs=0.05e-12)


def test_each_deck_prints_its_own_figures(known):
    lock = measure.figures(build_waves(plan=LOCK), LOCK)[0]
    assert "rise_fall_mismatch_pct" in known and "lock_coarse_800" not in known
    assert "lock_coarse_800" in lock and "rise_step_min_ps" not in lock


def test_unknown_deck_fails():
    with pytest.raises(ValueError, match="nokit"):
        gen_fine_bank.Plan("nokit")


def test_smallest_step_in_either_order():
    late_dip = measure.figures(build_waves(rise=lambda c, f: rise_ps(c, f) - (2.0 if f >= 66 else 0)), PLAN)[0]
    early_dip = measure.figures(build_waves(rise=lambda c, f: rise_ps(c, f) - (1.0 if f >= 2 else 0)), PLAN)[0]
    assert late_dip["rise_step_min_ps"] == pytest.approx(-0.5, abs=0.02)
    assert early_dip["rise_step_min_ps"] == pytest.approx(0.5, abs=0.02)
    assert late_dip["fall_step_min_ps"] == pytest.approx(1.8, abs=0.02)


def test_mismatch_worst_in_either_order():
    # the rising gain runs ahead at 63 to 66, or behind at 124 to 127
    ahead_mid = measure.figures(build_waves(
        rise=lambda c, f: 250 + 120 * c + 1.8 * f + (20 if 63 <= f <= 66 else 0),
        fall=lambda c, f: 260 + 120 * c + 1.8 * f), PLAN)[0]
    behind_top = measure.figures(build_waves(
        rise=lambda c, f: 250 + 120 * c + 1.8 * f - (30 if f >= 124 else 0),
        fall=lambda c, f: 260 + 120 * c + 1.8 * f), PLAN)[0]
    assert ahead_mid["rise_fall_mismatch_pct"] == pytest.approx(20 / (1.8 * 63 + 10) * 100, abs=0.05)
    assert behind_top["rise_fall_mismatch_pct"] == pytest.approx(-30 / (1.8 * 124 - 15) * 100, abs=0.05)


def test_fall_less_rise_extremes_in_either_order():
    # the difference grows 4 ps a coarse code, so its extreme is at coarse 3, the highest timed
    high_at_coarse_three = measure.figures(build_waves(
        rise=lambda c, f: 250 + 100 * c + f, fall=lambda c, f: 250 + 104 * c + f, plan=LOCK), LOCK)[0]
    low_at_coarse_three = measure.figures(build_waves(
        rise=lambda c, f: 250 + 104 * c + f, fall=lambda c, f: 250 + 100 * c + f, plan=LOCK), LOCK)[0]
    assert high_at_coarse_three["fall_less_rise_max_ps"] == pytest.approx(12.0, abs=0.05)
    assert high_at_coarse_three["fall_less_rise_min_ps"] == pytest.approx(0.0, abs=0.05)
    assert high_at_coarse_three["fall_less_rise_worst_ps"] == pytest.approx(12.0, abs=0.05)
    assert low_at_coarse_three["fall_less_rise_max_ps"] == pytest.approx(0.0, abs=0.05)
    assert low_at_coarse_three["fall_less_rise_min_ps"] == pytest.approx(-12.0, abs=0.05)
    assert low_at_coarse_three["fall_less_rise_worst_ps"] == pytest.approx(-12.0, abs=0.05)


def test_swapped_nodes_fail():
    waves = build_waves()
    waves["v(l0)"], waves["v(l1)"] = waves["v(l1)"], waves["v(l0)"]
    with pytest.raises(MeasureError):
        measure.figures(waves, PLAN)


def test_inverted_output_fails():
    waves = build_waves()
    waves["v(l1)"] = [VDD - value for value in waves["v(l1)"]]
    with pytest.raises(MeasureError):
        measure.figures(waves, PLAN)


def test_missing_edge_fails():
    with pytest.raises(MeasureError, match="edges"):
        measure.figures(build_waves(drop_l1_edges=(40, 41)), PLAN)


def test_edge_outside_its_cycle_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.figures(build_waves(rise=lambda c, f: 1300.0, fall=lambda c, f: 1300.0), PLAN)


def test_inverted_fine_wire_fails():
    waves = build_waves()
    waves["v(f65)"] = [VDD - value for value in waves["v(f65)"]]
    with pytest.raises(MeasureError, match="fine unit 65"):
        measure.figures(waves, PLAN)


def test_coarse_change_beside_an_edge_fails():
    # 0.2 ns later puts the coarse crossing 75 ps before the next L0 edge
    with pytest.raises(MeasureError, match="next to an L0 edge"):
        measure.figures(build_waves(coarse_shift=0.2e-9, plan=LOCK), LOCK)


def test_coarse_change_in_the_wrong_phase_fails():
    with pytest.raises(MeasureError, match="coarse control"):
        measure.figures(build_waves(coarse_shift=LOCK.period / 2, plan=LOCK), LOCK)
    assert measure.figures(build_waves(coarse_shift=0.1e-9, plan=LOCK), LOCK)[0]["fall_less_rise_lock_worst_ps"] > 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / gen_fine_bank.WAVES, build_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["fine_bank"]) == 0
    out = capsys.readouterr().out
    assert "rise_step_min_ps = 1.5" in out
    assert "coarse 0 fine 108: rising 412.00 ps, falling 454.40 ps" in out
    write_waves(tmp_path / gen_fine_bank.WAVES, build_waves(plan=LOCK))
    assert measure.main(["segment_lock"]) == 0
    out = capsys.readouterr().out
    assert "coarse 2 fine 108: rising 652.00 ps, falling 694.40 ps" in out
    assert "fall_less_rise_lock_worst_ps = " in out


def test_main_reads_the_deck_it_is_given(tmp_path, monkeypatch, capsys):
    # waves of the lock deck read as the fine_bank deck have the wrong number of edges
    write_waves(tmp_path / gen_fine_bank.WAVES, build_waves(plan=LOCK))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["fine_bank"]) != 0
    assert measure.main([]) != 0
    assert measure.main(["nokit"]) != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("waves", ["fine_bank_waves_garbled.txt", "no_such_file.txt"])
def test_bad_waveform_file_fails(tmp_path, monkeypatch, capsys, waves):
    if (CASES / waves).exists():
        (tmp_path / gen_fine_bank.WAVES).write_text((CASES / waves).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["fine_bank"]) != 0
    assert " = " not in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["fine_bank"]) != 0


def test_deck_has_no_inverted_code_source():
    deck = gen_fine_bank.deck(PLAN)
    assert "Xrx ref_in ref vpwr 0 rx" in deck
    # unit 0 is on from fine 1, so its source rises at the first change
    source = [word for word in deck.split("Vf0 fn0 0 pwl(")[1].split(")")[0].split() if word != "+"]
    assert source[1] == "0" and source[3] == "0" and source[5] == "{vdd}"


def lock_rise(coarse, fine):
    # a segment of 172, 252, 332 and 412 ps at fine 22: the search stops at coarse 1 for
    # 800 MHz (312.5 ps) and at coarse 2 for 667 MHz (375 ps)
    return 150 + 80 * coarse + fine


def test_lock_coarse_codes_from_the_search():
    result = measure.figures(build_waves(rise=lock_rise, fall=lambda c, f: lock_rise(c, f) + 2, plan=LOCK), LOCK)[0]
    assert result["lock_coarse_800"] == 1
    assert result["lock_coarse_667"] == 2
    assert result["fall_less_rise_lock_worst_ps"] == pytest.approx(2.0, abs=0.05)


def test_lock_range_worst_in_either_order():
    # coarse 0 lies outside the lock range, so its 20 ps count only in the figures over every code
    def late_at_one(c, f):
        return lock_rise(c, f) + (20 if c == 0 else 6 if (c, f) == (1, 106) else -3 if (c, f) == (2, 20) else 0)

    def early_at_two(c, f):
        return lock_rise(c, f) + (20 if c == 0 else 3 if (c, f) == (1, 106) else -6 if (c, f) == (2, 20) else 0)

    one = measure.figures(build_waves(rise=lock_rise, fall=late_at_one, plan=LOCK), LOCK)[0]
    two = measure.figures(build_waves(rise=lock_rise, fall=early_at_two, plan=LOCK), LOCK)[0]
    assert one["fall_less_rise_lock_worst_ps"] == pytest.approx(6.0, abs=0.05)
    assert one["fall_less_rise_lock_min_ps"] == pytest.approx(-3.0, abs=0.05)
    assert two["fall_less_rise_lock_worst_ps"] == pytest.approx(-6.0, abs=0.05)
    assert two["fall_less_rise_lock_max_ps"] == pytest.approx(3.0, abs=0.05)
    assert one["fall_less_rise_worst_ps"] == pytest.approx(20.0, abs=0.05)


def test_search_past_the_timed_codes_fails():
    # coarse 3 at fine 22 is 272 ps, short of 375 ps, so the search would go on to coarse 4
    with pytest.raises(MeasureError, match="coarse 4 is not timed"):
        measure.figures(build_waves(rise=lambda c, f: 100 + 50 * c + f, fall=lambda c, f: 100 + 50 * c + f, plan=LOCK), LOCK)
