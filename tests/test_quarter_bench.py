import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "quarter.py"


def run_bench(tmp_path, arguments, **overrides):
    environment = {
        "PATH": "/usr/bin:/bin",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "quarter_cells_partial.spice"),
        "SIGNOFF_CORNER": "tt_027C_1v80",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_FREF_MHZ": "800.0",
    }
    environment.update(overrides)
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, str(BENCH), *arguments], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_missing_cells_fail(tmp_path):
    result = run_bench(tmp_path, [])
    assert result.returncode != 0
    assert "pd" in result.stderr and "tap_buffer" in result.stderr
    assert " = " not in result.stdout


def test_missing_environment_fails(tmp_path):
    result = run_bench(tmp_path, [], SIGNOFF_FREF_MHZ=None)
    assert result.returncode != 0
    assert "SIGNOFF_FREF_MHZ" in result.stderr


def test_unknown_frequency_fails(tmp_path):
    result = run_bench(tmp_path, [], SIGNOFF_FREF_MHZ="700")
    assert result.returncode != 0
    assert "no starting code" in result.stderr
    assert " = " not in result.stdout


def test_missing_simulator_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in (
        "rx", "line_gate", "coarse_cell", "fine_unit", "pd", "tap_buffer", "code_driver")))
    result = run_bench(tmp_path, [], SIGNOFF_NETLIST=str(netlist), PATH=str(tmp_path))
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert " = " not in result.stdout
