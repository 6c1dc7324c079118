"""Tests of the model's segment: separate rise and fall delays, and pulses eaten by the line."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("bhitti_model_pkg.sv", "edge_delay.sv",
                                               "segment_model.sv")]
BENCH = ROOT / "tests" / "cases" / "model" / "pulse_tb.sv"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    out = tmp_path_factory.mktemp("pulse")
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-Wno-fatal",
               "-Wno-lint", "-Wno-style", "--top-module", "pulse_tb", "-Mdir", str(out),
               "-o", "pulse_tb"] + [str(path) for path in SOURCES + [BENCH]]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return out / "pulse_tb"


def run(binary, *args):
    done = subprocess.run([str(binary), *args], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^figure (\w+) = (-?[0-9.]+)$", done.stdout, re.M))
    errors = [line for line in done.stdout.splitlines() if line.startswith("ERROR")]
    return figures, errors


def test_each_edge_takes_its_own_delay(binary):
    # Fine 127: rising 200 + 127 * 1.5 ps, falling 200 + 127 * 0.5 ps
    figures, errors = run(binary, "+width_ps=400")
    assert figures["rise_delay_ps"] == pytest.approx(390.5, abs=0.01)
    assert figures["fall_delay_ps"] == pytest.approx(263.5, abs=0.01)
    assert figures["lost"] == 0
    assert errors == []


def test_swapped_increments_swap_the_delays(binary):
    figures, _ = run(binary, "+width_ps=400", "+tf_ps=0.5", "+tf_fall_ps=1.5")
    assert figures["rise_delay_ps"] == pytest.approx(263.5, abs=0.01)
    assert figures["fall_delay_ps"] == pytest.approx(390.5, abs=0.01)


def test_high_pulse_eaten_by_the_line_is_lost(binary):
    # 150 ps in, 23 ps out, below the 100 ps that a segment with t0 = 200 ps passes
    figures, errors = run(binary, "+width_ps=150")
    assert figures["lost"] == 1
    assert figures["rise_delay_ps"] == -1
    assert len(errors) == 1 and "high pulse" in errors[0]


def test_low_pulse_eaten_by_the_line_is_lost(binary):
    figures, errors = run(binary, "+low_pulse", "+width_ps=150", "+tf_ps=0.5", "+tf_fall_ps=1.5")
    assert figures["lost"] == 1
    assert len(errors) == 1 and "low pulse" in errors[0]


def test_pulse_just_wide_enough_passes(binary):
    # 228 ps in leaves 101 ps
    figures, errors = run(binary, "+width_ps=228")
    assert figures["lost"] == 0
    assert errors == []
