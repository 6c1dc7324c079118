import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_reduce  # noqa: E402
import loop_measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1e-9


def known_waves():
    time, ref, quarter, current = loop_measure.read_waves(CASES / "loop_waves_known.txt").values()
    return time, ref, quarter, current


def test_crossings_rising_and_falling():
    time, ref, quarter, _ = known_waves()
    assert loop_measure.crossings(time, ref, 0.9) == pytest.approx([0.1e-9, 1.1e-9], abs=1e-15)
    assert loop_measure.crossings(time, ref, 0.9, rising=False) == pytest.approx([0.55e-9, 1.55e-9], abs=1e-15)
    assert loop_measure.crossings(time, quarter, 0.9) == pytest.approx([0.357e-9, 1.338e-9], abs=1e-15)


def test_quarter_error_known_answer():
    time, ref, quarter, _ = known_waves()
    ref_edges = loop_measure.crossings(time, ref, 0.9)
    quarter_edges = loop_measure.crossings(time, quarter, 0.9)

    errors = loop_measure.quarter_errors(ref_edges, quarter_edges, PERIOD, start=0.0)
    assert errors == pytest.approx([7e-12, -12e-12], abs=1e-16)
    assert loop_measure.worst(errors) == pytest.approx(-12e-12, abs=1e-16)

    # only the second edge after the start time
    later = loop_measure.quarter_errors(ref_edges, quarter_edges, PERIOD, start=1.0e-9)
    assert later == pytest.approx([-12e-12], abs=1e-16)


def test_quarter_error_swapped_taps_differ():
    time, ref, quarter, _ = known_waves()
    ref_edges = loop_measure.crossings(time, ref, 0.9)
    quarter_edges = loop_measure.crossings(time, quarter, 0.9)
    swapped = loop_measure.quarter_errors(quarter_edges, ref_edges, PERIOD, start=0.0)
    assert all(abs(error) > 100e-12 for error in swapped)


def test_worst_keeps_sign_in_either_order():
    assert loop_measure.worst([3e-12, -8e-12]) == -8e-12
    assert loop_measure.worst([-8e-12, 3e-12]) == -8e-12
    assert loop_measure.worst([9e-12, -4e-12]) == 9e-12
    assert loop_measure.worst([-4e-12, 9e-12]) == 9e-12


def test_worst_of_nothing_fails():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.worst([])


def test_power_over_a_current_step():
    time, _, _, current = known_waves()
    # 1 mA to 0.55 ns of the window, a ramp to 3 mA, then 3 mA: 1.8 mA mean
    power = loop_measure.average_power(time, current, 1.8, 0.5e-9, 1.5e-9)
    assert power == pytest.approx(1.8 * 1.8e-3, rel=1e-9)
    assert loop_measure.average_power(time, current, 1.8, 0.1e-9, 0.9e-9) == pytest.approx(1.8e-3, rel=1e-9)


def test_power_window_outside_run_fails():
    time, _, _, current = known_waves()
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.average_power(time, current, 1.8, 1.5e-9, 2.5e-9)


def test_trace_known_answer():
    preset, release, finish, cycles = loop_measure.read_trace(CASES / "loop_trace_known.txt")
    assert preset == (1, 60)
    assert release == pytest.approx(20.5e-9)
    assert finish == pytest.approx(85e-9)
    assert len(cycles) == 9
    assert cycles[0]["state"] is None
    assert cycles[3]["fine"] == 52

    # lock rises at 45 ns but drops again, so it holds from 65 ns
    start = loop_measure.lock_start(cycles)
    assert start == 6
    assert cycles[start]["time"] == pytest.approx(65e-9)


def test_lock_start_none_when_lock_falls_last():
    rows = [{"lock": value} for value in ("0", "1", "1", "0")]
    assert loop_measure.lock_start(rows) is None
    rows = [{"lock": value} for value in ("1", "1", "0", "1")]
    assert loop_measure.lock_start(rows) == 3


@pytest.mark.parametrize("name", ["loop_waves_garbled.txt", "no_such_waves.txt"])
def test_bad_waves_fail(name):
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.read_waves(CASES / name)


