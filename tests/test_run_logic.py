"""Tests of the loop harness runner's corner reader, output parser and summary."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "model" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def outcome(passed=True, **figures):
    figures.setdefault("checks_failed", 0.0 if passed else 1.0)
    return run_logic.Outcome(passed, int(figures["checks_failed"]), [], figures)


# Corner files

def test_corner_values_read_exactly():
    values = run_logic.read_corner(CASES / "corner_good.txt")
    assert values["t0_ps"] == 130.0
    assert values["tc_ps"] == 100.0
    assert values["tf_ps"] == pytest.approx(1.378)
    assert values["tf_fall_ps"] == pytest.approx(1.402)
    assert values["bow_fall"] == pytest.approx(-0.05)
    assert values["div_launch_ps"] == 120.0
    assert values["div_sample_ps"] == 125.0
    assert values["flop_b_ps"] == 176.0
    assert values["pd_offset_ps"] == 12.0
    assert values["pd_aperture_ps"] == 0.5
    assert values["element0_ps"] == 118.0
    assert values["element2_fall_ps"] == 100.0
    assert set(values) == set(run_logic.CORNER_KEYS)


def test_corner_missing_parameter_fails():
    with pytest.raises(ValueError, match="pd_aperture_ps"):
        run_logic.read_corner(CASES / "corner_missing.txt")


def test_corner_garbled_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        run_logic.read_corner(CASES / "corner_garbled.txt")


def test_corner_absent_file_fails():
    with pytest.raises(FileNotFoundError):
        run_logic.read_corner(CASES / "no_such_corner.txt")


def test_corner_with_a_zero_delay_fails(tmp_path):
    text = (CASES / "corner_good.txt").read_text().replace("flop_b_ps 176", "flop_b_ps 0")
    (tmp_path / "corner.txt").write_text(text)
    with pytest.raises(ValueError, match="flop_b_ps"):
        run_logic.read_corner(tmp_path / "corner.txt")


# Cases of each run

@pytest.mark.parametrize("corner", [run_logic.TT, run_logic.SS, run_logic.FF])
def test_the_two_model_runs_share_out_the_corner(corner):
    every = run_logic.corner_cases(corner)
    low = run_logic.corner_cases(corner, 667)
    high = run_logic.corner_cases(corner, 800)
    assert len(low) + len(high) == len(every)
    assert {case.label for case in low} | {case.label for case in high} == {c.label for c in every}
    assert all(case.corner == corner for case in every)


def test_references_outside_the_band_go_with_the_800_mhz_run():
    high = run_logic.corner_cases(run_logic.SS, 800)
    low = run_logic.corner_cases(run_logic.SS, 667)
    assert any(case.fref_mhz == 1200 for case in high)
    assert not any(case.fref_mhz == 1200 for case in low)
    assert all(case.fref_mhz < 750 for case in low)


@pytest.mark.parametrize("fref, run", [(667, 667), (700, 667), (733, 667), (767, 800), (800, 800),
                                       (1080, 800), (125, 800)])
def test_references_inside_the_band_go_with_the_nearer_run(fref, run):
    assert run_logic.run_frequency(fref) == run


def test_every_corner_locks_across_the_band():
    for corner in (run_logic.TT, run_logic.SS, run_logic.FF):
        locks = {case.fref_mhz for case in run_logic.corner_cases(corner) if case.case == "lock"
                 and not case.args}
        assert {667, 700, 733, 767, 800} <= locks


def test_ss_range_case_lies_just_outside_the_line():
    # The present line's least delay at ss is 960 ps
    ranges = [case.fref_mhz for case in run_logic.corner_cases(run_logic.SS) if case.case == "range"]
    assert any(1.0e6 / 1100 <= 1.0e6 / fref <= 1.0e6 / 1060 for fref in ranges)
    assert 980 not in ranges


def test_drift_cases_span_the_temperature_range_at_both_runs():
    for corner in (run_logic.TT, run_logic.SS, run_logic.FF):
        for fref in (667, 800):
            drifts = [case for case in run_logic.corner_cases(corner, fref) if case.case == "drift"]
            assert len(drifts) == 1
            assert "drift_cold" in drifts[0].args and "drift_hot" in drifts[0].args


def test_each_run_has_its_lock_and_relock_cases():
    for corner in (run_logic.TT, run_logic.SS, run_logic.FF):
        for fref in (667, 800):
            cases = run_logic.corner_cases(corner, fref)
            assert any(case.case == "lock" for case in cases)
            assert any(case.case == "relock" for case in cases)


def test_harness_without_parameters_fails():
    with pytest.raises(SystemExit) as stopped:
        run_logic.main([])
    assert stopped.value.code != 0


def test_plusargs_carry_corner_and_flags():
    case = run_logic.Case(3, "lock", "tt_027C_1v80", 667, {"expect_double_trial": None, "end": "low"})
    args = run_logic.plusargs(case, {"t0_ps": 130.0}, 7)
    assert "+case=lock" in args
    assert "+fref_mhz=667" in args
    assert "+t0_ps=130.0" in args
    assert "+expect_double_trial" in args
    assert "+end=low" in args
    assert "+seed=7" in args


# Simulator output

def test_passing_case_gives_its_figures():
    result = run_logic.parse_output((CASES / "case_pass.log").read_text())
    assert result.passed
    assert result.checks_failed == 0
    assert result.figures["lock_cycles"] == 292.0
    assert result.figures["relock_cycles"] == 247.0


def test_failing_case_counts_its_checks():
    result = run_logic.parse_output((CASES / "case_fail.log").read_text())
    assert not result.passed
    assert result.checks_failed == 2
    assert len(result.errors) == 2


def test_cut_off_case_fails():
    result = run_logic.parse_output((CASES / "case_cut.log").read_text())
    assert not result.passed
    assert result.checks_failed >= 1
    assert "did not run to its end" in result.errors[-1]


def test_empty_output_fails():
    result = run_logic.parse_output("")
    assert not result.passed
    assert result.checks_failed >= 1


def test_pass_line_with_bad_exit_code_fails():
    result = run_logic.parse_output((CASES / "case_pass.log").read_text(), returncode=1)
    assert not result.passed
    assert result.checks_failed == 1


# Summary

def lock_case(fref, scenario=1):
    return run_logic.Case(scenario, "lock", "tt_027C_1v80", fref)


def relock_case(fref, factor):
    return run_logic.Case(5, "relock", "ff_n40C_1v89", fref, {"end": "low", "period_factor": factor})


@pytest.mark.parametrize("order", [1, -1])
def test_lock_and_relock_take_the_worst(order):
    results = [
        (lock_case(667), outcome(lock_cycles=250.0)),
        (lock_case(667), outcome(lock_cycles=310.0)),
        (lock_case(800), outcome(lock_cycles=280.0)),
        (relock_case(667, 0.95), outcome(relock_cycles=120.0)),
        (relock_case(667, 1.05), outcome(relock_cycles=260.0)),
        (relock_case(800, 1.05), outcome(relock_cycles=90.0)),
    ][::order]
    summary = run_logic.summarize(results)
    assert summary["lock_cycles_667"] == 310
    assert summary["lock_cycles_800"] == 280
    assert summary["relock_cycles"] == 260
    assert summary["relock_cycles_667"] == 260
    assert summary["relock_cycles_800"] == 90
    assert summary["failures"] == 0


def test_one_failed_case_fails_its_scenario():
    results = [
        (lock_case(667, 1), outcome(lock_cycles=250.0)),
        (lock_case(800, 1), outcome(False, checks_failed=3.0)),
        (lock_case(800, 2), outcome(lock_cycles=280.0)),
    ]
    summary = run_logic.summarize(results)
    assert summary["failures"] == 3
    assert summary["scenarios_passed"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_drift_takes_the_worst_quarter_error(order):
    drift = [run_logic.Case(7, "drift", corner, 667) for corner in (run_logic.TT, run_logic.SS)]
    results = [(drift[0], outcome(quarter_error_locked_ps=4.25)),
               (drift[1], outcome(quarter_error_locked_ps=1.5))][::order]
    assert run_logic.summarize(results)["drift_quarter_error_ps"] == 4.25


def test_no_results_report_no_figures():
    summary = run_logic.summarize([])
    assert summary["scenarios_passed"] == 0
    assert "lock_cycles_667" not in summary
    assert "relock_cycles" not in summary


# Listed misses

def range_case(corner, fref):
    return run_logic.Case(4, "range", corner, fref)


def test_listed_miss_is_counted_apart_from_failures():
    results = [
        (range_case(run_logic.TT, 2200), outcome(False, checks_failed=5.0)),
        (range_case(run_logic.TT, 125), outcome()),
    ]
    summary = run_logic.summarize(results)
    assert summary["failures"] == 0
    assert summary["listed_misses"] == 1
    assert summary["scenarios_passed"] == 0


def test_listed_case_that_passes_is_a_failure():
    results = [(range_case(run_logic.TT, 2200), outcome())]
    summary = run_logic.summarize(results)
    assert summary["failures"] == 1
    assert summary["listed_misses"] == 0


def test_unlisted_failure_still_counts():
    results = [(range_case(run_logic.SS, 1200), outcome(False, checks_failed=2.0))]
    assert run_logic.summarize(results)["failures"] == 2


def test_empty_hold_value_lists_only_the_case_without_hold(monkeypatch):
    key = (10, "ref_stop", run_logic.TT, 667, (("period_factor", 0.9), ("hold", "")))
    monkeypatch.setitem(run_logic.LISTED_MISSES, key, "a note")
    plain = run_logic.Case(10, "ref_stop", run_logic.TT, 667, {"period_factor": 0.9})
    held = run_logic.Case(10, "ref_stop", run_logic.TT, 667, {"period_factor": 0.9, "hold": None})
    assert run_logic.listed(plain)
    assert not run_logic.listed(held)
    results = [(plain, outcome(False, checks_failed=2.0)), (held, outcome(False, checks_failed=1.0))]
    summary = run_logic.summarize(results)
    assert summary["failures"] == 1
    assert summary["listed_misses"] == 1


def test_listing_narrowed_by_arguments(monkeypatch):
    key = (5, "relock", run_logic.TT, 800, (("end", "high"),))
    monkeypatch.setitem(run_logic.LISTED_MISSES, key, "a note")
    high = run_logic.Case(5, "relock", run_logic.TT, 800, {"end": "high", "period_factor": 1.05})
    low = run_logic.Case(5, "relock", run_logic.TT, 800, {"end": "low", "period_factor": 1.05})
    other = run_logic.Case(5, "relock", run_logic.TT, 667, {"end": "high", "period_factor": 1.05})
    assert run_logic.listed(high)
    assert not run_logic.listed(low)
    assert not run_logic.listed(other)
    results = [(high, outcome(False, checks_failed=3.0)), (low, outcome(False, checks_failed=1.0))]
    summary = run_logic.summarize(results)
    assert summary["failures"] == 1
    assert summary["listed_misses"] == 1
