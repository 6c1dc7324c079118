import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loop_measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1.25e-9
VDD = 1.8


def hold_trace():
    return loop_measure.read_trace(CASES / "loop_trace_hold.txt")


# P0 fires once a controller cycle; L4 leads it by 20 and 14 ps, then lags by 5 ps and leads by 4 ps
P0_RISES = [8.0e-9, 18.0e-9, 28.0e-9, 38.0e-9, 48.0e-9, 58.0e-9, 68.0e-9]
L4_RISES = [8.0e-9, 17.980e-9, 27.986e-9, 38.005e-9, 47.996e-9, 58.0e-9, 68.0e-9]


def test_settle_known_answer():
    settled = loop.settle_figures(loop_measure.read_trace(CASES / "loop_trace_settle.txt"), PERIOD)
    assert settled == {"settle_cycles": 52, "preset_error_codes": 3, "lock_code": (0, 66)}


def test_settle_needs_lock_held_long_enough():
    # lock rises at 45 ns and again at 65 ns, for three rows only
    assert loop.settle_figures(loop_measure.read_trace(CASES / "loop_trace_known.txt"), PERIOD) is None


def test_settle_out_of_range_is_no_lock():
    trace = loop_measure.read_trace(CASES / "loop_trace_settle.txt")
    trace.cycles[-2]["out_of_range"] = "1"
    assert loop.settle_figures(trace, PERIOD) is None


def test_locked_code_is_lowest_of_the_dither():
    rows = [{"coarse": 1, "fine": fine} for fine in (52, 51, 51, 52)]
    assert loop_measure.locked_code(rows, 0) == (1, 51)
    rows[2]["coarse"] = 2
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.locked_code(rows, 0)


def test_hold_votes_known_answer():
    trace = hold_trace()
    votes = loop_measure.hold_votes(trace, L4_RISES, P0_RISES, PERIOD)
    assert [vote["edge"] for vote in votes] == pytest.approx([25e-9, 35e-9, 45e-9, 55e-9])
    assert [(vote["before"], vote["after"], vote["early"]) for vote in votes] == [
        (66, 67, "1"), (67, 68, "1"), (68, 67, "0"), (67, 68, "1")]
    assert [vote["phase_error"] for vote in votes] == pytest.approx([-20e-12, -14e-12, 5e-12, -4e-12], abs=1e-16)

    judged = loop_measure.judge_votes(votes, trace.cycles, 12e-12)
    assert judged == {"count_errors": 0, "sign_errors": 0, "judged": 2}
    # with a 4.5 ps margin the lagging L4 is judged too, and agrees with its late decision
    assert loop_measure.judge_votes(votes, trace.cycles, 4.5e-12)["judged"] == 3


def test_wrong_sign_is_caught():
    lagging = [rise + 40e-12 if rise == 17.980e-9 else rise for rise in L4_RISES]
    trace = hold_trace()
    votes = loop_measure.hold_votes(trace, lagging, P0_RISES, PERIOD)
    assert votes[0]["phase_error"] == pytest.approx(20e-12, abs=1e-16)
    assert loop_measure.judge_votes(votes, trace.cycles, 12e-12)["sign_errors"] == 1


@pytest.mark.parametrize("row, field, value", [
    (2, "fine", 65),          # an early vote that moves the code down
    (5, "fine", 69),          # a move on an edge without a vote
    (6, "lock", "0"),         # lock dropped in the hold run
    (4, "coarse", 1),         # a coarse change
    (3, "early", "x"),        # an unknown decision on a vote edge
])
def test_count_errors(row, field, value):
    trace = hold_trace()
    votes = loop_measure.hold_votes(trace, L4_RISES, P0_RISES, PERIOD)
    trace.cycles[row][field] = value
    if field == "early":
        votes = loop_measure.hold_votes(trace, L4_RISES, P0_RISES, PERIOD)
    assert loop_measure.judge_votes(votes, trace.cycles, 12e-12)["count_errors"] >= 1


def test_vote_without_one_p0_edge_fails():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.hold_votes(hold_trace(), L4_RISES, [rise for rise in P0_RISES if rise != 28.0e-9], PERIOD)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.hold_votes(hold_trace(), L4_RISES, P0_RISES + [28.5e-9], PERIOD)


def test_trace_without_votes_fails():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.hold_votes(loop_measure.read_trace(CASES / "loop_trace_known.txt"), L4_RISES, P0_RISES, PERIOD)


def good_hold():
    return {"count_errors": 0, "sign_errors": 0, "judged": 2, "divide_errors": 0,
            "quarter_error": 8e-12, "quarter_fall_error": -9e-12, "power": 3.6e-3}


def test_bench_figures_locked():
    settled = {"settle_cycles": 52, "preset_error_codes": 3, "lock_code": (0, 66)}
    figures = loop.bench_figures(settled, good_hold())
    assert figures["locked"] == 1
    assert figures["quarter_error_ps"] == pytest.approx(8.0)
    assert figures["quarter_fall_error_ps"] == pytest.approx(-9.0)
    assert figures["power_mw"] == pytest.approx(3.6)
    assert figures["settle_cycles"] == 52


@pytest.mark.parametrize("name, value", [
    ("count_errors", 1), ("sign_errors", 1), ("judged", 0), ("divide_errors", 2)])