@pytest.mark.parametrize("name", ["loop_trace_garbled.txt", "loop_trace_no_release.txt", "no_such_trace.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.read_trace(CASES / name)


def fall_waves(name):
    time, ref, quarter, _ = loop_measure.read_waves(CASES / name).values()
    return time, ref, quarter


def test_quarter_fall_error_known_answer():
    time, ref, quarter = fall_waves("loop_waves_fall.txt")
    errors = loop_measure.quarter_fall_errors(time, ref, quarter, 0.9, PERIOD, start=0.0)
    assert errors == pytest.approx([9e-12, -14e-12], abs=1e-16)

    # only the second falling edge after the start time
    later = loop_measure.quarter_fall_errors(time, ref, quarter, 0.9, PERIOD, start=1.0e-9)
    assert later == pytest.approx([-14e-12], abs=1e-16)


def test_quarter_fall_error_times_falling_edges_only():
    # the rising edges of the same file give +7, -12 and +3 ps
    time, ref, quarter = fall_waves("loop_waves_fall.txt")
    rising = loop_measure.quarter_errors(loop_measure.crossings(time, ref, 0.9),
                                         loop_measure.crossings(time, quarter, 0.9), PERIOD, 0.0)
    assert rising == pytest.approx([7e-12, -12e-12, 3e-12], abs=1e-16)
    falling = loop_measure.quarter_fall_errors(time, ref, quarter, 0.9, PERIOD, start=0.0)
    assert falling != pytest.approx(rising[:2], abs=1e-13)


def test_quarter_fall_error_swapped_taps_fail_the_check():
    time, ref, quarter = fall_waves("loop_waves_fall.txt")
    swapped = loop_measure.quarter_fall_errors(time, quarter, ref, 0.9, PERIOD, start=0.0)
    assert all(abs(error) > 100e-12 for error in swapped)


@pytest.mark.parametrize("name, expected", [("loop_waves_fall.txt", -14e-12),
                                            ("loop_waves_fall_other.txt", 16e-12)])
def test_quarter_fall_worst_in_either_order(name, expected):
    # -14 follows +9 in one file, +16 comes ahead of -5 in the other
    time, ref, quarter = fall_waves(name)
    errors = loop_measure.quarter_fall_errors(time, ref, quarter, 0.9, PERIOD, start=0.0)
    assert loop_measure.worst(errors) == pytest.approx(expected, abs=1e-16)


def test_quarter_fall_without_edges_after_the_start_fails():
    time, ref, quarter = fall_waves("loop_waves_fall.txt")
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.quarter_fall_errors(time, ref, quarter, 0.9, PERIOD, start=2.0e-9)


def test_quarter_fall_without_a_reference_fall_fails():
    time, _, quarter = fall_waves("loop_waves_fall.txt")
    flat = [0.0] * len(time)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.quarter_fall_errors(time, flat, quarter, 0.9, PERIOD, start=0.0)


def test_quarter_fall_with_waves_of_unequal_length_fails():
    time, ref, quarter = fall_waves("loop_waves_fall.txt")
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.quarter_fall_errors(time, ref, quarter[:-3], 0.9, PERIOD, start=0.0)


# Start in lock

def start_trace(tmp_path, text=None):
    path = CASES / "loop_start_trace.txt"
    if text is not None:
        path = tmp_path / "trace.txt"
        path.write_text(text)
    return loop_measure.read_trace(path, with_moves=True)


def test_start_trace_known_answer(tmp_path):
    preset, release, finish, cycles, moves = start_trace(tmp_path)
    assert preset == (1, 30) and finish is None
    assert release == pytest.approx(1.451e-9)
    vote = loop_measure.start_vote(cycles, moves, release)
    assert vote["time"] == pytest.approx(11.45e-9)
    assert vote["early"] == "1"
    assert vote["before"] == (1, 30) and vote["after"] == (1, 31)


def test_move_lines_only_in_a_start_trace():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.read_trace(CASES / "loop_start_trace.txt")


@pytest.mark.parametrize("line", ["after 1452 1 30 1", "after 1452 1 x 1 0"])
def test_garbled_move_line_fails(tmp_path, line):
    text = (CASES / "loop_start_trace.txt").read_text().replace("after 1452 1 30 1 0", line)
    with pytest.raises(loop_measure.MeasureError):
        start_trace(tmp_path, text)


def test_vote_without_its_move_fails(tmp_path):
    text = (CASES / "loop_start_trace.txt").read_text().replace("after 11452 1 31 1 0\n", "")
    _, release, _, cycles, moves = start_trace(tmp_path, text)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.start_vote(cycles, moves, release)


def test_vote_without_a_decision_fails(tmp_path):
    text = (CASES / "loop_start_trace.txt").read_text().replace("cycle 11450 1 30 1", "cycle 11450 1 30 x")
    _, release, _, cycles, moves = start_trace(tmp_path, text)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.start_vote(cycles, moves, release)


def test_no_edge_after_the_release_fails(tmp_path):
    text = "preset 1 30\ncycle 1450 1 30 0 1 0 3\nrelease 1451\n"
    _, release, _, cycles, moves = start_trace(tmp_path, text)
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.start_vote(cycles, moves, release)


def test_divide_count():
    edges = [1e-9 + 8 * k * PERIOD for k in range(3)]
    assert loop_measure.divide_errors(edges, PERIOD) == 0
    assert loop_measure.divide_errors([edges[0], edges[0] + 7 * PERIOD], PERIOD) == 1
    assert loop_measure.divide_errors([edges[0], edges[0] + 4 * PERIOD], PERIOD) == 1
    assert loop_measure.divide_errors([edges[0], edges[0] + 16 * PERIOD], PERIOD) == 1
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.divide_errors(edges[:1], PERIOD)


def filling_current(l4_first, stop, step=10e-12):
    """Supply current of a line that fills: 1 mA until the first L4 edge, then a steady 2.5 mA
    mean as a square wave of 2 mA and 3 mA, half a period each (source sense: negative)."""
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    current = []
    for t in time:
        if t < l4_first:
            current.append(-1e-3)
        else:
            current.append(-2e-3 if (t - l4_first) % PERIOD < PERIOD / 2 else -3e-3)
    return time, current


def test_power_of_a_filled_line_is_the_steady_mean():
    l4_edges = [2.4e-9 + k * PERIOD for k in range(10)]
    time, current = filling_current(l4_edges[0], 13e-9)
    window = loop_measure.filled_cycle(l4_edges, PERIOD)
    assert window == pytest.approx((3.4e-9, 11.4e-9), abs=1e-18)
    power = loop_measure.filled_power(time, current, 1.8, window, l4_edges)
    # 1.8 V times the steady 2.5 mA; the square wave's edges fall on the time grid
    assert power == pytest.approx(4.5e-3, rel=2e-3)
    # a cycle from 0.4 ns, before the line filled, reads low: 2 ns at 1.8 mW and 6 ns at 4.5 mW
    early = loop_measure.average_power(time, current, 1.8, 0.4e-9, 8.4e-9)
    assert early == pytest.approx((2 * 1.8e-3 + 6 * 4.5e-3) / 8, rel=2e-3)


def test_power_window_before_the_first_l4_edge_fails():
    l4_edges = [2.4e-9 + k * PERIOD for k in range(10)]
    time, current = filling_current(l4_edges[0], 13e-9)
    with pytest.raises(loop_measure.MeasureError, match="before the first L4 edge"):
        loop_measure.filled_power(time, current, 1.8, (0.5e-9, 8.5e-9), l4_edges)
    with pytest.raises(loop_measure.MeasureError, match="before the first L4 edge"):
        loop_measure.filled_power(time, current, 1.8, (2.4e-9, 10.4e-9), l4_edges)


def test_power_without_l4_edge_or_past_the_run_fails():
    time, current = filling_current(2.4e-9, 13e-9)
    with pytest.raises(loop_measure.MeasureError, match="no L4"):
        loop_measure.filled_cycle([], PERIOD)
    with pytest.raises(loop_measure.MeasureError, match="no L4"):
        loop_measure.filled_power(time, current, 1.8, (3.4e-9, 11.4e-9), [])
    # the cycle from a late first L4 edge ends after the run
    late = [5.5e-9]
    with pytest.raises(loop_measure.MeasureError, match="outside"):
        loop_measure.filled_power(time, current, 1.8, loop_measure.filled_cycle(late, PERIOD), late)


def test_decision_phase_known_answer():
    vote = 11.45e-9
    p0 = [5.2e-9, 13.2e-9]
    # L4 edges a period apart, the one nearest P0 leads it by 7 ps
    l4 = [3.193e-9, 4.193e-9, 5.193e-9, 6.193e-9]
    assert loop_measure.decision_phase(vote, l4, p0, PERIOD) == pytest.approx(-7e-12, abs=1e-16)
    assert loop_measure.decision_phase(vote, [5.215e-9], p0, PERIOD) == pytest.approx(15e-12, abs=1e-16)


@pytest.mark.parametrize("p0", [[], [4.2e-9, 5.2e-9], [12.0e-9]])
def test_decision_without_one_detector_edge_fails(p0):
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.decision_phase(11.45e-9, [5.19e-9], p0, PERIOD)


def test_decision_without_l4_fails():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.decision_phase(11.45e-9, [], [5.2e-9], PERIOD)


def vote(early="1", before=(1, 30), after=(1, 31), lock_before="1", lock_after="1", out_of_range="0"):
    return {"time": 11.45e-9, "early": early, "before": before, "after": after,
            "lock_before": lock_before, "lock_after": lock_after, "out_of_range": out_of_range}


def test_early_vote_one_code_up_is_right():
    judged = loop_measure.judge_start(vote(), -15e-12, 12e-12)
    assert judged == {"count_errors": 0, "sign_errors": 0, "judged": 1}
    assert loop_measure.start_locked(True, judged, 0)
    inside = loop_measure.judge_start(vote(), -5e-12, 12e-12)
    assert inside == {"count_errors": 0, "sign_errors": 0, "judged": 0}


@pytest.mark.parametrize("changes", [
    {"after": (1, 30)}, {"after": (1, 32)}, {"after": (1, 29)}, {"after": (2, 31)},
    {"lock_after": "0"}, {"lock_before": "0"}, {"out_of_range": "1"},
])
def test_wrong_count_is_counted(changes):
    judged = loop_measure.judge_start(vote(**changes), -15e-12, 12e-12)
    assert judged["count_errors"] == 1
    assert not loop_measure.start_locked(True, judged, 0)


def test_late_vote_with_l4_late_is_right():
    judged = loop_measure.judge_start(vote(early="0", after=(1, 29)), 15e-12, 12e-12)
    assert judged == {"count_errors": 0, "sign_errors": 0, "judged": 1}
    assert loop_measure.start_locked(True, judged, 0)


def test_late_vote_with_l4_early_is_a_sign_error():
    judged = loop_measure.judge_start(vote(early="0", after=(1, 29)), -15e-12, 12e-12)
    assert judged["count_errors"] == 0 and judged["sign_errors"] == 1
    assert not loop_measure.start_locked(True, judged, 0)


def test_late_vote_inside_the_margin_is_not_judged():
    judged = loop_measure.judge_start(vote(early="0", after=(1, 29)), -5e-12, 12e-12)
    assert judged == {"count_errors": 0, "sign_errors": 0, "judged": 0}


def test_early_vote_with_l4_late_is_a_sign_error():
    judged = loop_measure.judge_start(vote(), 15e-12, 12e-12)
    assert judged["sign_errors"] == 1 and judged["judged"] == 1
    assert not loop_measure.start_locked(True, judged, 0)


def test_lock_needs_the_model_and_the_count():
    judged = loop_measure.judge_start(vote(), -15e-12, 12e-12)
    assert not loop_measure.start_locked(False, judged, 0)
    assert not loop_measure.start_locked(True, judged, 1)


def code_trace(codes):
    cycles = [{"time": k * 10e-9, "coarse": c, "fine": f} for k, (c, f) in enumerate(codes)]
    return (1, 30), 0.5e-9, None, cycles, []


def test_codes_inside_the_drawn_window_pass():
    drawn = core_reduce.Drawn(25, 49, 2)
    loop_measure.check_drawn(code_trace([(1, 25), (1, 49), (0, 36)]), drawn.holds, str(drawn))


@pytest.mark.parametrize("code", [(1, 24), (1, 50), (2, 36)])
def test_a_code_outside_the_drawn_window_fails(code):
    drawn = core_reduce.Drawn(25, 49, 2)
    with pytest.raises(loop_measure.MeasureError, match="left the drawn codes"):
        loop_measure.check_drawn(code_trace([(1, 36), code]), drawn.holds, str(drawn))


def test_a_move_outside_the_drawn_window_fails():
    drawn = core_reduce.Drawn(25, 49, 2)
    preset, release, finish, cycles, _ = code_trace([(1, 36)])
    moves = [{"time": 1e-9, "coarse": 1, "fine": 50}]
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.check_drawn((preset, release, finish, cycles, moves), drawn.holds, str(drawn))


def test_an_empty_trace_fails_the_window_check():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.check_drawn(code_trace([]), core_reduce.Drawn(25, 49, 2).holds, "")
