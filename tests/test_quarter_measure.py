import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import quarter_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1.25e-9
VDD = 1.8
SETTLE = 250e-12
RAMP = 40e-12
STEP = 1e-12


def wave(rising, falling, end, start_high=False):
    """Samples on a 1 ps grid of a signal whose 50% crossings are at the given times."""
    changes = sorted([(t, True) for t in rising] + [(t, False) for t in falling])
    samples = []
    for n in range(round(end / STEP) + 1):
        time = n * STEP
        level = VDD if start_high else 0.0
        for edge, up in changes:
            share = min(max((time - edge) / RAMP + 0.5, 0.0), 1.0)
            if share > 0:
                level = VDD * share if up else VDD * (1 - share)
        samples.append(level)
    return samples


def probe_columns(early_at=None, end=3.4e-9, p0_extra=(), ref_q_swapped=False, l4_dead=False):
    quarter = PERIOD / 4
    ref = wave([0.5e-9, 1.75e-9], [1.1e-9, 2.35e-9], end)
    # edge 0 is 20 ps late on purpose; edge 1 is 7 ps late rising and 4 ps early falling
    q = wave([0.5e-9 + quarter + 20e-12, 1.75e-9 + quarter + 7e-12],
             [1.1e-9 + quarter + 20e-12, 2.35e-9 + quarter - 4e-12], end)
    l4 = [0.3] * (round(end / STEP) + 1) if l4_dead else wave([1.9e-9, 3.15e-9], [2.5e-9], end)
    p0 = wave([0.6e-9, 1.85e-9, 3.1e-9, *p0_extra], [1.2e-9, 2.45e-9], end)
    early = wave([early_at] if early_at else [], [], end)
    columns = {
        "time": [n * STEP for n in range(round(end / STEP) + 1)],
        "v(clk_ref)": q if ref_q_swapped else ref,
        "v(clk_q)": ref if ref_q_swapped else q,
        "v(l4)": l4,
        "v(p0)": p0,
        "v(early)": early,
    }
    return columns


