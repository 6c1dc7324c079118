import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "loop.py"


def run_bench(tmp_path, arguments, **overrides):
    environment = {
        "PATH": "/usr/bin:/bin",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "loop_cells_partial.spice"),
        "SIGNOFF_CORNER": "tt_027C_1v80",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_FREF_MHZ": "800.0",
    }
    environment.update(overrides)
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, str(BENCH), *arguments], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_missing_cells_fail(tmp_path):
    result = run_bench(tmp_path, ["--calibrate", "0,70"])
    assert result.returncode != 0
    assert "div8" in result.stderr and "sky130_fd_sc_hd__and2_1" in result.stderr
    assert " = " not in result.stdout


def test_missing_environment_fails(tmp_path):
    result = run_bench(tmp_path, ["--calibrate", "0,70"], SIGNOFF_HEADER=None)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_garbled_code_fails(tmp_path):
    result = run_bench(tmp_path, ["--calibrate", "0;70"])
    assert result.returncode != 0
    assert "COARSE,FINE" in result.stderr


def test_unknown_frequency_fails(tmp_path):
    result = run_bench(tmp_path, [], SIGNOFF_FREF_MHZ="700")
    assert result.returncode != 0
    assert "no preset" in result.stderr
    assert " = " not in result.stdout


def load_presets():
    sys.path.insert(0, str(BENCH.parent))
    import loop
    return loop.PRESETS, loop.COARSE_BITS, loop.FINE_BITS


def test_every_corner_has_presets():
    limits = tomllib.loads((ROOT / "signoff" / "bhitti_line.limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    assert len(corners) == 3
    presets, coarse_bits, fine_bits = load_presets()
    for corner in corners:
        for fref_mhz in (667, 800):
            coarse, fine = presets[(corner, fref_mhz)]
            assert 0 <= coarse <= coarse_bits
            # the verify trials go 8 codes either side of the preset
            assert 8 <= fine <= fine_bits - 8


def test_slow_corner_presets_are_at_coarse_zero():
    presets, _, _ = load_presets()
    assert presets[("ss_125C_1v71", 800)][0] == 0
    assert presets[("ss_125C_1v71", 800)][1] < presets[("ss_125C_1v71", 667)][1]


def test_corner_without_a_settle_fails(tmp_path):
    result = run_bench(tmp_path, [], SIGNOFF_CORNER="ss_125C_1v71")
    assert result.returncode != 0
    assert "no settle at ss_125C_1v71" in result.stderr
