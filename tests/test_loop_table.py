import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loop_table.py"

VALUES = """row,where,value,unit,netlist
lock_typical,tt_027C_1v80 fref_mhz=667.0,1.0,,schematic
lock_typical,tt_027C_1v80 fref_mhz=800.0,1.0,,schematic
quarter_error,tt_027C_1v80 fref_mhz=800.0,-2.5,ps,schematic
"""


def run_table(tmp_path, values=VALUES, table="| Row | Worst |\n|---|---|\n| lock | 1 |\n"):
    spec = tmp_path / "spec"
    spec.mkdir()
    if table is not None:
        (spec / "table.md").write_text(table)
    if values is not None:
        (spec / "values.csv").write_text(values)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)


def test_both_frequencies_ran(tmp_path):
    result = run_table(tmp_path)
    assert result.returncode == 0
    assert result.stdout.startswith("| Row | Worst |")


def test_a_missing_frequency_fails(tmp_path):
    result = run_table(tmp_path, VALUES.replace("fref_mhz=667.0,1.0", "fref_mhz=667.0,"))
    assert result.returncode == 1
    assert "667" in result.stderr


def test_no_table_fails(tmp_path):
    result = run_table(tmp_path, table=None)
    assert result.returncode == 1
    assert "did not run" in result.stderr