def test_bench_figures_not_locked(name, value):
    settled = {"settle_cycles": 52, "preset_error_codes": 3, "lock_code": (0, 66)}
    hold = dict(good_hold(), **{name: value})
    figures = loop.bench_figures(settled, hold)
    assert figures["locked"] == 0
    assert "quarter_error_ps" not in figures and "power_mw" not in figures


def test_bench_figures_without_settle():
    assert loop.bench_figures(None, None) == {"locked": 0}
    assert "locked" not in loop.bench_figures(None, good_hold(), hold_only=True)


def square(rises, falls):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, VDD), (fall - 10e-12, VDD), (fall + 10e-12, 0.0)]
    return points


def sample(points, times):
    values, i = [], 0
    for when in times:
        while i + 1 < len(points) and points[i + 1][0] <= when:
            i += 1
        if i + 1 == len(points):
            values.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[i], points[i + 1]
        values.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0))
    return values


def hold_waves():
    """Clean clocks over the hold trace: the quarter tap 60 ps late while the code moves,
    then 8 ps late (rising) and 9 ps early (falling) on its first edges in the window,
    and 3 ps late and 5 ps early after that."""
    ref_rises = [0.2e-9 + k * PERIOD for k in range(64)]
    ref_falls = [rise + PERIOD / 2 for rise in ref_rises]
    late_rise = [60e-12 if k <= 46 else 8e-12 if k == 47 else 3e-12 for k in range(64)]
    late_fall = [60e-12 if k <= 46 else -9e-12 if k == 47 else -5e-12 for k in range(64)]
    quarter_rises = [rise + PERIOD / 4 + late for rise, late in zip(ref_rises, late_rise)]
    quarter_falls = [fall + PERIOD / 4 + late for fall, late in zip(ref_falls, late_fall)]
    div_rises = [5e-9 + k * 8 * PERIOD for k in range(8)]
    signals = {
        "v(clk_ref_out)": square(ref_rises, ref_falls),
        "v(clk_q_out)": square(quarter_rises, quarter_falls),
        "v(clk_div)": square(div_rises, [rise + 4 * PERIOD for rise in div_rises]),
        "v(xcore.l4)": square(L4_RISES, [rise + 0.6e-9 for rise in L4_RISES]),
        "v(xcore.p0)": square(P0_RISES, [rise + 0.6e-9 for rise in P0_RISES]),
    }
    times = sorted({0.0, 80.4e-9, *(when for points in signals.values() for when, _ in points)})
    waves = {"time": times}
    for name in loop.HOLD_SAVED:
        waves[name] = [-2e-3] * len(times) if name == "i(Vsup)" else sample(signals[name], times)
    return waves


def test_hold_figures_known_waves():
    votes, figures = loop.hold_figures(hold_waves(), hold_trace(), PERIOD, VDD)
    assert len(votes) == 4
    assert figures["count_errors"] == 0 and figures["sign_errors"] == 0 and figures["judged"] == 2
    assert figures["divide_errors"] == 0
    # the window opens three reference cycles after the last vote edge at 55 ns
    assert figures["quarter_error"] == pytest.approx(8e-12, abs=1e-15)
    assert figures["quarter_fall_error"] == pytest.approx(-9e-12, abs=1e-15)
    assert figures["power"] == pytest.approx(3.6e-3, rel=1e-9)


def test_hold_figures_missing_column_fails():
    waves = hold_waves()
    del waves["v(xcore.p0)"]
    with pytest.raises(loop_measure.MeasureError):
        loop.hold_figures(waves, hold_trace(), PERIOD, VDD)


def test_quarter_start_known_answer():
    assert loop_measure.quarter_start(55e-9, PERIOD, 3) == pytest.approx(58.75e-9)
    assert loop_measure.quarter_start(55e-9, 1.5e-9, 3) == pytest.approx(59.5e-9)


def test_falling_quarter_error_known_answer():
    time, ref, quarter, _ = loop_measure.read_waves(CASES / "loop_waves_known.txt").values()
    ref_falls = loop_measure.crossings(time, ref, 0.9, rising=False)
    quarter_falls = loop_measure.crossings(time, quarter, 0.9, rising=False)
    errors = loop_measure.quarter_errors(ref_falls, quarter_falls, 1e-9, start=0.0)
    assert errors == pytest.approx([25e-12], abs=1e-16)


def test_divide_errors():
    edges = [5e-9 + k * 10e-9 for k in range(5)]
    assert loop_measure.divide_errors(edges, PERIOD, 8) == 0
    assert loop_measure.divide_errors(edges[:2] + [edges[2] + PERIOD] + edges[3:], PERIOD, 8) == 2
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.divide_errors(edges[:1], PERIOD, 8)


def test_run_must_reach_its_finish():
    trace = hold_trace()
    waves = {"time": [0.0, 79e-9]}
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.check_finished(waves, trace, 200e-9)
    loop_measure.check_finished({"time": [0.0, 80.4e-9]}, trace, 200e-9)


def test_log_failures():
    assert loop.log_failure((CASES / "loop_log_stopped.txt").read_text()) is None
    assert loop.log_failure((CASES / "loop_log_iterlim.txt").read_text()) is not None
    assert loop.log_failure("Warning: Timestep too small at time 1e-9\n") is not None
    assert loop.log_failure("doAnalyses: iteration limit reached\n") is not None
