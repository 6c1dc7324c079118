import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import fine_bank_measure as measure  # noqa: E402

VDD = 1.8
PERIOD = 1.6e-9
EDGE = 60e-12


def write_waves(path, rise_ps, fall_ps):
    """Trapezoid clock and a node that copies it with the given delays per code."""
    points = []
    for cycle in range(len(measure.CODES)):
        start = cycle * PERIOD + 0.1e-9
        fall_start = start + 0.8e-9
        for moment, value in ((start, 0), (start + EDGE, VDD), (fall_start, VDD), (fall_start + EDGE, 0)):
            points.append((moment, value, "in"))
        rise_at = start + rise_ps[cycle] * 1e-12
        fall_at = fall_start + fall_ps[cycle] * 1e-12
        for moment, value in ((rise_at, 0), (rise_at + EDGE, VDD), (fall_at, VDD), (fall_at + EDGE, 0)):
            points.append((moment, value, "node"))
    end = len(measure.CODES) * PERIOD + 0.1e-9
    times = sorted({round(moment, 16) for moment, _, _ in points} | {0.0, end})
    columns = {}
    for name in ("in", "node"):
        knots = sorted((moment, value) for moment, value, which in points if which == name)
        knot_times = [0.0] + [moment for moment, _ in knots] + [end]
        knot_values = [0.0] + [value for _, value in knots] + [0.0]
        columns[name] = np.interp(times, knot_times, knot_values)
    with open(path, "w") as handle:
        handle.write("time v(in) v(node)\n")
        for index, moment in enumerate(times):
            handle.write(f"{moment:.9e} {columns['in'][index]:.6e} {columns['node'][index]:.6e}\n")


def codes():
    return np.array(measure.CODES, dtype=float)


def run_figures(tmp_path, rise, fall):
    path = tmp_path / "waves.txt"
    write_waves(path, rise, fall)
    return measure.figures(*measure.read_waves(path), VDD)


def test_known_steps(tmp_path):
    result = run_figures(tmp_path, 100 + 2.0 * codes(), 90 + 2.2 * codes())
    assert result["rise_delay_code0_ps"] == pytest.approx(100, abs=0.05)
    assert result["fall_delay_code0_ps"] == pytest.approx(90, abs=0.05)
    assert result["rise_step_min_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["fall_step_min_ps"] == pytest.approx(2.2, abs=0.05)
    assert result["rise_range_ps"] == pytest.approx(254, abs=0.1)
    assert result["rise_fall_mismatch_pct"] == pytest.approx(-100 * 0.2 / 2.1, abs=0.1)


def test_mismatch_sign_in_both_orders(tmp_path):
    slow_rise = run_figures(tmp_path, 100 + 2.4 * codes(), 100 + 2.0 * codes())
    slow_fall = run_figures(tmp_path, 100 + 2.0 * codes(), 100 + 2.4 * codes())
    assert slow_rise["rise_fall_mismatch_pct"] == pytest.approx(100 * 0.4 / 2.2, abs=0.1)
    assert slow_fall["rise_fall_mismatch_pct"] == pytest.approx(-100 * 0.4 / 2.2, abs=0.1)


def test_worst_step_in_both_edges(tmp_path):
    rise = 100 + 2.0 * codes()
    fall = 100 + 2.0 * codes()
    rise[codes() >= 65] -= 5
    first = run_figures(tmp_path, rise, fall)
    second = run_figures(tmp_path, fall, rise)
    assert first["rise_step_min_ps"] == pytest.approx(-3.0, abs=0.05)
    assert first["fall_step_min_ps"] == pytest.approx(2.0, abs=0.05)
    assert second["fall_step_min_ps"] == pytest.approx(-3.0, abs=0.05)
    assert second["rise_step_min_ps"] == pytest.approx(2.0, abs=0.05)


def test_missing_edge_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, 100 + 2.0 * codes(), 100 + 2.0 * codes())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-12]) + "\n")
    with pytest.raises(ValueError):
        measure.figures(*measure.read_waves(path), VDD)


@pytest.mark.parametrize("case", ["fine_bank_waves_garbled.txt", "fine_bank_waves_one_signal.txt",
                                  "fine_bank_waves_nan.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(ValueError):
        measure.read_waves(os.path.join(HERE, "cases", case))


# Repeated time points

def test_exact_repeat_is_dropped():
    time, vin, vnode = measure.read_waves(os.path.join(HERE, "cases", "fine_bank_waves_repeat.txt"))
    assert time.tolist() == [0.0, 1e-10, 2e-10, 3e-10]
    assert vin.tolist() == [0.0, 0.9, 1.8, 1.8]
    assert vnode.tolist() == [1.8, 1.8, 1.2, 0.0]


def test_every_row_written_twice_keeps_the_delays(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, 100 + 2.0 * codes(), 90 + 2.2 * codes())
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + [row for row in rows for _ in range(2)]) + "\n")
    result = measure.figures(*measure.read_waves(path), VDD)
    assert result["rise_delay_code0_ps"] == pytest.approx(100, abs=0.05)
    assert result["fall_delay_code0_ps"] == pytest.approx(90, abs=0.05)
    assert result["rise_step_min_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["fall_step_min_ps"] == pytest.approx(2.2, abs=0.05)


@pytest.mark.parametrize("case", ["fine_bank_waves_repeat_other.txt", "fine_bank_waves_backwards.txt"])
def test_time_that_does_not_increase_fails(case):
    with pytest.raises(ValueError, match="time does not increase"):
        measure.read_waves(os.path.join(HERE, "cases", case))


def test_missing_file_fails(tmp_path):
    script = os.path.join(HERE, "..", "benches", "fine_bank_measure.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