def test_probe_known_answer():
    figures = measure.probe_figures(probe_columns(), PERIOD, VDD, SETTLE, 1)
    assert figures["early"] == 0
    assert figures["margin_ps"] == pytest.approx(50.0, abs=0.01)
    assert figures["error_rise_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["error_fall_ps"] == pytest.approx(-4.0, abs=0.01)


def test_probe_on_the_first_edge():
    # the first edge through the line is 20 ps late on both taps, and P0's second edge samples L4's first
    figures = measure.probe_figures(probe_columns(end=2.6e-9), PERIOD, VDD, SETTLE, 0)
    assert figures["early"] == 0
    assert figures["margin_ps"] == pytest.approx(50.0, abs=0.01)
    assert figures["error_rise_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["error_fall_ps"] == pytest.approx(20.0, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.probe_figures(probe_columns(), PERIOD, VDD, SETTLE, 0)


def test_probe_reads_early_high():
    figures = measure.probe_figures(probe_columns(early_at=3.2e-9), PERIOD, VDD, SETTLE, 1)
    assert figures["early"] == 1


def test_probe_swapped_taps_fail():
    # the reference edge would then come after the last quarter edge
    with pytest.raises(measure.MeasureError):
        measure.probe_figures(probe_columns(ref_q_swapped=True), PERIOD, VDD, SETTLE, 1)


def test_probe_dead_l4_reads_late_without_margin():
    figures = measure.probe_figures(probe_columns(l4_dead=True), PERIOD, VDD, SETTLE, 1)
    assert figures["early"] == 0
    assert figures["margin_ps"] is None
    assert figures["error_rise_ps"] == pytest.approx(7.0, abs=0.01)


def test_probe_dead_l4_read_early_fails():
    with pytest.raises(measure.MeasureError):
        measure.probe_figures(probe_columns(l4_dead=True, early_at=3.2e-9), PERIOD, VDD, SETTLE, 1)


def test_probe_ends_too_early():
    # a short run is the one failure that the bench may rerun longer
    with pytest.raises(measure.ShortRun):
        measure.probe_figures(probe_columns(end=3.2e-9), PERIOD, VDD, SETTLE, 1)


def test_probe_runs_past_next_sample():
    with pytest.raises(measure.MeasureError) as error:
        measure.probe_figures(probe_columns(end=4.5e-9, p0_extra=(4.35e-9,)), PERIOD, VDD, SETTLE, 1)
    assert not isinstance(error.value, measure.ShortRun)


def test_probe_unresolved_detector():
    columns = probe_columns()
    columns["v(early)"][-1] = 0.9
    with pytest.raises(measure.ShortRun):
        measure.probe_figures(columns, PERIOD, VDD, SETTLE, 1)


def test_probe_missing_column():
    columns = probe_columns()
    del columns["v(l4)"]
    with pytest.raises(measure.MeasureError):
        measure.probe_figures(columns, PERIOD, VDD, SETTLE, 1)


def test_probe_missing_steady_edge():
    columns = probe_columns()
    columns["v(clk_q)"] = wave([0.9e-9], [1.5e-9], 3.4e-9)
    with pytest.raises(measure.MeasureError):
        measure.probe_figures(columns, PERIOD, VDD, SETTLE, 1)


def test_garbled_and_missing_files_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_waves(CASES / "quarter_probe_garbled.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(CASES / "quarter_probe_absent.txt")


def test_short_file_reads():
    columns = measure.read_waves(CASES / "quarter_probe_short.txt")
    assert list(columns) == ["time", *measure.COLUMNS]
    assert measure.crossings(columns["time"], columns["v(p0)"], VDD / 2) == pytest.approx([1.5e-9])


def row(early, margin):
    return {"early": early, "margin_ps": margin}


def test_flip_found_and_not_found():
    assert measure.flip({60: row(1, -8), 61: row(0, 1)}) == 60
    assert measure.flip({61: row(0, 1), 60: row(1, -8)}) == 60
    assert measure.flip({58: row(1, -20), 61: row(0, 1)}) is None
    assert measure.flip({60: row(0, 5), 61: row(0, 12)}) is None


def test_next_fine_moves_by_margin():
    # 35 ps short at 7 ps a code: five codes up
    assert measure.next_fine({60: row(1, -35)}, 7.0) == 65
    # 35 ps long: five codes down
    assert measure.next_fine({60: row(0, 35)}, 7.0) == 55
    # where the margin already lies past the expected turn, one code the detector's way
    assert measure.next_fine({60: row(1, 3)}, 7.0) == 61
    assert measure.next_fine({60: row(0, -3)}, 7.0) == 59


def test_next_fine_aims_at_the_expected_turn():
    # early 21 ps short of a turn at -2 ps: three codes up, and late 23 ps past it: three down
    assert measure.next_fine({60: row(1, -23)}, 7.0, -2.0) == 63
    assert measure.next_fine({60: row(0, 19)}, 7.0, -2.0) == 57
    # the sign of the turn matters: a late code at -1 ps lies past a turn at -2 ps only
    assert measure.next_fine({60: row(0, -1)}, 7.0, -2.0) == 59
    assert measure.next_fine({60: row(0, -1)}, 7.0, -16.0) == 58


def test_next_fine_uses_measured_slope():
    # 14 ps a code measured between 50 and 52, 28 ps short at 52: two codes up
    assert measure.next_fine({50: row(1, -56), 52: row(1, -28)}, 7.0) == 54
    assert measure.next_fine({52: row(1, -28), 50: row(1, -56)}, 7.0) == 54


def test_next_fine_halves_bracket():
    assert measure.next_fine({60: row(1, -23.1), 66: row(0, 18.9)}, 7.0) == 63
    assert measure.next_fine({66: row(0, 18.9), 60: row(1, -23.1)}, 7.0) == 63
    assert measure.next_fine({60: row(1, -60), 62: row(0, -40)}, 7.0) == 61


def test_next_fine_past_a_dead_l4():
    # no margin at the late code: four codes down, and the slope comes from timed codes only
    assert measure.next_fine({71: row(0, None)}, 7.0) == 67
    assert measure.next_fine({42: row(1, -147), 71: row(0, None)}, 7.0) == 56
    assert measure.next_fine({71: row(0, None), 42: row(1, -147)}, 7.0) == 56


def test_next_fine_at_range_ends():
    assert measure.next_fine({127: row(1, -30)}, 7.0) == "up"
    assert measure.next_fine({0: row(0, 30)}, 7.0) == "down"
    assert measure.next_fine({125: row(1, -70)}, 7.0) == 127
    assert measure.next_fine({2: row(0, 70)}, 7.0) == 0


def test_next_fine_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.next_fine({}, 7.0)
    with pytest.raises(measure.MeasureError):
        measure.next_fine({60: row(1, -10)}, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.next_fine({60: row(0, 10), 64: row(1, -10)}, 7.0)
    with pytest.raises(measure.MeasureError):
        measure.next_fine({60: row(1, -1), 61: row(0, 6)}, 7.0)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([3.0, -8.0]) == -8.0
    assert measure.worst([-8.0, 3.0]) == -8.0
    assert measure.worst([9.0, -4.0]) == 9.0
    assert measure.worst([-4.0, 9.0]) == 9.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([float("nan"), 1.0])
