import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import run_cost  # noqa: E402

BUSY = """
import time
start = time.process_time()
while time.process_time() - start < 0.6:
    pass
print(time.process_time())
"""


def whole_figure(text):
    found, whole, failed = run_cost.cost_lines(text.splitlines(), "stdout")
    assert found == [] and failed == []
    assert len(whole) == 1
    return whole[0]


# Known answer

def test_own_cost_adds_a_waited_child():
    before, _ = whole_figure(run_cost.own_cost())
    child = subprocess.run([sys.executable, "-c", BUSY], capture_output=True, text=True, check=True)
    after, _ = whole_figure(run_cost.own_cost())
    assert after - before == pytest.approx(float(child.stdout), abs=0.15)


# Every command bench, stopped before its first simulation

@pytest.mark.parametrize("bench, command", [
    ("flow", ["flow/run_flow.py", "--report-only", "--work", "{work}"]),
    ("logic", ["benches/logic.py"]),
    ("model", ["benches/model.py"]),
    ("supply", ["benches/supply.py"]),
    ("trial", ["benches/trial.py"]),
])
def test_bench_prints_its_cost_when_it_stops(tmp_path, bench, command):
    # Without the SIGNOFF_ variables each bench stops before it starts a tool.
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    arguments = [argument.format(work=tmp_path / "work") for argument in command]
    done = subprocess.run([sys.executable] + arguments, cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stdout.splitlines()[-1].startswith("run cost: ")

    folder = tmp_path / "signoff" / "spec" / bench / "tt_027C_1v80"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    rows, _ = run_cost.report(tmp_path / "signoff")
    (_, _, cpu, peak, source), = rows
    assert source == "whole command"
    assert 0 < cpu < 60
    assert 5 < peak < 4096
