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
        "rx", "line_gate", "coarse_cell", "entry_cell", "fine_unit", "pd", "tap_buffer", "code_driver")))
    result = run_bench(tmp_path, [], SIGNOFF_NETLIST=str(netlist), PATH=str(tmp_path))
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert " = " not in result.stdout


def test_code_levels_are_the_controller_outputs(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in (
        "rx", "line_gate", "coarse_cell", "entry_cell", "fine_unit", "pd", "tap_buffer", "code_driver")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    sys.path.insert(0, str(BENCH.parent))
    import quarter
    lines = quarter.write_deck(tmp_path, 1.25e-9).read_text().splitlines()

    # a code above the bit's index raises the controller output, which turns the unit on
    assert "Bcoarse0 coarse0 0 V = v(coarse_code) > 0.5 ? vdd : 0" in lines
    assert "Bfine126 fine126 0 V = v(fine_code) > 126.5 ? vdd : 0" in lines
    assert "Xdrive_c3 coarse3 c3 c3_b vpwr 0 code_driver" in lines
    assert "Xdrive_f7 fine7 f7 fb7 vpwr 0 code_driver" in lines
    assert "Vgate_run gate_run 0 {vdd}" in lines and "Vgate_trial gate_trial 0 0" in lines
    assert "Xdrive_run gate_run run run_b vpwr 0 code_driver" in lines
    assert not any("_n" in line.split()[0] for line in lines if line.startswith(("B", "V")))


def test_reduced_deck_draws_the_window(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in (
        "rx", "line_gate", "coarse_cell", "entry_cell", "fine_unit", "pd", "tap_buffer", "code_driver")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    sys.path.insert(0, str(BENCH.parent))
    import quarter
    lines = quarter.write_reduced_deck(tmp_path, 1.25e-9, 25, 45, 3).read_text().splitlines()

    assert "Xdrive_f25 fine25 f25 fb25 vpwr 0 code_driver" in lines
    assert "Bfine44 fine44 0 V = v(fine_code) > 44.5 ? vdd : 0" in lines
    assert not any(line.startswith(("Xdrive_f24 ", "Xdrive_f45 ", "Xdrive_c4 ")) for line in lines)
    assert "Vfine_on0 fine_on0 0 {vdd}" in lines and "Vfine_off4 fine_off4 0 0" in lines
    # six banks of 20 drawn units, and no bank left whole
    assert sum(1 for line in lines if line.endswith("fine_unit")) == 120
    assert not any(line.endswith("fine_bank") or line.endswith(" line") for line in lines)
    # cells 0 to 3 of every segment, the last one holding its return input high
    cells = [line.split() for line in lines if line.startswith("X")]
    assert sum(1 for words in cells if "coarse_cell" in words or "entry_cell" in words) == 4 * 4 + 2
    assert "Xseg3_3 seg3_fwd3 c3 vpwr seg3_fwd4 seg3_ret3 vpwr 0 coarse_cell" in lines
