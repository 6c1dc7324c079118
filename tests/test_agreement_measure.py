"""Tests of the agreement bench's settle measurement and error figure."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import agreement_measure as measure  # noqa: E402
import loop_measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "agreement"
PERIOD = 1250e-12


def model_lines():
    return (CASES / "model_trace.txt").read_text().splitlines()


def rows(codes, start=0, override=2):
    """Override rows at fine 30, then tracking rows of (fine, lock), eight cycles apart."""
    made = [{"cycle": start + 8.0 * k, "coarse": 1, "fine": 30, "lock": False, "state": 4}
            for k in range(override)]
    for fine, lock in codes:
        made.append({"cycle": start + 8.0 * len(made), "coarse": 1, "fine": fine, "lock": lock,
                     "state": 3})
    return made


# Known answers

def test_model_trace_settles_at_its_known_cycle():
    settle, final = measure.settle_cycles(measure.model_rows(model_lines()))
    assert (settle, final) == (120, (1, 23))


def test_transistor_trace_settles_at_its_known_cycle():
    _, _, _, cycles = loop_measure.read_trace(CASES / "transistor_trace.txt")
    settle, final = measure.settle_cycles(measure.transistor_rows(cycles, PERIOD))
    assert (settle, final) == (96, (1, 22))


def test_a_wrong_period_scales_the_figure():
    _, _, _, cycles = loop_measure.read_trace(CASES / "transistor_trace.txt")
    settle, _ = measure.settle_cycles(measure.transistor_rows(cycles, 2 * PERIOD))
    assert settle == 48


def test_locked_code_two_away_from_the_end_is_not_settled():
    trace = rows([(30, False), (28, False), (25, True), (24, True), (23, True), (22, True),
                  (23, True), (22, True)])
    settle, final = measure.settle_cycles(trace)
    assert final == (1, 22)
    assert settle == 32


def test_lock_dropped_inside_the_band_restarts_the_settle():
    trace = rows([(30, False), (23, True), (22, True), (22, False), (23, True), (22, True),
                  (22, True)])
    assert measure.settle_cycles(trace)[0] == 32


def test_coarse_code_counts_in_the_final_value():
    trace = rows([(30, False), (22, True), (22, True), (22, True), (22, True)])
    trace[3]["coarse"] = 2
    assert measure.settle_cycles(trace)[0] == 16


# Error figure, both orders

def test_error_is_over_the_transistor_figure():
    assert measure.settle_error_pct(120, 96) == pytest.approx(25.0)
    assert measure.settle_error_pct(96, 120) == pytest.approx(20.0)


def test_error_is_zero_for_equal_figures():
    assert measure.settle_error_pct(144, 144) == 0


def test_error_rejects_a_zero_transistor_settle():
    with pytest.raises(measure.MeasureError, match="transistor settle"):
        measure.settle_error_pct(96, 0)


# Traces that must fail

def test_garbled_model_trace_fails():
    lines = model_lines()
    lines[5] = "trace 48 1 2x 0 3"
    with pytest.raises(measure.MeasureError, match="line 6"):
        measure.model_rows(lines)


def test_model_trace_with_an_unknown_lock_fails():
    lines = model_lines()
    lines[20] = "trace 168 1 22 x 3"
    with pytest.raises(measure.MeasureError):
        measure.model_rows(lines)


def test_empty_model_trace_fails():
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.model_rows([])


def test_trace_without_override_fails():
    trace = rows([(22, True)] * 6, override=0)
    with pytest.raises(measure.MeasureError, match="never shows the override"):
        measure.settle_cycles(trace)


def test_trace_never_released_fails():
    trace = rows([], override=8)
    with pytest.raises(measure.MeasureError, match="never released"):
        measure.settle_cycles(trace)


def test_verify_trials_after_the_release_fail():
    trace = rows([(30, False), (29, False), (22, True), (22, True), (22, True)])
    trace[3]["state"] = 5
    with pytest.raises(measure.MeasureError, match="state 5"):
        measure.settle_cycles(trace)


def test_trace_that_ends_before_lock_holds_fails():
    trace = rows([(30, False), (26, False), (22, False), (23, True), (22, True)])
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_cycles(trace)


def test_transistor_trace_without_release_fails():
    with pytest.raises(loop_measure.MeasureError, match="release missing"):
        loop_measure.read_trace(ROOT / "tests" / "cases" / "loop_trace_no_release.txt")


# Bench host on a stand-in core

def host_trace(tmp_path, hold):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", f"-DHOLD={int(hold)}", "-s", "agreement_fake_core_tb",
               "-o", str(tmp_path / "host.vvp"), *sources, str(CASES / "fake_core_tb.sv"),
               str(ROOT / "benches" / "loop_ctrl_wrap.sv")]
    subprocess.run(command, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", "host.vvp"], cwd=tmp_path, check=True, capture_output=True)
    _, _, _, cycles = loop_measure.read_trace(tmp_path / "loop_trace.txt")
    return measure.transistor_rows(cycles, PERIOD)


def test_host_releases_into_tracking_and_settles_by_hand(tmp_path):
    # 78 to 70 in votes of 1, 1, 2 and 4 codes, then two reversals: six votes of 24 cycles
    settle, final = measure.settle_cycles(host_trace(tmp_path, True))
    assert settle == pytest.approx(144)
    assert final == (0, 70)


def test_loop_host_without_hold_runs_the_verify_trials(tmp_path):
    with pytest.raises(measure.MeasureError, match="state 5"):
        measure.settle_cycles(host_trace(tmp_path, False))


# Bench glue

def test_preset_sits_above_the_lock_code():
    import agreement
    assert agreement.preset_code((1, 38)) == (1, 38 + agreement.PRESET_CODES)
    with pytest.raises(agreement.AgreementError, match="no room"):
        agreement.preset_code((0, 127 - agreement.PRESET_CODES + 1))


def test_model_window_counts_from_its_own_release():
    import agreement
    trace = rows([(30, False)] * 10, start=100)
    kept = agreement.window(trace, 24)
    assert [row["cycle"] for row in kept] == [100, 108, 116, 124, 132, 140]


# Drawn codes of the reduced core

def test_drawn_codes_hold_search_overshoot_and_preset():
    import agreement
    drawn = agreement.drawn_codes((1, 36), (1, 40))
    assert (drawn.low, drawn.high) == (22, 43)
    assert drawn.holds(8, 22) and drawn.holds(1, 24) and drawn.holds(1, 43)
    assert not drawn.holds(1, 21) and not drawn.holds(1, 44)


def test_drawn_codes_low_lock_reaches_below_search():
    import agreement
    drawn = agreement.drawn_codes((2, 28), (2, 32))
    assert (drawn.low, drawn.high) == (16, 35)


def test_drawn_codes_fail_for_a_preset_below_the_search():
    import agreement
    with pytest.raises(agreement.AgreementError):
        agreement.drawn_codes((0, 40), (0, 10))


def test_codes_in_reset_are_not_checked_but_the_search_is():
    import agreement
    drawn = agreement.drawn_codes((1, 36), (1, 40))
    reset = {"time": 5.7e-9, "coarse": 0, "fine": 0, "state": 0}
    search = {"time": 45.7e-9, "coarse": 8, "fine": 22, "state": 1}
    agreement.check_codes([reset, search], drawn)
    low = dict(search, fine=21)
    with pytest.raises(loop_measure.MeasureError):
        agreement.check_codes([reset, low], drawn)
    with pytest.raises(loop_measure.MeasureError):
        agreement.check_codes([dict(reset, state=None)], drawn)
