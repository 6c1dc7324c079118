import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line_glitch_measure as measure  # noqa: E402
from line_glitch_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "line_glitch"
SCRIPT = ROOT / "benches" / "line_glitch_measure.py"

# the ss supply, so that a measurer reading a fixed 1.8 V misplaces its thresholds
VDD = 1.71
PERIOD = 1.5e-9
STEP = 10e-12
EDGE = 50e-12
CYCLES = 7


def grid():
    return np.arange(0.0, (CYCLES + 1) * PERIOD + STEP / 2, STEP)


def clock_points(cycles=CYCLES):
    """Rises at (k + 0.5) T, high for a third of the period."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = (cycle + 0.5) * PERIOD
        fall = rise + PERIOD / 3
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


def pwl(time, points):
    times, values = zip(*(points + [(time[-1], points[-1][1])]))
    return np.interp(time, times, values)


def clock(time, cycles=CYCLES):
    return pwl(time, clock_points(cycles))


def bump(time, centre, height, width=200e-12):
    """Triangle of the given height (negative for a dip) around centre."""
    return height * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)


# a point in the low and in the high half of cycle 3
LOW_PHASE = 3 * PERIOD + 0.1 * PERIOD
HIGH_PHASE = 3.5 * PERIOD + PERIOD / 6


def waves(l0=None, l1=None, l4=None):
    time = grid()
    base = clock(time)
    return {
        "time": list(time),
        "v(l0)": list(base if l0 is None else l0),
        "v(l1)": list(base if l1 is None else l1),
        "v(l4)": list(base if l4 is None else l4),
    }


def figures(**taps):
    return measure.glitch_figures(waves(**taps), VDD)


def write_waves(path, data):
    names = ["time", "v(l0)", "v(l1)", "v(l4)"]
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


def run_script(folder, vdd=str(VDD)):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment)


# Known counts

def test_clean_edges():
    assert figures() == {"edges_l0": CYCLES, "extra_edges_l1": 0, "extra_edges_l4": 0, "runts": 0}


def test_runt_on_l1_counted():
    time = grid()
    result = figures(l1=clock(time) + bump(time, LOW_PHASE, 0.5 * VDD))
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 0, "extra_edges_l4": 0, "runts": 1}


def test_runt_on_l4_counted():
    time = grid()
    result = figures(l4=clock(time) + bump(time, LOW_PHASE, 0.5 * VDD))
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 0, "extra_edges_l4": 0, "runts": 1}


def test_runts_of_both_taps_add():
    time = grid()
    runt = clock(time) + bump(time, LOW_PHASE, 0.5 * VDD) + bump(time, LOW_PHASE + PERIOD, 0.5 * VDD)
    result = figures(l1=runt, l4=clock(time) + bump(time, HIGH_PHASE, -0.5 * VDD))
    assert result["runts"] == 3
    assert result["extra_edges_l1"] == 0
    assert result["extra_edges_l4"] == 0


def test_runt_at_l0_is_not_reported():
    time = grid()
    assert figures(l0=clock(time) + bump(time, LOW_PHASE, 0.5 * VDD))["runts"] == 0


def test_dip_from_high_is_a_runt():
    time = grid()
    result = figures(l4=clock(time) + bump(time, HIGH_PHASE, -0.5 * VDD))
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 0, "extra_edges_l4": 0, "runts": 1}


def test_dip_through_both_thresholds_is_an_extra_edge():
    time = grid()
    result = figures(l1=clock(time) + bump(time, HIGH_PHASE, -0.8 * VDD))
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 1, "extra_edges_l4": 0, "runts": 0}


# Extra edges in both orders

def test_extra_edge_on_l1_not_l4():
    time = grid()
    result = figures(l1=clock(time) + bump(time, LOW_PHASE, VDD))
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 1, "extra_edges_l4": 0, "runts": 0}


def test_extra_edge_on_l4_not_l1():
    time = grid()
    result = figures(l4=clock(time) + bump(time, LOW_PHASE, VDD))
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 0, "extra_edges_l4": 1, "runts": 0}


def test_lost_edge_is_negative():
    time = grid()
    result = figures(l4=clock(time, CYCLES - 2))
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 0, "extra_edges_l4": -2, "runts": 0}


def test_extra_edge_at_l0_counts_against_the_taps():
    time = grid()
    result = figures(l0=clock(time) + bump(time, LOW_PHASE, VDD))
    assert result == {"edges_l0": CYCLES + 1, "extra_edges_l1": -1, "extra_edges_l4": -1, "runts": 0}


# Thresholds at 30% and 70% of the corner's supply

@pytest.mark.parametrize("height, extra, runts", [
    (0.28, 0, 0),
    (0.32, 0, 1),
    (0.68, 0, 1),
    (0.72, 1, 0),
])
def test_glitch_height_from_low(height, extra, runts):
    time = grid()
    result = figures(l1=clock(time) + bump(time, LOW_PHASE, height * VDD))
    assert (result["extra_edges_l1"], result["runts"]) == (extra, runts)


@pytest.mark.parametrize("depth, extra, runts", [
    (0.28, 0, 0),
    (0.32, 0, 1),
    (0.68, 0, 1),
    (0.72, 1, 0),
])
def test_glitch_depth_from_high(depth, extra, runts):
    time = grid()
    result = figures(l4=clock(time) + bump(time, HIGH_PHASE, -depth * VDD))
    assert (result["extra_edges_l4"], result["runts"]) == (extra, runts)


def test_wobble_between_thresholds_is_one_edge():
    # the rise of cycle 3 stalls at 60%, sags to 40% and then completes
    points = clock_points()
    rise = 3.5 * PERIOD
    index = points.index((rise, 0.0))
    points[index:index + 2] = [(rise, 0.0), (rise + 100e-12, 0.6 * VDD),
                               (rise + 200e-12, 0.4 * VDD), (rise + 300e-12, VDD)]
    result = figures(l1=pwl(grid(), points))
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 0, "extra_edges_l4": 0, "runts": 0}


def test_count_edges_on_samples():
    low, middle, high = 0.1 * VDD, 0.5 * VDD, 0.9 * VDD
    wave = [low, high, low, middle, low, high, middle, high, middle, low, high]
    assert measure.count_edges(wave, VDD) == (3, 2)


def test_node_that_starts_high_has_no_edge_at_zero():
    low, high = 0.0, VDD
    assert measure.count_edges([high, high, low, high, low], VDD) == (1, 0)


def test_node_that_starts_between_thresholds_fails():
    with pytest.raises(MeasureError, match="between the thresholds"):
        measure.count_edges([0.5 * VDD, VDD, 0.0], VDD)


def test_no_edge_at_l0_fails():
    time = grid()
    with pytest.raises(MeasureError, match="no rising edge at l0"):
        figures(l0=np.zeros_like(time))


# Waveform files

@pytest.mark.parametrize("name", [
    "waves_garbled.txt", "waves_nan.txt", "waves_inf.txt", "waves_backwards.txt",
    "waves_repeat_other.txt", "waves_short_row.txt", "waves_no_l4.txt", "waves_no_header.txt",
    "waves_header_only.txt", "waves_empty.txt", "no_such_file.txt",
])
def test_bad_waveform_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_waves(CASES / name)


def test_exact_repeat_is_dropped():
    data = measure.read_waves(CASES / "waves_repeat.txt")
    assert len(data["time"]) == 5
    assert measure.glitch_figures(data, 1.8)["edges_l0"] == 2


def test_file_round_trip(tmp_path):
    time = grid()
    data = waves(l4=clock(time) + bump(time, LOW_PHASE, 0.5 * VDD))
    write_waves(tmp_path / "waves.txt", data)
    result = measure.glitch_figures(measure.read_waves(tmp_path / "waves.txt"), VDD)
    assert result == {"edges_l0": CYCLES, "extra_edges_l1": 0, "extra_edges_l4": 0, "runts": 1}


def test_deck_writes_what_the_measurer_reads():
    deck = (ROOT / "benches" / "line_glitch.sp").read_text().splitlines()
    written = [line.split() for line in deck if line.startswith("wrdata")]
    assert written == [["wrdata", measure.WAVES, *measure.TAPS]]


# Post script

def test_post_script_prints_figures(tmp_path):
    time = grid()
    write_waves(tmp_path / measure.WAVES, waves(l1=clock(time) + bump(time, LOW_PHASE, VDD)))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        f"edges_l0 = {CYCLES}", "extra_edges_l1 = 1", "extra_edges_l4 = 0", "runts = 0",
    ]


def test_post_script_takes_the_supply_from_the_corner(tmp_path):
    time = grid()
    write_waves(tmp_path / measure.WAVES, waves(l1=clock(time) + bump(time, LOW_PHASE, 0.72 * VDD)))
    assert "extra_edges_l1 = 1" in run_script(tmp_path).stdout
    assert "extra_edges_l1 = 0" in run_script(tmp_path, vdd="1.8").stdout


def test_post_script_fails_without_its_waves(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "line glitch measurement failed" in done.stderr


def test_post_script_fails_on_garbled_waves(tmp_path):
    (tmp_path / measure.WAVES).write_text((CASES / "waves_garbled.txt").read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "not a number" in done.stderr


@pytest.mark.parametrize("vdd", [None, "", "nan", "0"])
def test_post_script_fails_without_a_supply(tmp_path, vdd):
    write_waves(tmp_path / measure.WAVES, waves())
    done = run_script(tmp_path, vdd=vdd)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr
